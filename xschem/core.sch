v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -510 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=AMP0}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=AMP1}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=AMP2}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=AMP3}
C {ipin.sym} -400 -345 0 0 {name=p14 lab=BAND2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=BAND3}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=BAND4}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {pin isolation, about 2.7 k} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=NBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=NBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
T {reference diode, 20 uA: keep W=4 L=1, detector and buffer mirror NBIAS with L=1} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=1 W=4 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=VSS}
T {2x reference, 40 uA} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=1 W=1.6 nf=1 mult=5 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=VDD}
T {turn-around diode, 40 uA: five segments as the reference's, so that narrow-width effects cancel} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=1.6 nf=1 mult=7 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=NT}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=VDD}
T {reference segments of 8 uA: 7 fixed, 56 uA into the tail diode at bands 0-3} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.5 W=7.81 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=NT}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=NT}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=VSS}
T {tail diode: tail unit 57 uA at bands 0-3, 8 uA more for each step of BAND[4:2]} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 L=0.5 W=8 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l40 lab=TF}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=NT}
C {lab_pin.sym} 20 630 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l43 lab=VSS}
T {fixed tail, 8 units = 0.35 of the top: the trim spans the coil's Q of 5.6 to 10.8 with steps of 5 to 9%} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l44 lab=TD0}
C {lab_pin.sym} 280 600 0 0 {name=l45 lab=NT}
C {lab_pin.sym} 320 630 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l47 lab=VSS}
T {DAC LSB: one unit, 0.043 of the top} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M12 L=0.5 W=8 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l48 lab=TD1}
C {lab_pin.sym} 580 600 0 0 {name=l49 lab=NT}
C {lab_pin.sym} 620 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l51 lab=VSS}
T {DAC bit 1: 2 units} 640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M13 L=0.5 W=8 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l52 lab=TD2}
C {lab_pin.sym} 880 600 0 0 {name=l53 lab=NT}
C {lab_pin.sym} 920 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l55 lab=VSS}
T {DAC bit 2: 4 units} 940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M14 L=0.5 W=8 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l56 lab=TD3}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=NT}
C {lab_pin.sym} 1220 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l59 lab=VSS}
T {DAC bit 3: 8 units} 1240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M15 L=0.15 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l60 lab=TAIL}
C {lab_pin.sym} -20 900 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 20 930 0 1 {name=l62 lab=TF}
C {lab_pin.sym} 20 900 0 1 {name=l63 lab=VSS}
T {enable switch, 2 um a unit: under 40 mV drop} 40 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l64 lab=TAIL}
C {lab_pin.sym} 280 900 0 0 {name=l65 lab=AE0}
C {lab_pin.sym} 320 930 0 1 {name=l66 lab=TD0}
C {lab_pin.sym} 320 900 0 1 {name=l67 lab=VSS}
T {bit switch, 2 um a unit} 340 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l68 lab=TAIL}
C {lab_pin.sym} 580 900 0 0 {name=l69 lab=AE1}
C {lab_pin.sym} 620 930 0 1 {name=l70 lab=TD1}
C {lab_pin.sym} 620 900 0 1 {name=l71 lab=VSS}
T {bit switch, 2 um a unit} 640 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l72 lab=TAIL}
C {lab_pin.sym} 880 900 0 0 {name=l73 lab=AE2}
C {lab_pin.sym} 920 930 0 1 {name=l74 lab=TD2}
C {lab_pin.sym} 920 900 0 1 {name=l75 lab=VSS}
T {bit switch, 2 um a unit} 940 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M19 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l76 lab=TAIL}
C {lab_pin.sym} 1180 900 0 0 {name=l77 lab=AE3}
C {lab_pin.sym} 1220 930 0 1 {name=l78 lab=TD3}
C {lab_pin.sym} 1220 900 0 1 {name=l79 lab=VSS}
T {bit switch, 2 um a unit} 1240 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M20 L=0.15 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l80 lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 20 1230 0 1 {name=l82 lab=TAIL}
C {lab_pin.sym} 20 1200 0 1 {name=l83 lab=VSS}
T {pair: wide for gm/Id above 20 (loop gain 2 at band 31, ss_cold), L min} 40 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M21 L=0.15 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l84 lab=OUTN}
C {lab_pin.sym} 280 1200 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 320 1230 0 1 {name=l86 lab=TAIL}
C {lab_pin.sym} 320 1200 0 1 {name=l87 lab=VSS}
T {pair, as M20} 340 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 20 1530 0 1 {name=l96 lab=ENN}
C {lab_pin.sym} 20 1500 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l98 lab=ENN}
C {lab_pin.sym} -20 1600 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 20 1630 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l101 lab=VSS}
T {EN input inverter, minimum} 40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 280 1500 0 0 {name=l103 lab=ENN}
C {lab_pin.sym} 320 1530 0 1 {name=l104 lab=ENB}
C {lab_pin.sym} 320 1500 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l106 lab=ENB}
C {lab_pin.sym} 280 1600 0 0 {name=l107 lab=ENN}
C {lab_pin.sym} 320 1630 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l109 lab=VSS}
T {ENB drives M15 and four NAND inputs: 2x} 340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=l111 lab=BAND3}
C {lab_pin.sym} 620 1530 0 1 {name=l112 lab=B3N}
C {lab_pin.sym} 620 1500 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l114 lab=B3N}
C {lab_pin.sym} 580 1600 0 0 {name=l115 lab=BAND3}
C {lab_pin.sym} 620 1630 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l117 lab=VSS}
T {band inverter, minimum} 640 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 880 1500 0 0 {name=l119 lab=BAND4}
C {lab_pin.sym} 920 1530 0 1 {name=l120 lab=B4N}
C {lab_pin.sym} 920 1500 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l122 lab=B4N}
C {lab_pin.sym} 880 1600 0 0 {name=l123 lab=BAND4}
C {lab_pin.sym} 920 1630 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l125 lab=VSS}
T {band inverter, minimum} 940 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l127 lab=ENB}
C {lab_pin.sym} 20 1830 0 1 {name=l128 lab=A0N}
C {lab_pin.sym} 20 1800 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 1800 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1770 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 130 1800 0 0 {name=l131 lab=AMP0}
C {lab_pin.sym} 170 1830 0 1 {name=l132 lab=A0N}
C {lab_pin.sym} 170 1800 0 1 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l134 lab=A0N}
C {lab_pin.sym} -20 1900 0 0 {name=l135 lab=ENB}
C {lab_pin.sym} 20 1930 0 1 {name=l136 lab=NS0}
C {lab_pin.sym} 20 1900 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l138 lab=NS0}
C {lab_pin.sym} -20 2000 0 0 {name=l139 lab=AMP0}
C {lab_pin.sym} 20 2030 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l141 lab=VSS}
T {NAND of ENB and AMP0, series nfets 2x} 40 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 280 1800 0 0 {name=l143 lab=A0N}
C {lab_pin.sym} 320 1830 0 1 {name=l144 lab=AE0}
C {lab_pin.sym} 320 1800 0 1 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l146 lab=AE0}
C {lab_pin.sym} 280 1900 0 0 {name=l147 lab=A0N}
C {lab_pin.sym} 320 1930 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 320 1900 0 1 {name=l149 lab=VSS}
T {switch driver, minimum} 340 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 580 1800 0 0 {name=l151 lab=ENB}
C {lab_pin.sym} 620 1830 0 1 {name=l152 lab=A1N}
C {lab_pin.sym} 620 1800 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 1800 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1770 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 730 1800 0 0 {name=l155 lab=AMP1}
C {lab_pin.sym} 770 1830 0 1 {name=l156 lab=A1N}
C {lab_pin.sym} 770 1800 0 1 {name=l157 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l158 lab=A1N}
C {lab_pin.sym} 580 1900 0 0 {name=l159 lab=ENB}
C {lab_pin.sym} 620 1930 0 1 {name=l160 lab=NS1}
C {lab_pin.sym} 620 1900 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l162 lab=NS1}
C {lab_pin.sym} 580 2000 0 0 {name=l163 lab=AMP1}
C {lab_pin.sym} 620 2030 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=l165 lab=VSS}
T {NAND of ENB and AMP1} 640 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 880 1800 0 0 {name=l167 lab=A1N}
C {lab_pin.sym} 920 1830 0 1 {name=l168 lab=AE1}
C {lab_pin.sym} 920 1800 0 1 {name=l169 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=l170 lab=AE1}
C {lab_pin.sym} 880 1900 0 0 {name=l171 lab=A1N}
C {lab_pin.sym} 920 1930 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 920 1900 0 1 {name=l173 lab=VSS}
T {switch driver, minimum} 940 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l175 lab=ENB}
C {lab_pin.sym} 1220 1830 0 1 {name=l176 lab=A2N}
C {lab_pin.sym} 1220 1800 0 1 {name=l177 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1800 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1330 1800 0 0 {name=l179 lab=AMP2}
C {lab_pin.sym} 1370 1830 0 1 {name=l180 lab=A2N}
C {lab_pin.sym} 1370 1800 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l182 lab=A2N}
C {lab_pin.sym} 1180 1900 0 0 {name=l183 lab=ENB}
C {lab_pin.sym} 1220 1930 0 1 {name=l184 lab=NS2}
C {lab_pin.sym} 1220 1900 0 1 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l186 lab=NS2}
C {lab_pin.sym} 1180 2000 0 0 {name=l187 lab=AMP2}
C {lab_pin.sym} 1220 2030 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l189 lab=VSS}
T {NAND of ENB and AMP2} 1240 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 1480 1800 0 0 {name=l191 lab=A2N}
C {lab_pin.sym} 1520 1830 0 1 {name=l192 lab=AE2}
C {lab_pin.sym} 1520 1800 0 1 {name=l193 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 1 {name=l194 lab=AE2}
C {lab_pin.sym} 1480 1900 0 0 {name=l195 lab=A2N}
C {lab_pin.sym} 1520 1930 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 1520 1900 0 1 {name=l197 lab=VSS}
T {switch driver, minimum} 1540 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 1780 1800 0 0 {name=l199 lab=ENB}
C {lab_pin.sym} 1820 1830 0 1 {name=l200 lab=A3N}
C {lab_pin.sym} 1820 1800 0 1 {name=l201 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1950 1800 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 1770 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1930 1800 0 0 {name=l203 lab=AMP3}
C {lab_pin.sym} 1970 1830 0 1 {name=l204 lab=A3N}
C {lab_pin.sym} 1970 1800 0 1 {name=l205 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 1 {name=l206 lab=A3N}
C {lab_pin.sym} 1780 1900 0 0 {name=l207 lab=ENB}
C {lab_pin.sym} 1820 1930 0 1 {name=l208 lab=NS3}
C {lab_pin.sym} 1820 1900 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l210 lab=NS3}
C {lab_pin.sym} 1780 2000 0 0 {name=l211 lab=AMP3}
C {lab_pin.sym} 1820 2030 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l213 lab=VSS}
T {NAND of ENB and AMP3} 1840 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2080 1800 0 0 {name=l215 lab=A3N}
C {lab_pin.sym} 2120 1830 0 1 {name=l216 lab=AE3}
C {lab_pin.sym} 2120 1800 0 1 {name=l217 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1900 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 1 {name=l218 lab=AE3}
C {lab_pin.sym} 2080 1900 0 0 {name=l219 lab=A3N}
C {lab_pin.sym} 2120 1930 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 2120 1900 0 1 {name=l221 lab=VSS}
T {switch driver, minimum} 2140 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M60 L=1 W=1.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=lM60d lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=lM60g lab=PB}
C {lab_pin.sym} 320 330 0 1 {name=lM60s lab=SG2}
C {lab_pin.sym} 320 300 0 1 {name=lM60b lab=VDD}
T {BAND2 reference segment, 8 uA} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M61 L=1 W=1.6 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=lM61d lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=lM61g lab=PB}
C {lab_pin.sym} 620 330 0 1 {name=lM61s lab=SG3}
C {lab_pin.sym} 620 300 0 1 {name=lM61b lab=VDD}
T {BAND3 reference segment, 16 uA} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M62 L=1 W=1.6 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=lM62d lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=lM62g lab=PB}
C {lab_pin.sym} 920 330 0 1 {name=lM62s lab=SG4}
C {lab_pin.sym} 920 300 0 1 {name=lM62b lab=VDD}
T {BAND4 reference segment, 32 uA. The tail follows 1/f^2 of the band, which keeps every band's swing within 15%} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lM63d lab=SG2}
C {lab_pin.sym} 1180 300 0 0 {name=lM63g lab=B2N}
C {lab_pin.sym} 1220 330 0 1 {name=lM63s lab=NT}
C {lab_pin.sym} 1220 300 0 1 {name=lM63b lab=VDD}
T {segment switch, on when BAND2 is high} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=lM64d lab=SG3}
C {lab_pin.sym} 1480 300 0 0 {name=lM64g lab=B3N}
C {lab_pin.sym} 1520 330 0 1 {name=lM64s lab=NT}
C {lab_pin.sym} 1520 300 0 1 {name=lM64b lab=VDD}
T {segment switch} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=lM65d lab=SG4}
C {lab_pin.sym} 1780 300 0 0 {name=lM65g lab=B4N}
C {lab_pin.sym} 1820 330 0 1 {name=lM65s lab=NT}
C {lab_pin.sym} 1820 300 0 1 {name=lM65b lab=VDD}
T {segment switch} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M66 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=lM66d lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=lM66g lab=BAND2}
C {lab_pin.sym} 1220 1530 0 1 {name=lM66s lab=B2N}
C {lab_pin.sym} 1220 1500 0 1 {name=lM66b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=lM67d lab=B2N}
C {lab_pin.sym} 1180 1600 0 0 {name=lM67g lab=BAND2}
C {lab_pin.sym} 1220 1630 0 1 {name=lM67s lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=lM67b lab=VSS}
T {band inverter, minimum} 1240 1610 0 0 0.2 0.2 {}
