v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -150 0 0 {name=p1 lab=CK}
C {opin.sym} 4680 -225 0 0 {name=p2 lab=CK_DIV}
C {iopin.sym} -200 -420 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 1 {name=p4 lab=VSS}
N 20 -420 20 -330 {}
N 20 -270 20 -180 {}
N 20 -120 20 -75 {}
N 20 -75 20 -30 {}
N 20 30 20 120 {}
N 20 -300 40 -300 {}
N 40 -330 40 -300 {}
N 20 -330 40 -330 {}
N 20 0 40 0 {}
N 40 0 40 30 {}
N 20 30 40 30 {}
N 340 -420 340 -330 {}
N 340 -270 340 -225 {}
N 340 -225 340 -180 {}
N 340 -120 340 -30 {}
N 340 30 340 120 {}
N 340 -300 360 -300 {}
N 360 -330 360 -300 {}
N 340 -330 360 -330 {}
N 340 0 360 0 {}
N 360 0 360 30 {}
N 340 30 360 30 {}
N 660 -420 660 -330 {}
N 660 -270 660 -225 {}
N 660 -225 660 -180 {}
N 660 -120 660 -30 {}
N 660 30 660 120 {}
N 660 -300 680 -300 {}
N 680 -330 680 -300 {}
N 660 -330 680 -330 {}
N 660 0 680 0 {}
N 680 0 680 30 {}
N 660 30 680 30 {}
N 20 -150 80 -150 {}
N 340 -150 400 -150 {}
N 660 -150 720 -150 {}
N -120 -150 -20 -150 {}
N 20 -75 280 -75 {}
N 280 -150 280 -75 {}
N 280 -150 300 -150 {}
N 340 -225 560 -225 {}
N 560 -300 620 -300 {}
N 560 -300 560 -225 {}
N 560 -225 560 0 {}
N 560 0 620 0 {}
N 660 -225 820 -225 {}
N 1060 -420 1060 -330 {}
N 1060 -270 1060 -180 {}
N 1060 -120 1060 -75 {}
N 1060 -75 1060 -30 {}
N 1060 30 1060 120 {}
N 1060 -300 1080 -300 {}
N 1080 -330 1080 -300 {}
N 1060 -330 1080 -330 {}
N 1060 0 1080 0 {}
N 1080 0 1080 30 {}
N 1060 30 1080 30 {}
N 1380 -420 1380 -330 {}
N 1380 -270 1380 -225 {}
N 1380 -225 1380 -180 {}
N 1380 -120 1380 -30 {}
N 1380 30 1380 120 {}
N 1380 -300 1400 -300 {}
N 1400 -330 1400 -300 {}
N 1380 -330 1400 -330 {}
N 1380 0 1400 0 {}
N 1400 0 1400 30 {}
N 1380 30 1400 30 {}
N 1700 -420 1700 -330 {}
N 1700 -270 1700 -225 {}
N 1700 -225 1700 -180 {}
N 1700 -120 1700 -30 {}
N 1700 30 1700 120 {}
N 1700 -300 1720 -300 {}
N 1720 -330 1720 -300 {}
N 1700 -330 1720 -330 {}
N 1700 0 1720 0 {}
N 1720 0 1720 30 {}
N 1700 30 1720 30 {}
N 1060 -150 1120 -150 {}
N 1380 -150 1440 -150 {}
N 1700 -150 1760 -150 {}
N 1060 -75 1320 -75 {}
N 1320 -150 1320 -75 {}
N 1320 -150 1340 -150 {}
N 1380 -225 1600 -225 {}
N 1600 -300 1660 -300 {}
N 1600 -300 1600 -225 {}
N 1600 -225 1600 0 {}
N 1600 0 1660 0 {}
N 1700 -225 1860 -225 {}
N 2100 -420 2100 -330 {}
N 2100 -270 2100 -180 {}
N 2100 -120 2100 -75 {}
N 2100 -75 2100 -30 {}
N 2100 30 2100 120 {}
N 2100 -300 2120 -300 {}
N 2120 -330 2120 -300 {}
N 2100 -330 2120 -330 {}
N 2100 0 2120 0 {}
N 2120 0 2120 30 {}
N 2100 30 2120 30 {}
N 2420 -420 2420 -330 {}
N 2420 -270 2420 -225 {}
N 2420 -225 2420 -180 {}
N 2420 -120 2420 -30 {}
N 2420 30 2420 120 {}
N 2420 -300 2440 -300 {}
N 2440 -330 2440 -300 {}
N 2420 -330 2440 -330 {}
N 2420 0 2440 0 {}
N 2440 0 2440 30 {}
N 2420 30 2440 30 {}
N 2740 -420 2740 -330 {}
N 2740 -270 2740 -225 {}
N 2740 -225 2740 -180 {}
N 2740 -120 2740 -30 {}
N 2740 30 2740 120 {}
N 2740 -300 2760 -300 {}
N 2760 -330 2760 -300 {}
N 2740 -330 2760 -330 {}
N 2740 0 2760 0 {}
N 2760 0 2760 30 {}
N 2740 30 2760 30 {}
N 2100 -150 2160 -150 {}
N 2420 -150 2480 -150 {}
N 2740 -150 2800 -150 {}
N 2100 -75 2360 -75 {}
N 2360 -150 2360 -75 {}
N 2360 -150 2380 -150 {}
N 2420 -225 2640 -225 {}
N 2640 -300 2700 -300 {}
N 2640 -300 2640 -225 {}
N 2640 -225 2640 0 {}
N 2640 0 2700 0 {}
N 2740 -225 2900 -225 {}
N 3140 -420 3140 -330 {}
N 3140 -270 3140 -180 {}
N 3140 -120 3140 -75 {}
N 3140 -75 3140 -30 {}
N 3140 30 3140 120 {}
N 3140 -300 3160 -300 {}
N 3160 -330 3160 -300 {}
N 3140 -330 3160 -330 {}
N 3140 0 3160 0 {}
N 3160 0 3160 30 {}
N 3140 30 3160 30 {}
N 3460 -420 3460 -330 {}
N 3460 -270 3460 -225 {}
N 3460 -225 3460 -180 {}
N 3460 -120 3460 -30 {}
N 3460 30 3460 120 {}
N 3460 -300 3480 -300 {}
N 3480 -330 3480 -300 {}
N 3460 -330 3480 -330 {}
N 3460 0 3480 0 {}
N 3480 0 3480 30 {}
N 3460 30 3480 30 {}
N 3780 -420 3780 -330 {}
N 3780 -270 3780 -225 {}
N 3780 -225 3780 -180 {}
N 3780 -120 3780 -30 {}
N 3780 30 3780 120 {}
N 3780 -300 3800 -300 {}
N 3800 -330 3800 -300 {}
N 3780 -330 3800 -330 {}
N 3780 0 3800 0 {}
N 3800 0 3800 30 {}
N 3780 30 3800 30 {}
N 3140 -150 3200 -150 {}
N 3460 -150 3520 -150 {}
N 3780 -150 3840 -150 {}
N 3140 -75 3400 -75 {}
N 3400 -150 3400 -75 {}
N 3400 -150 3420 -150 {}
N 3460 -225 3680 -225 {}
N 3680 -300 3740 -300 {}
N 3680 -300 3680 -225 {}
N 3680 -225 3680 0 {}
N 3680 0 3740 0 {}
N 3780 -225 3940 -225 {}
N 4180 -300 4200 -300 {}
N 4200 -330 4200 -300 {}
N 4180 -330 4200 -330 {}
N 4180 -150 4200 -150 {}
N 4200 -150 4200 -120 {}
N 4180 -120 4200 -120 {}
N 4180 -420 4180 -330 {}
N 4180 -120 4180 120 {}
N 4140 -300 4140 -225 {}
N 4140 -225 4140 -150 {}
N 4180 -270 4180 -225 {}
N 4180 -225 4180 -180 {}
N 4500 -300 4520 -300 {}
N 4520 -330 4520 -300 {}
N 4500 -330 4520 -330 {}
N 4500 -150 4520 -150 {}
N 4520 -150 4520 -120 {}
N 4500 -120 4520 -120 {}
N 4500 -420 4500 -330 {}
N 4500 -120 4500 120 {}
N 4460 -300 4460 -225 {}
N 4460 -225 4460 -150 {}
N 4500 -270 4500 -225 {}
N 4500 -225 4500 -180 {}
N 3940 -225 4140 -225 {}
N 4180 -225 4460 -225 {}
N 4500 -225 4680 -225 {}
N -200 -420 20 -420 {}
N 20 -420 340 -420 {}
N 340 -420 660 -420 {}
N 660 -420 1060 -420 {}
N 1060 -420 1380 -420 {}
N 1380 -420 1700 -420 {}
N 1700 -420 2100 -420 {}
N 2100 -420 2420 -420 {}
N 2420 -420 2740 -420 {}
N 2740 -420 3140 -420 {}
N 3140 -420 3460 -420 {}
N 3460 -420 3780 -420 {}
N 3780 -420 4180 -420 {}
N 4180 -420 4500 -420 {}
N -200 120 20 120 {}
N 20 120 340 120 {}
N 340 120 660 120 {}
N 660 120 1060 120 {}
N 1060 120 1380 120 {}
N 1380 120 1700 120 {}
N 1700 120 2100 120 {}
N 2100 120 2420 120 {}
N 2420 120 2740 120 {}
N 2740 120 3140 120 {}
N 3140 120 3460 120 {}
N 3460 120 3780 120 {}
N 3780 120 4180 120 {}
N 4180 120 4500 120 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=0.75 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -150 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -150 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 780 -195 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -150 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -150 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -150 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1820 -195 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -300 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -150 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -300 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -150 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2860 -195 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -300 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -150 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -300 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -150 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 0 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -300 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -150 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 0 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 3900 -195 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -300 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -150 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -300 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -150 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -150 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 20 -200 1 0 {name=l4 lab=PM1}
C {lab_wire.sym} 20 -50 1 0 {name=l5 lab=X1}
C {lab_wire.sym} 340 -200 1 0 {name=l6 lab=Y1}
C {lab_wire.sym} 340 -50 1 0 {name=l7 lab=NY1}
C {lab_wire.sym} 660 -50 1 0 {name=l8 lab=NQ1}
C {lab_pin.sym} 300 -300 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 620 -150 0 0 {name=l11 lab=CK}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=Q1}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=Q1}
C {lab_pin.sym} 780 -165 3 0 {name=l14 lab=VSS}
C {lab_pin.sym} 820 -225 0 1 {name=l15 lab=Q1}
C {lab_wire.sym} 730 -225 0 0 {name=l16 lab=Q1}
C {lab_pin.sym} 1120 -150 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1440 -150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1760 -150 0 1 {name=l19 lab=VSS}
C {lab_wire.sym} 1060 -200 1 0 {name=l20 lab=PM2}
C {lab_wire.sym} 1060 -50 1 0 {name=l21 lab=X2}
C {lab_wire.sym} 1380 -200 1 0 {name=l22 lab=Y2}
C {lab_wire.sym} 1380 -50 1 0 {name=l23 lab=NY2}
C {lab_wire.sym} 1700 -50 1 0 {name=l24 lab=NQ2}
C {lab_pin.sym} 1020 -150 0 0 {name=l25 lab=Q1}
C {lab_pin.sym} 1340 -300 0 0 {name=l26 lab=Q1}
C {lab_pin.sym} 1340 0 0 0 {name=l27 lab=Q1}
C {lab_pin.sym} 1660 -150 0 0 {name=l28 lab=Q1}
C {lab_pin.sym} 1020 -300 0 0 {name=l29 lab=Q2}
C {lab_pin.sym} 1020 0 0 0 {name=l30 lab=Q2}
C {lab_pin.sym} 1820 -165 3 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1860 -225 0 1 {name=l32 lab=Q2}
C {lab_wire.sym} 1770 -225 0 0 {name=l33 lab=Q2}
C {lab_pin.sym} 2160 -150 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2480 -150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2800 -150 0 1 {name=l36 lab=VSS}
C {lab_wire.sym} 2100 -200 1 0 {name=l37 lab=PM3}
C {lab_wire.sym} 2100 -50 1 0 {name=l38 lab=X3}
C {lab_wire.sym} 2420 -200 1 0 {name=l39 lab=Y3}
C {lab_wire.sym} 2420 -50 1 0 {name=l40 lab=NY3}
C {lab_wire.sym} 2740 -50 1 0 {name=l41 lab=NQ3}
C {lab_pin.sym} 2060 -150 0 0 {name=l42 lab=Q2}
C {lab_pin.sym} 2380 -300 0 0 {name=l43 lab=Q2}
C {lab_pin.sym} 2380 0 0 0 {name=l44 lab=Q2}
C {lab_pin.sym} 2700 -150 0 0 {name=l45 lab=Q2}
C {lab_pin.sym} 2060 -300 0 0 {name=l46 lab=Q3}
C {lab_pin.sym} 2060 0 0 0 {name=l47 lab=Q3}
C {lab_pin.sym} 2860 -165 3 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2900 -225 0 1 {name=l49 lab=Q3}
C {lab_wire.sym} 2810 -225 0 0 {name=l50 lab=Q3}
C {lab_pin.sym} 3200 -150 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 3520 -150 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 3840 -150 0 1 {name=l53 lab=VSS}
C {lab_wire.sym} 3140 -200 1 0 {name=l54 lab=PM4}
C {lab_wire.sym} 3140 -50 1 0 {name=l55 lab=X4}
C {lab_wire.sym} 3460 -200 1 0 {name=l56 lab=Y4}
C {lab_wire.sym} 3460 -50 1 0 {name=l57 lab=NY4}
C {lab_wire.sym} 3780 -50 1 0 {name=l58 lab=NQ4}
C {lab_pin.sym} 3100 -150 0 0 {name=l59 lab=Q3}
C {lab_pin.sym} 3420 -300 0 0 {name=l60 lab=Q3}
C {lab_pin.sym} 3420 0 0 0 {name=l61 lab=Q3}
C {lab_pin.sym} 3740 -150 0 0 {name=l62 lab=Q3}
C {lab_pin.sym} 3100 -300 0 0 {name=l63 lab=Q4}
C {lab_pin.sym} 3100 0 0 0 {name=l64 lab=Q4}
C {lab_pin.sym} 3900 -165 3 0 {name=l65 lab=VSS}
C {lab_wire.sym} 3850 -225 0 0 {name=l66 lab=Q4}
C {lab_wire.sym} 4280 -225 0 0 {name=l67 lab=Q4B}
T {input stack: W for 3 GHz at ss} 30 -268 0 0 0.2 0.2 {}
T {input stack: same W as M1} 30 -118 0 0 0.2 0.2 {}
T {pull-down of X: half of the pmos stack} 30 32 0 0 0.2 0.2 {}
T {precharge of Y within half a cycle} 350 -268 0 0 0.2 0.2 {}
T {evaluate stack: W for 3 GHz at ss} 350 -118 0 0 0.2 0.2 {}
T {evaluate stack: same W as M5} 350 32 0 0 0.2 0.2 {}
T {pull-up of Q1: drives the next stage's clock} 670 -268 0 0 0.2 0.2 {}
T {pull-down stack of Q1: balances M7} 670 -118 0 0 0.2 0.2 {}
T {pull-down stack: same W as M8} 670 32 0 0 0.2 0.2 {}
T {wire estimate: Q1 to stage 2} 795 -170 0 0 0.2 0.2 {}
T {2x minimum: pmos stack of two} 1070 -268 0 0 0.2 0.2 {}
T {2x minimum: pmos stack of two} 1070 -118 0 0 0.2 0.2 {}
T {minimum W} 1070 32 0 0 0.2 0.2 {}
T {2x minimum: precharge} 1390 -268 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 1390 -118 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 1390 32 0 0 0.2 0.2 {}
T {2x minimum: drives stage 3} 1710 -268 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 1710 -118 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 1710 32 0 0 0.2 0.2 {}
T {wire estimate: Q2 to stage 3} 1835 -170 0 0 0.2 0.2 {}
T {2x minimum: pmos stack of two} 2110 -268 0 0 0.2 0.2 {}
T {2x minimum: pmos stack of two} 2110 -118 0 0 0.2 0.2 {}
T {minimum W} 2110 32 0 0 0.2 0.2 {}
T {2x minimum: precharge} 2430 -268 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 2430 -118 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 2430 32 0 0 0.2 0.2 {}
T {2x minimum: drives stage 4} 2750 -268 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 2750 -118 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 2750 32 0 0 0.2 0.2 {}
T {wire estimate: Q3 to stage 4} 2875 -170 0 0 0.2 0.2 {}
T {2x minimum: pmos stack of two} 3150 -268 0 0 0.2 0.2 {}
T {2x minimum: pmos stack of two} 3150 -118 0 0 0.2 0.2 {}
T {minimum W} 3150 32 0 0 0.2 0.2 {}
T {2x minimum: precharge} 3470 -268 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 3470 -118 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 3470 32 0 0 0.2 0.2 {}
T {2x minimum: drives the output inverter} 3790 -268 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 3790 -118 0 0 0.2 0.2 {}
T {2x minimum: nmos stack of two} 3790 32 0 0 0.2 0.2 {}
T {wire estimate: Q4 to the output inverters} 3915 -170 0 0 0.2 0.2 {}
T {TSPC divide-by-2, first stage: clocked at CK up to 3.0 GHz} -100 -520 0 0 0.3 0.3 {}
T {stages 2 to 4: minimum-size TSPC, 1.5 GHz and below} 940 -520 0 0 0.3 0.3 {}
T {output buffer: keeps the CK_DIV load off the last stage} 4060 -520 0 0 0.3 0.3 {}
T {small: light load on Q4} 4190 -268 0 0 0.2 0.2 {}
T {minimum W} 4190 -118 0 0 0.2 0.2 {}
T {output driver: PFD and counter clock with wiring} 4510 -268 0 0 0.2 0.2 {}
T {output driver: half the pmos W} 4510 -118 0 0 0.2 0.2 {}
