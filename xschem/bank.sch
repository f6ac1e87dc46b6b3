v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=BAND0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=BAND1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=BAND2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=BAND3}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=BAND4}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VSS}
T {bank units: bottom plate (c1) on the tank, top plate on the switch node to keep the off-state capacitance low} 0 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=XP0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUTP}
T {unit 60 fF: LSB 28 fF differential after the off state} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=XN0}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=XP0}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=BON0}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=XN0}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {switch 16 um a unit: about 50 ohm, Q near 50 at 2.1 GHz} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=XP0}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=BOFF0}
C {lab_pin.sym} -20 600 0 0 {name=l11 lab=VSS}
T {50 k: off-state loss under 1% of the tank} 20 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l12 lab=XN0}
C {lab_pin.sym} 200 630 0 0 {name=l13 lab=BOFF0}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l16 lab=BAND0}
C {lab_pin.sym} 20 930 0 1 {name=l17 lab=BOFF0}
C {lab_pin.sym} 20 900 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l19 lab=BOFF0}
C {lab_pin.sym} -20 1000 0 0 {name=l20 lab=BAND0}
C {lab_pin.sym} 20 1030 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l22 lab=VSS}
T {BOFF: switch nodes to VDD when off, to VSS when on} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l24 lab=BOFF0}
C {lab_pin.sym} 220 930 0 1 {name=l25 lab=BON0}
C {lab_pin.sym} 220 900 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l27 lab=BON0}
C {lab_pin.sym} 180 1000 0 0 {name=l28 lab=BOFF0}
C {lab_pin.sym} 220 1030 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l30 lab=VSS}
T {switch gate driver, static} 240 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=5.3 L=5.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l31 lab=XP1}
C {lab_pin.sym} 600 30 0 0 {name=l32 lab=OUTP}
T {bit 1: 2 units} 620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C4 model=cap_mim_m3_1 W=5.3 L=5.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=XN1}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=XP1}
C {lab_pin.sym} 580 300 0 0 {name=l36 lab=BON1}
C {lab_pin.sym} 620 330 0 1 {name=l37 lab=XN1}
C {lab_pin.sym} 620 300 0 1 {name=l38 lab=VSS}
T {switch, 2 units} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l39 lab=XP1}
C {lab_pin.sym} 600 630 0 0 {name=l40 lab=BOFF1}
C {lab_pin.sym} 580 600 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l42 lab=XN1}
C {lab_pin.sym} 800 630 0 0 {name=l43 lab=BOFF1}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l46 lab=BAND1}
C {lab_pin.sym} 620 930 0 1 {name=l47 lab=BOFF1}
C {lab_pin.sym} 620 900 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l49 lab=BOFF1}
C {lab_pin.sym} 580 1000 0 0 {name=l50 lab=BAND1}
C {lab_pin.sym} 620 1030 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=BOFF1}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=BON1}
C {lab_pin.sym} 820 900 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l57 lab=BON1}
C {lab_pin.sym} 780 1000 0 0 {name=l58 lab=BOFF1}
C {lab_pin.sym} 820 1030 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.3 L=5.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l61 lab=XP2}
C {lab_pin.sym} 1200 30 0 0 {name=l62 lab=OUTP}
T {bit 2: 4 units} 1220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C6 model=cap_mim_m3_1 W=5.3 L=5.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l63 lab=XN2}
C {lab_pin.sym} 1400 30 0 0 {name=l64 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M11 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 lab=XP2}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=BON2}
C {lab_pin.sym} 1220 330 0 1 {name=l67 lab=XN2}
C {lab_pin.sym} 1220 300 0 1 {name=l68 lab=VSS}
T {switch, 4 units} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l69 lab=XP2}
C {lab_pin.sym} 1200 630 0 0 {name=l70 lab=BOFF2}
C {lab_pin.sym} 1180 600 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l72 lab=XN2}
C {lab_pin.sym} 1400 630 0 0 {name=l73 lab=BOFF2}
C {lab_pin.sym} 1380 600 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=BAND2}
C {lab_pin.sym} 1220 930 0 1 {name=l77 lab=BOFF2}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l79 lab=BOFF2}
C {lab_pin.sym} 1180 1000 0 0 {name=l80 lab=BAND2}
C {lab_pin.sym} 1220 1030 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l84 lab=BOFF2}
C {lab_pin.sym} 1420 930 0 1 {name=l85 lab=BON2}
C {lab_pin.sym} 1420 900 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l87 lab=BON2}
C {lab_pin.sym} 1380 1000 0 0 {name=l88 lab=BOFF2}
C {lab_pin.sym} 1420 1030 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C7 model=cap_mim_m3_1 W=5.3 L=5.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l91 lab=XP3}
C {lab_pin.sym} 1800 30 0 0 {name=l92 lab=OUTP}
T {bit 3: 8 units} 1820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C8 model=cap_mim_m3_1 W=5.3 L=5.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l93 lab=XN3}
C {lab_pin.sym} 2000 30 0 0 {name=l94 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M16 L=0.15 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l95 lab=XP3}
C {lab_pin.sym} 1780 300 0 0 {name=l96 lab=BON3}
C {lab_pin.sym} 1820 330 0 1 {name=l97 lab=XN3}
C {lab_pin.sym} 1820 300 0 1 {name=l98 lab=VSS}
T {switch, 8 units} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l99 lab=XP3}
C {lab_pin.sym} 1800 630 0 0 {name=l100 lab=BOFF3}
C {lab_pin.sym} 1780 600 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l102 lab=XN3}
C {lab_pin.sym} 2000 630 0 0 {name=l103 lab=BOFF3}
C {lab_pin.sym} 1980 600 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=l106 lab=BAND3}
C {lab_pin.sym} 1820 930 0 1 {name=l107 lab=BOFF3}
C {lab_pin.sym} 1820 900 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l109 lab=BOFF3}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=BAND3}
C {lab_pin.sym} 1820 1030 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=BOFF3}
C {lab_pin.sym} 2020 930 0 1 {name=l115 lab=BON3}
C {lab_pin.sym} 2020 900 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l117 lab=BON3}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=BOFF3}
C {lab_pin.sym} 2020 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C9 model=cap_mim_m3_1 W=5.3 L=5.3 MF=16 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l121 lab=XP4}
C {lab_pin.sym} 2400 30 0 0 {name=l122 lab=OUTP}
T {bit 4: 16 units} 2420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C10 model=cap_mim_m3_1 W=5.3 L=5.3 MF=16 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l123 lab=XN4}
C {lab_pin.sym} 2600 30 0 0 {name=l124 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M21 L=0.15 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l125 lab=XP4}
C {lab_pin.sym} 2380 300 0 0 {name=l126 lab=BON4}
C {lab_pin.sym} 2420 330 0 1 {name=l127 lab=XN4}
C {lab_pin.sym} 2420 300 0 1 {name=l128 lab=VSS}
T {switch, 16 units} 2440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l129 lab=XP4}
C {lab_pin.sym} 2400 630 0 0 {name=l130 lab=BOFF4}
C {lab_pin.sym} 2380 600 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l132 lab=XN4}
C {lab_pin.sym} 2600 630 0 0 {name=l133 lab=BOFF4}
C {lab_pin.sym} 2580 600 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l136 lab=BAND4}
C {lab_pin.sym} 2420 930 0 1 {name=l137 lab=BOFF4}
C {lab_pin.sym} 2420 900 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l139 lab=BOFF4}
C {lab_pin.sym} 2380 1000 0 0 {name=l140 lab=BAND4}
C {lab_pin.sym} 2420 1030 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2420 1000 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2580 900 0 0 {name=l144 lab=BOFF4}
C {lab_pin.sym} 2620 930 0 1 {name=l145 lab=BON4}
C {lab_pin.sym} 2620 900 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l147 lab=BON4}
C {lab_pin.sym} 2580 1000 0 0 {name=l148 lab=BOFF4}
C {lab_pin.sym} 2620 1030 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2620 1000 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C11 model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l151 lab=GP}
C {lab_pin.sym} 3000 30 0 0 {name=l152 lab=OUTP}
T {varactor coupling, 3.2 pF: four times the varactor, keeps most of its range} 3020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C12 model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l153 lab=GN}
C {lab_pin.sym} 3200 30 0 0 {name=l154 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=M26 L=0.15 W=450 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l155 lab=VCTRL}
C {lab_pin.sym} 2980 300 0 0 {name=l156 lab=GP}
C {lab_pin.sym} 3020 330 0 1 {name=l157 lab=VCTRL}
C {lab_pin.sym} 3020 300 0 1 {name=l158 lab=VCTRL}
T {varactor: W for 1.4 band steps either side of 0.9 V at the worst corner; more range would widen the swing over the control range} 3040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=M27 L=0.15 W=450 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l159 lab=VCTRL}
C {lab_pin.sym} 3180 300 0 0 {name=l160 lab=GN}
C {lab_pin.sym} 3220 330 0 1 {name=l161 lab=VCTRL}
C {lab_pin.sym} 3220 300 0 1 {name=l162 lab=VCTRL}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 570 0 0 {name=l163 lab=GP}
C {lab_pin.sym} 3000 630 0 0 {name=l164 lab=VB}
C {lab_pin.sym} 2980 600 0 0 {name=l165 lab=VSS}
T {gate bias 40 k from VB: loss under 0.5% of the tank} 3020 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 600 0 0 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 570 0 0 {name=l166 lab=GN}
C {lab_pin.sym} 3200 630 0 0 {name=l167 lab=VB}
C {lab_pin.sym} 3180 600 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 900 0 0 {name=R13 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 870 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 3000 930 0 0 {name=l178 lab=VA}
C {lab_pin.sym} 2980 900 0 0 {name=l179 lab=VSS}
T {divider top, 22 k: VA about 0.48 VDD, which centres the C-V slope on 0.9 V} 3020 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 900 0 0 {name=R14 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 870 0 0 {name=l180 lab=VA}
C {lab_pin.sym} 3200 930 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 3180 900 0 0 {name=l182 lab=VSS}
T {divider bottom} 3220 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 900 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 870 0 1 {name=l183 lab=VA}
C {lab_pin.sym} 3380 900 0 0 {name=l184 lab=VB}
C {lab_pin.sym} 3420 930 0 1 {name=l185 lab=VB}
C {lab_pin.sym} 3420 900 0 1 {name=l186 lab=VA}
T {varactor replica, L as the varactor: VB = VA - Vsg sits at the varactor's threshold, so the C-V slope stays near 0.9 V at fast and hot corners} 3440 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 900 0 0 {name=R15 W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 870 0 0 {name=l187 lab=VB}
C {lab_pin.sym} 3600 930 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 3580 900 0 0 {name=l189 lab=VSS}
T {replica sink, 100 k: about 1 uA; VB rests on VSS where the threshold exceeds VA} 3620 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 900 0 0 {name=C17 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 870 0 0 {name=l190 lab=VB}
C {lab_pin.sym} 3800 930 0 0 {name=l191 lab=VSS}
T {VB decoupling, 0.8 pF: the 2f ripple from the gate resistors stays off VB} 3820 910 0 0 0.2 0.2 {}
