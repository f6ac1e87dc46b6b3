v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -640 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 440 0 0 {name=p2 lab=INN}
C {opin.sym} 1820 -640 0 0 {name=p3 lab=CK_OUT}
C {iopin.sym} -640 -800 0 1 {name=p4 lab=VDD}
C {iopin.sym} -640 760 0 1 {name=p5 lab=VSS}
N -640 -800 20 -800 {}
N 20 -800 420 -800 {}
N 420 -800 820 -800 {}
N 820 -800 1220 -800 {}
N 1220 -800 1620 -800 {}
N 160 -320 420 -320 {}
N 420 -320 820 -320 {}
N 820 -320 1220 -320 {}
N 1220 -320 1620 -320 {}
N -560 -640 -330 -640 {}
N -270 -640 -20 -640 {}
N 20 -720 40 -720 {}
N 40 -750 40 -720 {}
N 20 -750 40 -750 {}
N 20 -560 40 -560 {}
N 40 -560 40 -530 {}
N 20 -530 40 -530 {}
N 20 -800 20 -750 {}
N -20 -720 -20 -640 {}
N -20 -640 -20 -560 {}
N 20 -690 20 -640 {}
N 20 -640 20 -590 {}
N 20 -530 40 -530 {}
N 40 -530 50 -530 {}
N -20 -560 -20 -410 {}
N 40 -410 100 -410 {}
N 100 -640 100 -410 {}
N 420 -720 440 -720 {}
N 440 -750 440 -720 {}
N 420 -750 440 -750 {}
N 420 -560 440 -560 {}
N 440 -560 440 -530 {}
N 420 -530 440 -530 {}
N 420 -800 420 -750 {}
N 420 -530 420 -320 {}
N 380 -720 380 -640 {}
N 380 -640 380 -560 {}
N 420 -690 420 -640 {}
N 420 -640 420 -590 {}
N 820 -720 840 -720 {}
N 840 -750 840 -720 {}
N 820 -750 840 -750 {}
N 820 -560 840 -560 {}
N 840 -560 840 -530 {}
N 820 -530 840 -530 {}
N 820 -800 820 -750 {}
N 820 -530 820 -320 {}
N 780 -720 780 -640 {}
N 780 -640 780 -560 {}
N 820 -690 820 -640 {}
N 820 -640 820 -590 {}
N 1220 -720 1240 -720 {}
N 1240 -750 1240 -720 {}
N 1220 -750 1240 -750 {}
N 1220 -560 1240 -560 {}
N 1240 -560 1240 -530 {}
N 1220 -530 1240 -530 {}
N 1220 -800 1220 -750 {}
N 1220 -530 1220 -320 {}
N 1180 -720 1180 -640 {}
N 1180 -640 1180 -560 {}
N 1220 -690 1220 -640 {}
N 1220 -640 1220 -590 {}
N 1620 -720 1640 -720 {}
N 1640 -750 1640 -720 {}
N 1620 -750 1640 -750 {}
N 1620 -560 1640 -560 {}
N 1640 -560 1640 -530 {}
N 1620 -530 1640 -530 {}
N 1620 -800 1620 -750 {}
N 1620 -530 1620 -320 {}
N 1580 -720 1580 -640 {}
N 1580 -640 1580 -560 {}
N 1620 -690 1620 -640 {}
N 1620 -640 1620 -590 {}
N 20 -640 100 -640 {}
N 100 -640 380 -640 {}
N 420 -640 780 -640 {}
N 820 -640 1180 -640 {}
N 1220 -640 1580 -640 {}
N -640 280 20 280 {}
N 20 280 420 280 {}
N 420 280 820 280 {}
N 820 280 1220 280 {}
N 160 760 420 760 {}
N 420 760 820 760 {}
N 820 760 1220 760 {}
N -560 440 -330 440 {}
N -270 440 -20 440 {}
N 20 360 40 360 {}
N 40 330 40 360 {}
N 20 330 40 330 {}
N 20 520 40 520 {}
N 40 520 40 550 {}
N 20 550 40 550 {}
N 20 280 20 330 {}
N -20 360 -20 440 {}
N -20 440 -20 520 {}
N 20 390 20 440 {}
N 20 440 20 490 {}
N 20 550 40 550 {}
N 40 550 50 550 {}
N -20 520 -20 670 {}
N 40 670 100 670 {}
N 100 440 100 670 {}
N 420 360 440 360 {}
N 440 330 440 360 {}
N 420 330 440 330 {}
N 420 520 440 520 {}
N 440 520 440 550 {}
N 420 550 440 550 {}
N 420 280 420 330 {}
N 420 550 420 760 {}
N 380 360 380 440 {}
N 380 440 380 520 {}
N 420 390 420 440 {}
N 420 440 420 490 {}
N 820 360 840 360 {}
N 840 330 840 360 {}
N 820 330 840 330 {}
N 820 520 840 520 {}
N 840 520 840 550 {}
N 820 550 840 550 {}
N 820 280 820 330 {}
N 820 550 820 760 {}
N 780 360 780 440 {}
N 780 440 780 520 {}
N 820 390 820 440 {}
N 820 440 820 490 {}
N 1220 360 1240 360 {}
N 1240 330 1240 360 {}
N 1220 330 1240 330 {}
N 1220 520 1240 520 {}
N 1240 520 1240 550 {}
N 1220 550 1240 550 {}
N 1220 280 1220 330 {}
N 1220 550 1220 760 {}
N 1180 360 1180 440 {}
N 1180 440 1180 520 {}
N 1220 390 1220 440 {}
N 1220 440 1220 490 {}
N 20 440 100 440 {}
N 100 440 380 440 {}
N 420 440 780 440 {}
N 820 440 1180 440 {}
N -640 760 160 760 {}
N 1620 -640 1820 -640 {}
N 1220 440 1300 440 {}
N 360 -260 580 -260 {}
N 580 -260 740 -260 {}
N 740 -260 1260 -260 {}
N 1260 -260 1420 -260 {}
N 360 60 580 60 {}
N 580 60 740 60 {}
N 740 60 1260 60 {}
N 1260 60 1420 60 {}
N 580 -180 600 -180 {}
N 600 -210 600 -180 {}
N 580 -210 600 -210 {}
N 580 -20 600 -20 {}
N 600 -20 600 10 {}
N 580 10 600 10 {}
N 580 -260 580 -210 {}
N 580 10 580 60 {}
N 540 -180 540 -100 {}
N 540 -100 540 -20 {}
N 580 -150 580 -100 {}
N 580 -100 580 -50 {}
N 740 -180 760 -180 {}
N 760 -210 760 -180 {}
N 740 -210 760 -210 {}
N 740 -20 760 -20 {}
N 760 -20 760 10 {}
N 740 10 760 10 {}
N 740 -260 740 -210 {}
N 740 10 740 60 {}
N 700 -180 700 -100 {}
N 700 -100 700 -20 {}
N 740 -150 740 -100 {}
N 740 -100 740 -50 {}
N 500 -100 540 -100 {}
N 580 -100 700 -100 {}
N 740 -100 780 -100 {}
N 1260 -180 1280 -180 {}
N 1280 -210 1280 -180 {}
N 1260 -210 1280 -210 {}
N 1260 -20 1280 -20 {}
N 1280 -20 1280 10 {}
N 1260 10 1280 10 {}
N 1260 -260 1260 -210 {}
N 1260 10 1260 60 {}
N 1220 -180 1220 -100 {}
N 1220 -100 1220 -20 {}
N 1260 -150 1260 -100 {}
N 1260 -100 1260 -50 {}
N 1420 -180 1440 -180 {}
N 1440 -210 1440 -180 {}
N 1420 -210 1440 -210 {}
N 1420 -20 1440 -20 {}
N 1440 -20 1440 10 {}
N 1420 10 1440 10 {}
N 1420 -260 1420 -210 {}
N 1420 10 1420 60 {}
N 1380 -180 1380 -100 {}
N 1380 -100 1380 -20 {}
N 1420 -150 1420 -100 {}
N 1420 -100 1420 -50 {}
N 1180 -100 1220 -100 {}
N 1260 -100 1380 -100 {}
N 1420 -100 1460 -100 {}
C {capa.sym} -480 -610 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -640 1 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 10 -410 1 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} -180 -610 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -720 0 0 {name=M1 L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -560 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 200 -610 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -720 0 0 {name=M3 L=0.35 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -560 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 600 -610 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -180 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -20 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -720 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -560 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1000 -610 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -180 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -20 0 0 {name=M10 L=0.15 W=0.75 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -720 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1400 -610 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -720 0 0 {name=M13 L=0.15 W=9 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -560 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} -480 470 0 0 {name=C11 m=1 value=3f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 440 1 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 10 670 1 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} -180 470 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 200 470 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=M23 L=0.35 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 520 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 600 470 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -180 0 0 {name=M25 L=0.35 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -20 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1000 470 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=M30 L=0.15 W=0.75 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -320 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -480 -580 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} -180 -580 3 0 {name=l3 lab=VSS}
C {lab_pin.sym} 50 -530 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 10 -430 1 0 {name=l5 lab=VSS}
C {lab_pin.sym} 200 -580 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 600 -580 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1000 -580 3 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1400 -580 3 0 {name=l9 lab=VSS}
C {lab_pin.sym} -640 280 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 160 760 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -480 500 3 0 {name=l12 lab=VSS}
C {lab_pin.sym} -180 500 3 0 {name=l13 lab=VSS}
C {lab_pin.sym} 50 550 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 10 650 1 0 {name=l15 lab=VSS}
C {lab_pin.sym} 200 500 3 0 {name=l16 lab=VSS}
C {lab_pin.sym} 600 500 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1000 500 3 0 {name=l18 lab=VSS}
C {lab_wire.sym} -60 -640 0 0 {name=l19 lab=AP}
C {lab_wire.sym} 110 -640 0 0 {name=l20 lab=BP}
C {lab_wire.sym} 510 -640 0 0 {name=l21 lab=CP}
C {lab_wire.sym} 910 -640 0 0 {name=l22 lab=DP}
C {lab_wire.sym} 1310 -640 0 0 {name=l23 lab=EP}
C {lab_wire.sym} -60 440 0 0 {name=l24 lab=AN}
C {lab_wire.sym} 110 440 0 0 {name=l25 lab=BN}
C {lab_wire.sym} 510 440 0 0 {name=l26 lab=CN}
C {lab_wire.sym} 910 440 0 0 {name=l27 lab=DN}
C {lab_pin.sym} 1300 440 0 1 {name=l28 lab=EN}
C {lab_pin.sym} 360 -260 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 360 60 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l31 lab=CN}
C {lab_wire.sym} 650 -100 0 0 {name=l32 lab=CP}
C {lab_pin.sym} 780 -100 0 1 {name=l33 lab=CN}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=DN}
C {lab_wire.sym} 1330 -100 0 0 {name=l35 lab=DP}
C {lab_pin.sym} 1460 -100 0 1 {name=l36 lab=DN}
T {tank side (OUTP): AC coupling, self-biased lvt inverter, lvt gain stage} -560 -900 0 0 0.3 0.3 {}
T {tank side (OUTN): mirror of the OUTP side} -560 180 0 0 0.3 0.3 {}
T {wire and MIM bottom-plate estimate} -465 -586 0 0 0.2 0.2 {}
T {coupling: 53 fF, 5% loss into the gate} -420 -750 0 0 0.2 0.2 {}
T {wire estimate} -165 -586 0 0 0.2 0.2 {}
T {lvt pmos L min is 0.35; W as M2 trips at 0.44 VDD} 115 -725 0 0 0.2 0.2 {}
T {gain 2.5 at 3 GHz, 80 uA at tt} 115 -530 0 0 0.2 0.2 {}
T {feedback: 20 kohm, sets AP at the trip point} -280 -418 0 0 0.2 0.2 {}
T {same ratio as M1/M2: DC-coupled at the trip point} 515 -725 0 0 0.2 0.2 {}
T {1.5x stage 1: drives S3 and the latch} 515 -530 0 0 0.2 0.2 {}
T {S3: to full swing, 2x the nmos W} 915 -725 0 0 0.2 0.2 {}
T {S3: fanout 3 from CP} 915 -530 0 0 0.2 0.2 {}
T {S4: pmos/nmos 2.7, skew cancels that of S5} 1315 -725 0 0 0.2 0.2 {}
T {S4: fanout 3 into S5} 1315 -530 0 0 0.2 0.2 {}
T {driver: 35-57 ps edges into pin, wire and divider} 1715 -725 0 0 0.2 0.2 {}
T {driver: pmos/nmos 2.25, centres the duty over corners} 1715 -530 0 0 0.2 0.2 {}
T {wire estimate} 215 -586 0 0 0.2 0.2 {}
T {wire estimate} 615 -586 0 0 0.2 0.2 {}
T {wire estimate} 1015 -586 0 0 0.2 0.2 {}
T {wire estimate} 1415 -586 0 0 0.2 0.2 {}
T {wire and MIM bottom-plate estimate} -465 494 0 0 0.2 0.2 {}
T {as C2} -420 330 0 0 0.2 0.2 {}
T {wire estimate} -165 494 0 0 0.2 0.2 {}
T {as M1} 115 355 0 0 0.2 0.2 {}
T {as M2} 115 550 0 0 0.2 0.2 {}
T {as R1} -280 662 0 0 0.2 0.2 {}
T {as M3} 515 355 0 0 0.2 0.2 {}
T {as M4} 515 550 0 0 0.2 0.2 {}
T {as M7} 915 355 0 0 0.2 0.2 {}
T {as M8} 915 550 0 0 0.2 0.2 {}
T {dummy S4: loads DN as S4 loads DP} 1315 355 0 0 0.2 0.2 {}
T {dummy S4} 1315 550 0 0 0.2 0.2 {}
T {wire estimate} 215 494 0 0 0.2 0.2 {}
T {wire estimate} 615 494 0 0 0.2 0.2 {}
T {wire estimate} 1015 494 0 0 0.2 0.2 {}
T {weak latches: back-to-back inverters between the sides} 360 -310 0 0 0.3 0.3 {}
T {weak latch CP/CN: minimum W, keeps the sides complementary} 198.39999999999998 -185 0 0 0.2 0.2 {}
T {weak latch: minimum W} 390.8 -25 0 0 0.2 0.2 {}
T {as M5} 835 -185 0 0 0.2 0.2 {}
T {as M6} 835 -25 0 0 0.2 0.2 {}
T {latch DP/DN: half of S3, pulls the crossings to 50% duty} 888.8 -185 0 0 0.2 0.2 {}
T {latch: half of S3} 1091.6 -25 0 0 0.2 0.2 {}
T {as M9} 1515 -185 0 0 0.2 0.2 {}
T {as M10} 1515 -25 0 0 0.2 0.2 {}
