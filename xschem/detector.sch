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
T {replica: rectifier size, 2x its density (four copies on four sinks)} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=VR}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=VSS}
T {replica: second of four copies; four halve the offset of two} 940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l41 lab=VS}
C {lab_pin.sym} 1200 430 0 0 {name=l42 lab=VSS}
T {hold: 0.2 pF; droop 6 mV per 5 GHz peak, hold tau about 2 ns, far below 100 ns} 1220 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M12 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=VDDF}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=VS}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=VSF}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=VSS}
T {follower: keeps R3 off the hold node; standard vt for matching (0.35 mV), VSF 0.27 V at ss_cold} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M13 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l61 lab=VDDF}
C {lab_pin.sym} 280 800 0 0 {name=l62 lab=VR}
C {lab_pin.sym} 320 830 0 1 {name=l63 lab=VRF}
C {lab_pin.sym} 320 800 0 1 {name=l64 lab=VSS}
T {follower: matches M12} 340 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M14 L=4 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l65 lab=VSF}
C {lab_pin.sym} 580 800 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 620 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l68 lab=VSS}
T {follower sink: 17 uA, stiff against the divider current; long for matching} 640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M15 L=4 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l69 lab=VRF}
C {lab_pin.sym} 880 800 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 920 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l72 lab=VSS}
T {follower sink: matches M14} 940 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R3 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l73 lab=VSF}
C {lab_pin.sym} 0 1030 0 1 {name=l74 lab=REF}
C {lab_pin.sym} -20 1000 0 0 {name=l75 lab=VSS}
T {input: 12.5k unit, W=1 for matching; 10k at REF against the pair gate} 20 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R4 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 1 {name=l76 lab=REF}
C {lab_pin.sym} 300 1030 0 1 {name=l77 lab=RA1}
C {lab_pin.sym} 280 1000 0 0 {name=l78 lab=VSS}
T {gain 4 to VSS: first of four units in series with R8 to R10} 320 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R5 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 1 {name=l79 lab=VRF}
C {lab_pin.sym} 600 1030 0 1 {name=l80 lab=FB}
C {lab_pin.sym} 580 1000 0 0 {name=l81 lab=VSS}
T {input: matches R3} 620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R6 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 1 {name=l82 lab=FB}
C {lab_pin.sym} 900 1030 0 1 {name=l83 lab=RB1}
C {lab_pin.sym} 880 1000 0 0 {name=l84 lab=VSS}
T {feedback: first of four units in series with R11 to R13} 920 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C4 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l85 lab=FB}
C {lab_pin.sym} 1200 1030 0 0 {name=l86 lab=DET}
T {lead: 0.17 pF, cancels the pair's gate pole at FB and adds 15 degrees at crossover} 1220 1010 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M19 L=1 W=12 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 20 1430 0 1 {name=l101 lab=TAIL}
C {lab_pin.sym} 20 1400 0 1 {name=l102 lab=VDD}
T {tail: 3x M17, about 24 uA for the pair gm (loop crossover 15 MHz)} 40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M20 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l103 lab=TAIL}
C {lab_pin.sym} 280 1400 0 0 {name=l104 lab=FB}
C {lab_pin.sym} 320 1430 0 1 {name=l105 lab=X}
C {lab_pin.sym} 320 1400 0 1 {name=l106 lab=TAIL}
T {pair: pmos for the 0.2 to 0.5 V input level; 160 um2 for offset; own well on TAIL} 340 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M21 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l107 lab=TAIL}
C {lab_pin.sym} 580 1400 0 0 {name=l108 lab=REF}
C {lab_pin.sym} 620 1430 0 1 {name=l109 lab=Y}
C {lab_pin.sym} 620 1400 0 1 {name=l110 lab=TAIL}
T {pair: matches M20} 640 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=M25 L=1 W=36 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 920 1430 0 1 {name=l113 lab=DET}
C {lab_pin.sym} 920 1400 0 1 {name=l114 lab=VDD}
T {output source: 9x M17, about 75 uA, slews 5 pF at 15 V/us} 940 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M22 L=4 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l115 lab=X}
C {lab_pin.sym} 280 1600 0 0 {name=l116 lab=X}
C {lab_pin.sym} 320 1630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l118 lab=VSS}
T {mirror load: W/L 0.5 so its offset counts a fifth at the input; pole near 50 MHz} 340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M23 L=4 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l119 lab=Y}
C {lab_pin.sym} 580 1600 0 0 {name=l120 lab=X}
C {lab_pin.sym} 620 1630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l122 lab=VSS}
T {mirror load: matches M22} 640 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M24 L=0.25 W=30 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l123 lab=DET}
C {lab_pin.sym} 880 1600 0 0 {name=l124 lab=Y}
C {lab_pin.sym} 920 1630 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l126 lab=VSS}
T {output: gm about 1.5 mS, 5 pF pole near 45 MHz; short L keeps Y light} 940 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=R7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l127 lab=Y}
C {lab_pin.sym} 1200 1630 0 1 {name=l128 lab=Z}
C {lab_pin.sym} 1180 1600 0 0 {name=l129 lab=VSS}
T {nulling: 20k, zero in the left half plane; 16k left 58 degrees of margin with R and C low} 1220 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l130 lab=Z}
C {lab_pin.sym} 1500 1630 0 0 {name=l131 lab=DET}
T {Miller: 0.4 pF, loop crossover near 15 MHz} 1520 1610 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M28 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lM28d lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=lM28g lab=VCM}
C {lab_pin.sym} 20 2230 0 1 {name=lM28s lab=VR}
C {lab_pin.sym} 20 2200 0 1 {name=lM28b lab=VSS}
T {replica: third copy} 40 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=M29 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=lM29d lab=VDD}
C {lab_pin.sym} 280 2200 0 0 {name=lM29g lab=VCM}
C {lab_pin.sym} 320 2230 0 1 {name=lM29s lab=VR}
C {lab_pin.sym} 320 2200 0 1 {name=lM29b lab=VSS}
T {replica: fourth copy} 340 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=M30 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=lM30d lab=VR}
C {lab_pin.sym} 580 2200 0 0 {name=lM30g lab=NB}
C {lab_pin.sym} 620 2230 0 1 {name=lM30s lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=lM30b lab=VSS}
T {replica sink: third copy for 2x density} 640 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=M31 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=lM31d lab=VR}
C {lab_pin.sym} 880 2200 0 0 {name=lM31g lab=NB}
C {lab_pin.sym} 920 2230 0 1 {name=lM31s lab=VSS}
C {lab_pin.sym} 920 2200 0 1 {name=lM31b lab=VSS}
T {replica sink: fourth copy for 2x density} 940 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=lM32d lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=lM32g lab=ENB}
C {lab_pin.sym} 1220 2230 0 1 {name=lM32s lab=VDDF}
C {lab_pin.sym} 1220 2200 0 1 {name=lM32b lab=VDD}
T {follower supply: off when disabled, so the dividers draw nothing} 1240 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R8 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=lR8a lab=RA1}
C {lab_pin.sym} 0 2430 0 1 {name=lR8b lab=RA2}
C {lab_pin.sym} -20 2400 0 0 {name=lR8s lab=VSS}
T {gain 4 to VSS: second unit} 20 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2400 0 0 {name=R9 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2370 0 1 {name=lR9a lab=RA2}
C {lab_pin.sym} 300 2430 0 1 {name=lR9b lab=RA3}
C {lab_pin.sym} 280 2400 0 0 {name=lR9s lab=VSS}
T {gain 4 to VSS: third unit} 320 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=R10 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2370 0 1 {name=lR10a lab=RA3}
C {lab_pin.sym} 600 2430 0 1 {name=lR10b lab=VSS}
C {lab_pin.sym} 580 2400 0 0 {name=lR10s lab=VSS}
T {gain 4 to VSS: fourth unit} 620 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2400 0 0 {name=R11 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2370 0 1 {name=lR11a lab=RB1}
C {lab_pin.sym} 900 2430 0 1 {name=lR11b lab=RB2}
C {lab_pin.sym} 880 2400 0 0 {name=lR11s lab=VSS}
T {feedback: second unit} 920 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=R12 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2370 0 1 {name=lR12a lab=RB2}
C {lab_pin.sym} 1200 2430 0 1 {name=lR12b lab=RB3}
C {lab_pin.sym} 1180 2400 0 0 {name=lR12s lab=VSS}
T {feedback: third unit} 1220 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=R13 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 1 {name=lR13a lab=RB3}
C {lab_pin.sym} 1500 2430 0 1 {name=lR13b lab=DET}
C {lab_pin.sym} 1480 2400 0 0 {name=lR13s lab=VSS}
T {feedback: fourth unit} 1520 2410 0 0 0.2 0.2 {}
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
