v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=TEST_EN}
C {opin.sym} -300 -300 0 0 {name=p5 lab=DET}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TEST_EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {enable inverter: minimum size, static} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=TEST_EN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=ENB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {enable inverter: 2x for equal drive} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=TEST_EN}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {bias pass: gate line only, no DC current} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
T {mirrors off when disabled} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=VCM}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=VSS}
T {midpoint: 50k, 100k across the tank against its 280 ohm} 620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R2 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l20 lab=OUTN}
C {lab_pin.sym} 600 230 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=VSS}
T {midpoint: matches R1} 620 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 900 30 0 0 {name=l24 lab=VSS}
T {takes the 2f ripple off the replica gate: 25k x 130f} 920 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VS}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {rectifier: weak inversion at 3 uA, L for matching vs tank load} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 320 430 0 1 {name=l31 lab=VS}
C {lab_pin.sym} 320 400 0 1 {name=l32 lab=VSS}
T {rectifier: matches M5} 340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=VR}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=VSS}
T {replica half: rectifier size at 2x density} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=VR}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=VSS}
T {replica half: second copy halves its offset} 940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l41 lab=VS}
C {lab_pin.sym} 1200 430 0 0 {name=l42 lab=VSS}
T {hold: 0.8 pF, droop small at 5 GHz} 1220 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l43 lab=VR}
C {lab_pin.sym} 1500 430 0 0 {name=l44 lab=VSS}
T {replica hold: matches C2} 1520 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=VS}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {rectifier sink: about 6 uA, long L for matching} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M10 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=VR}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l52 lab=VSS}
T {replica sink: matches M9} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=VR}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VSS}
T {replica sink: second copy for 2x density} 640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M12 L=2 W=40 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=VS}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=VSF}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=VSS}
T {follower: keeps R3 off the hold node; lvt for sink headroom at ss} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=M13 L=2 W=40 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l62 lab=VR}
C {lab_pin.sym} 320 830 0 1 {name=l63 lab=VRF}
C {lab_pin.sym} 320 800 0 1 {name=l64 lab=VSS}
T {follower: matches M12} 340 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M14 L=8 W=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l65 lab=VSF}
C {lab_pin.sym} 580 800 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 620 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l68 lab=VSS}
T {follower sink: 10 uA, long for matching} 640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M15 L=8 W=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l69 lab=VRF}
C {lab_pin.sym} 880 800 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 920 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l72 lab=VSS}
T {follower sink: matches M14} 940 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R3 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l73 lab=VSF}
C {lab_pin.sym} 0 1030 0 1 {name=l74 lab=REF}
C {lab_pin.sym} -20 1000 0 0 {name=l75 lab=VSS}
T {input: 100k, short feedback time constant} 20 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R4 W=0.35 L=431 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 1 {name=l76 lab=REF}
C {lab_pin.sym} 300 1030 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l78 lab=VSS}
T {gain 4 to VSS: DET 0.2 to 0.6 V} 320 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R5 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 1 {name=l79 lab=VRF}
C {lab_pin.sym} 600 1030 0 1 {name=l80 lab=FB}
C {lab_pin.sym} 580 1000 0 0 {name=l81 lab=VSS}
T {input: matches R3} 620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R6 W=0.35 L=431 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 1 {name=l82 lab=FB}
C {lab_pin.sym} 900 1030 0 1 {name=l83 lab=DET}
C {lab_pin.sym} 880 1000 0 0 {name=l84 lab=VSS}
T {feedback: matches R4} 920 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l85 lab=FB}
C {lab_pin.sym} 1200 1030 0 0 {name=l86 lab=DET}
T {lead: cancels the input pair's gate pole, R6 x C4 = R5 x Cgate} 1220 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M16 L=1 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l87 lab=PB}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=VSS}
T {pmos reference: 10 uA} 40 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l92 lab=PB}
C {lab_pin.sym} 320 1230 0 1 {name=l93 lab=PB}
C {lab_pin.sym} 320 1200 0 1 {name=l94 lab=VDD}
T {pmos diode: unit of M19, M25} 340 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l96 lab=TEST_EN}
C {lab_pin.sym} 620 1230 0 1 {name=l97 lab=PB}
C {lab_pin.sym} 620 1200 0 1 {name=l98 lab=VDD}
T {pmos sources off when disabled} 640 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 20 1430 0 1 {name=l101 lab=TAIL}
C {lab_pin.sym} 20 1400 0 1 {name=l102 lab=VDD}
T {tail: 10 uA} 40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M20 L=2 W=40 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l103 lab=TAIL}
C {lab_pin.sym} 280 1400 0 0 {name=l104 lab=FB}
C {lab_pin.sym} 320 1430 0 1 {name=l105 lab=X}
C {lab_pin.sym} 320 1400 0 1 {name=l106 lab=VDD}
T {pair: pmos for the 0.2 to 0.4 V input level; area for offset} 340 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M21 L=2 W=40 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l107 lab=TAIL}
C {lab_pin.sym} 580 1400 0 0 {name=l108 lab=REF}
C {lab_pin.sym} 620 1430 0 1 {name=l109 lab=Y}
C {lab_pin.sym} 620 1400 0 1 {name=l110 lab=VDD}
T {pair: matches M20} 640 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=M25 L=1 W=4 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 920 1430 0 1 {name=l113 lab=DET}
C {lab_pin.sym} 920 1400 0 1 {name=l114 lab=VDD}
T {output source: 30 uA, slews 5 pF at 6 V/us} 940 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M22 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l115 lab=X}
C {lab_pin.sym} 280 1600 0 0 {name=l116 lab=X}
C {lab_pin.sym} 320 1630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l118 lab=VSS}
T {mirror load: long L for gain and matching} 340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M23 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l119 lab=Y}
C {lab_pin.sym} 580 1600 0 0 {name=l120 lab=X}
C {lab_pin.sym} 620 1630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l122 lab=VSS}
T {mirror load: matches M22} 640 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M24 L=0.5 W=12 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l123 lab=DET}
C {lab_pin.sym} 880 1600 0 0 {name=l124 lab=Y}
C {lab_pin.sym} 920 1630 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l126 lab=VSS}
T {output: wide for gm, 5 pF pole above 10 MHz} 940 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=R7 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l127 lab=Y}
C {lab_pin.sym} 1200 1630 0 1 {name=l128 lab=Z}
C {lab_pin.sym} 1180 1600 0 0 {name=l129 lab=VSS}
T {nulling: 28k, zero moved into the left half plane} 1220 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l130 lab=Z}
C {lab_pin.sym} 1500 1630 0 0 {name=l131 lab=DET}
T {Miller: 0.5 pF, loop crossover near 4 MHz} 1520 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l132 lab=Y}
C {lab_pin.sym} 1180 1800 0 0 {name=l133 lab=ENB}
C {lab_pin.sym} 1220 1830 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l135 lab=VSS}
T {output stage off when disabled} 1240 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l136 lab=DET}
C {lab_pin.sym} 1480 1800 0 0 {name=l137 lab=ENB}
C {lab_pin.sym} 1520 1830 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1520 1800 0 1 {name=l139 lab=VSS}
T {DET held low when disabled} 1540 1810 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1970 0 0 {name=l140 lab=OUTP}
C {lab_pin.sym} 0 2030 0 0 {name=l141 lab=VSS}
T {wire estimate: tank tap to rectifier gate} 20 2010 0 0 0.2 0.2 {}
C {capa.sym} 300 2000 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1970 0 0 {name=l142 lab=OUTN}
C {lab_pin.sym} 300 2030 0 0 {name=l143 lab=VSS}
T {wire estimate: tank tap to rectifier gate} 320 2010 0 0 0.2 0.2 {}
C {capa.sym} 600 2000 0 0 {name=C8 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1970 0 0 {name=l144 lab=NB}
C {lab_pin.sym} 600 2030 0 0 {name=l145 lab=VSS}
T {wire estimate: bias line} 620 2010 0 0 0.2 0.2 {}
C {capa.sym} 900 2000 0 0 {name=C9 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1970 0 0 {name=l146 lab=FB}
C {lab_pin.sym} 900 2030 0 0 {name=l147 lab=VSS}
T {wire estimate: input node} 920 2010 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=C10 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1970 0 0 {name=l148 lab=REF}
C {lab_pin.sym} 1200 2030 0 0 {name=l149 lab=VSS}
T {wire estimate: input node} 1220 2010 0 0 0.2 0.2 {}
C {capa.sym} 1500 2000 0 0 {name=C11 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 1970 0 0 {name=l150 lab=Y}
C {lab_pin.sym} 1500 2030 0 0 {name=l151 lab=VSS}
T {wire estimate: first-stage output} 1520 2010 0 0 0.2 0.2 {}
C {capa.sym} 1800 2000 0 0 {name=C12 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 1970 0 0 {name=l152 lab=DET}
C {lab_pin.sym} 1800 2030 0 0 {name=l153 lab=VSS}
T {wire estimate: route to the test pad} 1820 2010 0 0 0.2 0.2 {}
