v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=CK}
C {opin.sym} 4700 -500 0 0 {name=p2 lab=CK_DIV}
C {iopin.sym} 4700 -550 0 0 {name=p3 lab=VDD}
C {iopin.sym} 4700 -600 0 0 {name=p4 lab=VSS}
T {TSPC divide-by-2, first stage: clocked at CK up to 3.0 GHz} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l1g lab=Q1}
C {lab_pin.sym} 20 -270 0 1 {name=l1d lab=PM1}
C {lab_pin.sym} 20 -300 0 1 {name=l1b lab=VDD}
T {input stack: W for 3 GHz at ss} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l2s lab=PM1}
C {lab_pin.sym} -20 -150 0 0 {name=l2g lab=CK}
C {lab_pin.sym} 20 -120 0 1 {name=l2d lab=X1}
C {lab_pin.sym} 20 -150 0 1 {name=l2b lab=VDD}
T {input stack: same W as M1} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=0.75 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3d lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l3g lab=Q1}
C {lab_pin.sym} 20 30 0 1 {name=l3s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3b lab=VSS}
T {pull-down of X: half of the pmos stack} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l4s lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l4g lab=CK}
C {lab_pin.sym} 320 -270 0 1 {name=l4d lab=Y1}
C {lab_pin.sym} 320 -300 0 1 {name=l4b lab=VDD}
T {precharge of Y within half a cycle} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l5d lab=Y1}
C {lab_pin.sym} 280 -150 0 0 {name=l5g lab=X1}
C {lab_pin.sym} 320 -120 0 1 {name=l5s lab=NY1}
C {lab_pin.sym} 320 -150 0 1 {name=l5b lab=VSS}
T {evaluate stack: W for 3 GHz at ss} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l6d lab=NY1}
C {lab_pin.sym} 280 0 0 0 {name=l6g lab=CK}
C {lab_pin.sym} 320 30 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l6b lab=VSS}
T {evaluate stack: same W as M5} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l7s lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l7g lab=Y1}
C {lab_pin.sym} 620 -270 0 1 {name=l7d lab=Q1}
C {lab_pin.sym} 620 -300 0 1 {name=l7b lab=VDD}
T {pull-up of Q1: drives the next stage's clock} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l8d lab=Q1}
C {lab_pin.sym} 580 -150 0 0 {name=l8g lab=CK}
C {lab_pin.sym} 620 -120 0 1 {name=l8s lab=NQ1}
C {lab_pin.sym} 620 -150 0 1 {name=l8b lab=VSS}
T {pull-down stack of Q1: balances M7} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9d lab=NQ1}
C {lab_pin.sym} 580 0 0 0 {name=l9g lab=Y1}
C {lab_pin.sym} 620 30 0 1 {name=l9s lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l9b lab=VSS}
T {pull-down stack: same W as M8} 660 -20 0 0 0.2 0.2 {}
C {capa.sym} 800 150 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 120 0 0 {name=l10p lab=Q1}
C {lab_pin.sym} 800 180 0 0 {name=l10m lab=VSS}
T {wire estimate: Q1 to stage 2} 820 140 0 0 0.2 0.2 {}
T {stages 2 to 4: minimum-size TSPC, 1.5 GHz and below} 1000 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l11s lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l11g lab=Q2}
C {lab_pin.sym} 1020 -270 0 1 {name=l11d lab=PM2}
C {lab_pin.sym} 1020 -300 0 1 {name=l11b lab=VDD}
T {2x minimum: pmos stack of two} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l12s lab=PM2}
C {lab_pin.sym} 980 -150 0 0 {name=l12g lab=Q1}
C {lab_pin.sym} 1020 -120 0 1 {name=l12d lab=X2}
C {lab_pin.sym} 1020 -150 0 1 {name=l12b lab=VDD}
T {2x minimum: pmos stack of two} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13d lab=X2}
C {lab_pin.sym} 980 0 0 0 {name=l13g lab=Q2}
C {lab_pin.sym} 1020 30 0 1 {name=l13s lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l13b lab=VSS}
T {minimum W} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l14s lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l14g lab=Q1}
C {lab_pin.sym} 1320 -270 0 1 {name=l14d lab=Y2}
C {lab_pin.sym} 1320 -300 0 1 {name=l14b lab=VDD}
T {2x minimum: precharge} 1360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l15d lab=Y2}
C {lab_pin.sym} 1280 -150 0 0 {name=l15g lab=X2}
C {lab_pin.sym} 1320 -120 0 1 {name=l15s lab=NY2}
C {lab_pin.sym} 1320 -150 0 1 {name=l15b lab=VSS}
T {2x minimum: nmos stack of two} 1360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l16d lab=NY2}
C {lab_pin.sym} 1280 0 0 0 {name=l16g lab=Q1}
C {lab_pin.sym} 1320 30 0 1 {name=l16s lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l16b lab=VSS}
T {2x minimum: nmos stack of two} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l17s lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l17g lab=Y2}
C {lab_pin.sym} 1620 -270 0 1 {name=l17d lab=Q2}
C {lab_pin.sym} 1620 -300 0 1 {name=l17b lab=VDD}
T {2x minimum: drives stage 3} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l18d lab=Q2}
C {lab_pin.sym} 1580 -150 0 0 {name=l18g lab=Q1}
C {lab_pin.sym} 1620 -120 0 1 {name=l18s lab=NQ2}
C {lab_pin.sym} 1620 -150 0 1 {name=l18b lab=VSS}
T {2x minimum: nmos stack of two} 1660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19d lab=NQ2}
C {lab_pin.sym} 1580 0 0 0 {name=l19g lab=Y2}
C {lab_pin.sym} 1620 30 0 1 {name=l19s lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l19b lab=VSS}
T {2x minimum: nmos stack of two} 1660 -20 0 0 0.2 0.2 {}
C {capa.sym} 1800 150 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 120 0 0 {name=l20p lab=Q2}
C {lab_pin.sym} 1800 180 0 0 {name=l20m lab=VSS}
T {wire estimate: Q2 to stage 3} 1820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l21s lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l21g lab=Q3}
C {lab_pin.sym} 2020 -270 0 1 {name=l21d lab=PM3}
C {lab_pin.sym} 2020 -300 0 1 {name=l21b lab=VDD}
T {2x minimum: pmos stack of two} 2060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l22s lab=PM3}
C {lab_pin.sym} 1980 -150 0 0 {name=l22g lab=Q2}
C {lab_pin.sym} 2020 -120 0 1 {name=l22d lab=X3}
C {lab_pin.sym} 2020 -150 0 1 {name=l22b lab=VDD}
T {2x minimum: pmos stack of two} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l23d lab=X3}
C {lab_pin.sym} 1980 0 0 0 {name=l23g lab=Q3}
C {lab_pin.sym} 2020 30 0 1 {name=l23s lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l23b lab=VSS}
T {minimum W} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l24s lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l24g lab=Q2}
C {lab_pin.sym} 2320 -270 0 1 {name=l24d lab=Y3}
C {lab_pin.sym} 2320 -300 0 1 {name=l24b lab=VDD}
T {2x minimum: precharge} 2360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -150 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=l25d lab=Y3}
C {lab_pin.sym} 2280 -150 0 0 {name=l25g lab=X3}
C {lab_pin.sym} 2320 -120 0 1 {name=l25s lab=NY3}
C {lab_pin.sym} 2320 -150 0 1 {name=l25b lab=VSS}
T {2x minimum: nmos stack of two} 2360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l26d lab=NY3}
C {lab_pin.sym} 2280 0 0 0 {name=l26g lab=Q2}
C {lab_pin.sym} 2320 30 0 1 {name=l26s lab=VSS}
C {lab_pin.sym} 2320 0 0 1 {name=l26b lab=VSS}
T {2x minimum: nmos stack of two} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l27s lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l27g lab=Y3}
C {lab_pin.sym} 2620 -270 0 1 {name=l27d lab=Q3}
C {lab_pin.sym} 2620 -300 0 1 {name=l27b lab=VDD}
T {2x minimum: drives stage 4} 2660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 1 {name=l28d lab=Q3}
C {lab_pin.sym} 2580 -150 0 0 {name=l28g lab=Q2}
C {lab_pin.sym} 2620 -120 0 1 {name=l28s lab=NQ3}
C {lab_pin.sym} 2620 -150 0 1 {name=l28b lab=VSS}
T {2x minimum: nmos stack of two} 2660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l29d lab=NQ3}
C {lab_pin.sym} 2580 0 0 0 {name=l29g lab=Y3}
C {lab_pin.sym} 2620 30 0 1 {name=l29s lab=VSS}
C {lab_pin.sym} 2620 0 0 1 {name=l29b lab=VSS}
T {2x minimum: nmos stack of two} 2660 -20 0 0 0.2 0.2 {}
C {capa.sym} 2800 150 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 120 0 0 {name=l30p lab=Q3}
C {lab_pin.sym} 2800 180 0 0 {name=l30m lab=VSS}
T {wire estimate: Q3 to stage 4} 2820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l31s lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l31g lab=Q4}
C {lab_pin.sym} 3020 -270 0 1 {name=l31d lab=PM4}
C {lab_pin.sym} 3020 -300 0 1 {name=l31b lab=VDD}
T {2x minimum: pmos stack of two} 3060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l32s lab=PM4}
C {lab_pin.sym} 2980 -150 0 0 {name=l32g lab=Q3}
C {lab_pin.sym} 3020 -120 0 1 {name=l32d lab=X4}
C {lab_pin.sym} 3020 -150 0 1 {name=l32b lab=VDD}
T {2x minimum: pmos stack of two} 3060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l33d lab=X4}
C {lab_pin.sym} 2980 0 0 0 {name=l33g lab=Q4}
C {lab_pin.sym} 3020 30 0 1 {name=l33s lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l33b lab=VSS}
T {minimum W} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l34s lab=VDD}
C {lab_pin.sym} 3280 -300 0 0 {name=l34g lab=Q3}
C {lab_pin.sym} 3320 -270 0 1 {name=l34d lab=Y4}
C {lab_pin.sym} 3320 -300 0 1 {name=l34b lab=VDD}
T {2x minimum: precharge} 3360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -150 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -180 0 1 {name=l35d lab=Y4}
C {lab_pin.sym} 3280 -150 0 0 {name=l35g lab=X4}
C {lab_pin.sym} 3320 -120 0 1 {name=l35s lab=NY4}
C {lab_pin.sym} 3320 -150 0 1 {name=l35b lab=VSS}
T {2x minimum: nmos stack of two} 3360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l36d lab=NY4}
C {lab_pin.sym} 3280 0 0 0 {name=l36g lab=Q3}
C {lab_pin.sym} 3320 30 0 1 {name=l36s lab=VSS}
C {lab_pin.sym} 3320 0 0 1 {name=l36b lab=VSS}
T {2x minimum: nmos stack of two} 3360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l37s lab=VDD}
C {lab_pin.sym} 3580 -300 0 0 {name=l37g lab=Y4}
C {lab_pin.sym} 3620 -270 0 1 {name=l37d lab=Q4}
C {lab_pin.sym} 3620 -300 0 1 {name=l37b lab=VDD}
T {2x minimum: drives the output inverter} 3660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 1 {name=l38d lab=Q4}
C {lab_pin.sym} 3580 -150 0 0 {name=l38g lab=Q3}
C {lab_pin.sym} 3620 -120 0 1 {name=l38s lab=NQ4}
C {lab_pin.sym} 3620 -150 0 1 {name=l38b lab=VSS}
T {2x minimum: nmos stack of two} 3660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l39d lab=NQ4}
C {lab_pin.sym} 3580 0 0 0 {name=l39g lab=Y4}
C {lab_pin.sym} 3620 30 0 1 {name=l39s lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l39b lab=VSS}
T {2x minimum: nmos stack of two} 3660 -20 0 0 0.2 0.2 {}
C {capa.sym} 3800 150 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3800 120 0 0 {name=l40p lab=Q4}
C {lab_pin.sym} 3800 180 0 0 {name=l40m lab=VSS}
T {wire estimate: Q4 to the output inverters} 3820 140 0 0 0.2 0.2 {}
T {output buffer: keeps the CK_DIV load off the last stage} 4000 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -300 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=l41s lab=VDD}
C {lab_pin.sym} 3980 -300 0 0 {name=l41g lab=Q4}
C {lab_pin.sym} 4020 -270 0 1 {name=l41d lab=Q4B}
C {lab_pin.sym} 4020 -300 0 1 {name=l41b lab=VDD}
T {small: light load on Q4} 4060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -150 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -180 0 1 {name=l42d lab=Q4B}
C {lab_pin.sym} 3980 -150 0 0 {name=l42g lab=Q4}
C {lab_pin.sym} 4020 -120 0 1 {name=l42s lab=VSS}
C {lab_pin.sym} 4020 -150 0 1 {name=l42b lab=VSS}
T {minimum W} 4060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -300 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -330 0 1 {name=l43s lab=VDD}
C {lab_pin.sym} 4280 -300 0 0 {name=l43g lab=Q4B}
C {lab_pin.sym} 4320 -270 0 1 {name=l43d lab=CK_DIV}
C {lab_pin.sym} 4320 -300 0 1 {name=l43b lab=VDD}
T {output driver: PFD and counter clock with wiring} 4360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -150 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -180 0 1 {name=l44d lab=CK_DIV}
C {lab_pin.sym} 4280 -150 0 0 {name=l44g lab=Q4B}
C {lab_pin.sym} 4320 -120 0 1 {name=l44s lab=VSS}
C {lab_pin.sym} 4320 -150 0 1 {name=l44b lab=VSS}
T {output driver: half the pmos W} 4360 -170 0 0 0.2 0.2 {}
