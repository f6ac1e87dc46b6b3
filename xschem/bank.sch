v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=OUTP}
C {iopin.sym} -100 -260 0 1 {name=p2 lab=OUTN}
C {ipin.sym} 3040 70 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} 180 340 0 0 {name=p4 lab=BAND0}
C {ipin.sym} 700 340 0 0 {name=p5 lab=BAND1}
C {ipin.sym} 1220 340 0 0 {name=p6 lab=BAND2}
C {ipin.sym} 1740 340 0 0 {name=p7 lab=BAND3}
C {ipin.sym} 2260 340 0 0 {name=p8 lab=BAND4}
C {iopin.sym} -100 180 0 1 {name=p9 lab=VDD}
C {iopin.sym} -100 520 0 1 {name=p10 lab=VSS}
N -100 -300 300 -300 {}
N 300 -300 820 -300 {}
N 820 -300 1340 -300 {}
N 1340 -300 1860 -300 {}
N 1860 -300 2380 -300 {}
N 2380 -300 2920 -300 {}
N 2920 -300 3280 -300 {}
N -100 -260 500 -260 {}
N 500 -260 1020 -260 {}
N 1020 -260 1540 -260 {}
N 1540 -260 2060 -260 {}
N 2060 -260 2580 -260 {}
N 2580 -260 3280 -260 {}
N -100 180 300 180 {}
N 300 180 480 180 {}
N 480 180 820 180 {}
N 820 180 1000 180 {}
N 1000 180 1340 180 {}
N 1340 180 1520 180 {}
N 1520 180 1860 180 {}
N 1860 180 2040 180 {}
N 2040 180 2380 180 {}
N 2380 180 2560 180 {}
N -100 520 300 520 {}
N 300 520 480 520 {}
N 480 520 820 520 {}
N 820 520 1000 520 {}
N 1000 520 1340 520 {}
N 1340 520 1520 520 {}
N 1520 520 1860 520 {}
N 1860 520 2040 520 {}
N 2040 520 2380 520 {}
N 2380 520 2560 520 {}
N 2560 520 3240 520 {}
N 3240 520 3420 520 {}
N 3420 520 3760 520 {}
N 300 -300 300 -210 {}
N 500 -260 500 -210 {}
N 300 -150 300 -60 {}
N 300 -60 370 -60 {}
N 300 -60 300 10 {}
N 500 -150 500 -60 {}
N 430 -60 500 -60 {}
N 500 -60 500 10 {}
N 400 -170 400 -60 {}
N 400 -20 400 0 {}
N 250 40 280 40 {}
N 520 40 550 40 {}
N 300 70 300 110 {}
N 300 110 440 110 {}
N 440 110 500 110 {}
N 500 70 500 110 {}
N 300 260 320 260 {}
N 320 230 320 260 {}
N 300 230 320 230 {}
N 300 420 320 420 {}
N 320 420 320 450 {}
N 300 450 320 450 {}
N 300 180 300 230 {}
N 300 450 300 520 {}
N 260 260 260 340 {}
N 260 340 260 420 {}
N 300 290 300 340 {}
N 300 340 300 390 {}
N 480 260 500 260 {}
N 500 230 500 260 {}
N 480 230 500 230 {}
N 480 420 500 420 {}
N 500 420 500 450 {}
N 480 450 500 450 {}
N 480 180 480 230 {}
N 480 450 480 520 {}
N 440 260 440 340 {}
N 440 340 440 420 {}
N 480 290 480 340 {}
N 480 340 480 390 {}
N 300 340 440 340 {}
N 440 110 440 260 {}
N 180 340 260 340 {}
N 480 340 540 340 {}
N 820 -300 820 -210 {}
N 1020 -260 1020 -210 {}
N 820 -150 820 -60 {}
N 820 -60 890 -60 {}
N 820 -60 820 10 {}
N 1020 -150 1020 -60 {}
N 950 -60 1020 -60 {}
N 1020 -60 1020 10 {}
N 920 -170 920 -60 {}
N 920 -20 920 0 {}
N 770 40 800 40 {}
N 1040 40 1070 40 {}
N 820 70 820 110 {}
N 820 110 960 110 {}
N 960 110 1020 110 {}
N 1020 70 1020 110 {}
N 820 260 840 260 {}
N 840 230 840 260 {}
N 820 230 840 230 {}
N 820 420 840 420 {}
N 840 420 840 450 {}
N 820 450 840 450 {}
N 820 180 820 230 {}
N 820 450 820 520 {}
N 780 260 780 340 {}
N 780 340 780 420 {}
N 820 290 820 340 {}
N 820 340 820 390 {}
N 1000 260 1020 260 {}
N 1020 230 1020 260 {}
N 1000 230 1020 230 {}
N 1000 420 1020 420 {}
N 1020 420 1020 450 {}
N 1000 450 1020 450 {}
N 1000 180 1000 230 {}
N 1000 450 1000 520 {}
N 960 260 960 340 {}
N 960 340 960 420 {}
N 1000 290 1000 340 {}
N 1000 340 1000 390 {}
N 820 340 960 340 {}
N 960 110 960 260 {}
N 700 340 780 340 {}
N 1000 340 1060 340 {}
N 1340 -300 1340 -210 {}
N 1540 -260 1540 -210 {}
N 1340 -150 1340 -60 {}
N 1340 -60 1410 -60 {}
N 1340 -60 1340 10 {}
N 1540 -150 1540 -60 {}
N 1470 -60 1540 -60 {}
N 1540 -60 1540 10 {}
N 1440 -170 1440 -60 {}
N 1440 -20 1440 0 {}
N 1290 40 1320 40 {}
N 1560 40 1590 40 {}
N 1340 70 1340 110 {}
N 1340 110 1480 110 {}
N 1480 110 1540 110 {}
N 1540 70 1540 110 {}
N 1340 260 1360 260 {}
N 1360 230 1360 260 {}
N 1340 230 1360 230 {}
N 1340 420 1360 420 {}
N 1360 420 1360 450 {}
N 1340 450 1360 450 {}
N 1340 180 1340 230 {}
N 1340 450 1340 520 {}
N 1300 260 1300 340 {}
N 1300 340 1300 420 {}
N 1340 290 1340 340 {}
N 1340 340 1340 390 {}
N 1520 260 1540 260 {}
N 1540 230 1540 260 {}
N 1520 230 1540 230 {}
N 1520 420 1540 420 {}
N 1540 420 1540 450 {}
N 1520 450 1540 450 {}
N 1520 180 1520 230 {}
N 1520 450 1520 520 {}
N 1480 260 1480 340 {}
N 1480 340 1480 420 {}
N 1520 290 1520 340 {}
N 1520 340 1520 390 {}
N 1340 340 1480 340 {}
N 1480 110 1480 260 {}
N 1220 340 1300 340 {}
N 1520 340 1580 340 {}
N 1860 -300 1860 -210 {}
N 2060 -260 2060 -210 {}
N 1860 -150 1860 -60 {}
N 1860 -60 1930 -60 {}
N 1860 -60 1860 10 {}
N 2060 -150 2060 -60 {}
N 1990 -60 2060 -60 {}
N 2060 -60 2060 10 {}
N 1960 -170 1960 -60 {}
N 1960 -20 1960 0 {}
N 1810 40 1840 40 {}
N 2080 40 2110 40 {}
N 1860 70 1860 110 {}
N 1860 110 2000 110 {}
N 2000 110 2060 110 {}
N 2060 70 2060 110 {}
N 1860 260 1880 260 {}
N 1880 230 1880 260 {}
N 1860 230 1880 230 {}
N 1860 420 1880 420 {}
N 1880 420 1880 450 {}
N 1860 450 1880 450 {}
N 1860 180 1860 230 {}
N 1860 450 1860 520 {}
N 1820 260 1820 340 {}
N 1820 340 1820 420 {}
N 1860 290 1860 340 {}
N 1860 340 1860 390 {}
N 2040 260 2060 260 {}
N 2060 230 2060 260 {}
N 2040 230 2060 230 {}
N 2040 420 2060 420 {}
N 2060 420 2060 450 {}
N 2040 450 2060 450 {}
N 2040 180 2040 230 {}
N 2040 450 2040 520 {}
N 2000 260 2000 340 {}
N 2000 340 2000 420 {}
N 2040 290 2040 340 {}
N 2040 340 2040 390 {}
N 1860 340 2000 340 {}
N 2000 110 2000 260 {}
N 1740 340 1820 340 {}
N 2040 340 2100 340 {}
N 2380 -300 2380 -210 {}
N 2580 -260 2580 -210 {}
N 2380 -150 2380 -60 {}
N 2380 -60 2450 -60 {}
N 2380 -60 2380 10 {}
N 2580 -150 2580 -60 {}
N 2510 -60 2580 -60 {}
N 2580 -60 2580 10 {}
N 2480 -170 2480 -60 {}
N 2480 -20 2480 0 {}
N 2330 40 2360 40 {}
N 2600 40 2630 40 {}
N 2380 70 2380 110 {}
N 2380 110 2520 110 {}
N 2520 110 2580 110 {}
N 2580 70 2580 110 {}
N 2380 260 2400 260 {}
N 2400 230 2400 260 {}
N 2380 230 2400 230 {}
N 2380 420 2400 420 {}
N 2400 420 2400 450 {}
N 2380 450 2400 450 {}
N 2380 180 2380 230 {}
N 2380 450 2380 520 {}
N 2340 260 2340 340 {}
N 2340 340 2340 420 {}
N 2380 290 2380 340 {}
N 2380 340 2380 390 {}
N 2560 260 2580 260 {}
N 2580 230 2580 260 {}
N 2560 230 2580 230 {}
N 2560 420 2580 420 {}
N 2580 420 2580 450 {}
N 2560 450 2580 450 {}
N 2560 180 2560 230 {}
N 2560 450 2560 520 {}
N 2520 260 2520 340 {}
N 2520 340 2520 420 {}
N 2560 290 2560 340 {}
N 2560 340 2560 390 {}
N 2380 340 2520 340 {}
N 2520 110 2520 260 {}
N 2260 340 2340 340 {}
N 2560 340 2620 340 {}
N 2920 -300 2920 -210 {}
N 3280 -260 3280 -210 {}
N 2920 -150 2920 -40 {}
N 2920 -40 2920 90 {}
N 3280 -150 3280 -40 {}
N 3280 -40 3280 90 {}
N 2920 -40 2960 -40 {}
N 3240 -40 3280 -40 {}
N 3000 -70 3000 -10 {}
N 3200 -70 3200 -10 {}
N 3000 -10 3000 30 {}
N 3000 30 3100 30 {}
N 3100 30 3200 30 {}
N 3200 -10 3200 30 {}
N 3100 30 3100 70 {}
N 3040 70 3100 70 {}
N 2870 120 2900 120 {}
N 3300 120 3330 120 {}
N 2920 150 2920 260 {}
N 2920 260 3240 260 {}
N 3240 260 3280 260 {}
N 3280 260 3420 260 {}
N 3420 260 3500 260 {}
N 3500 260 3560 260 {}
N 3280 150 3280 260 {}
N 3560 200 3580 200 {}
N 3580 170 3580 200 {}
N 3560 170 3580 170 {}
N 3560 230 3560 260 {}
N 3500 200 3520 200 {}
N 3500 200 3500 260 {}
N 3560 130 3560 170 {}
N 3560 130 3760 130 {}
N 3760 90 3760 130 {}
N 3760 130 3760 170 {}
N 3760 -10 3760 30 {}
N 3760 230 3760 520 {}
N 3420 260 3420 300 {}
N 3240 260 3240 300 {}
N 3420 360 3420 520 {}
N 3240 360 3240 520 {}
N 3780 60 3810 60 {}
N 3780 200 3810 200 {}
N 3440 330 3470 330 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 2 0 {name=C1 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -180 2 1 {name=C2 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 3 0 {name=M1 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 40 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 40 0 1 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 280 260 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 420 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -180 2 0 {name=C3 model=cap_mim_m3_1 W=5.3 L=5.3 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -180 2 1 {name=C4 model=cap_mim_m3_1 W=5.3 L=5.3 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 3 0 {name=M6 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 820 40 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 40 0 1 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 260 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 420 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -180 2 0 {name=C5 model=cap_mim_m3_1 W=5.3 L=5.3 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -180 2 1 {name=C6 model=cap_mim_m3_1 W=5.3 L=5.3 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -40 3 0 {name=M11 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1340 40 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 40 0 1 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 260 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 420 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -180 2 0 {name=C7 model=cap_mim_m3_1 W=5.3 L=5.3 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -180 2 1 {name=C8 model=cap_mim_m3_1 W=5.3 L=5.3 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -40 3 0 {name=M16 L=0.15 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1860 40 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 40 0 1 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1840 260 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 420 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 260 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 420 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 -180 2 0 {name=C9 model=cap_mim_m3_1 W=5.3 L=5.3 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -180 2 1 {name=C10 model=cap_mim_m3_1 W=5.3 L=5.3 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -40 3 0 {name=M21 L=0.15 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2380 40 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2580 40 0 1 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2360 260 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 420 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 260 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 420 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -180 2 0 {name=C11 model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 -180 2 1 {name=C12 model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -40 0 0 {name=M26 L=0.15 W=450 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -40 0 1 {name=M27 L=0.15 W=450 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2920 120 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 120 0 1 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3760 60 0 1 {name=R13 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3760 200 0 1 {name=R14 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 3540 200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3420 330 0 1 {name=R15 W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 330 0 0 {name=C17 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_wire.sym} 300 -100 1 0 {name=l1 lab=XP0}
C {lab_wire.sym} 500 -100 1 0 {name=l2 lab=XN0}
C {lab_pin.sym} 400 -170 1 0 {name=l3 lab=VSS}
C {lab_pin.sym} 400 0 0 1 {name=l4 lab=BON0}
C {lab_pin.sym} 250 40 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 550 40 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 340 340 0 0 {name=l7 lab=BOFF0}
C {lab_pin.sym} 540 340 0 1 {name=l8 lab=BON0}
C {lab_wire.sym} 820 -100 1 0 {name=l9 lab=XP1}
C {lab_wire.sym} 1020 -100 1 0 {name=l10 lab=XN1}
C {lab_pin.sym} 920 -170 1 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=BON1}
C {lab_pin.sym} 770 40 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1070 40 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} 860 340 0 0 {name=l15 lab=BOFF1}
C {lab_pin.sym} 1060 340 0 1 {name=l16 lab=BON1}
C {lab_wire.sym} 1340 -100 1 0 {name=l17 lab=XP2}
C {lab_wire.sym} 1540 -100 1 0 {name=l18 lab=XN2}
C {lab_pin.sym} 1440 -170 1 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=l20 lab=BON2}
C {lab_pin.sym} 1290 40 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1590 40 0 1 {name=l22 lab=VSS}
C {lab_wire.sym} 1380 340 0 0 {name=l23 lab=BOFF2}
C {lab_pin.sym} 1580 340 0 1 {name=l24 lab=BON2}
C {lab_wire.sym} 1860 -100 1 0 {name=l25 lab=XP3}
C {lab_wire.sym} 2060 -100 1 0 {name=l26 lab=XN3}
C {lab_pin.sym} 1960 -170 1 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1960 0 0 1 {name=l28 lab=BON3}
C {lab_pin.sym} 1810 40 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2110 40 0 1 {name=l30 lab=VSS}
C {lab_wire.sym} 1900 340 0 0 {name=l31 lab=BOFF3}
C {lab_pin.sym} 2100 340 0 1 {name=l32 lab=BON3}
C {lab_wire.sym} 2380 -100 1 0 {name=l33 lab=XP4}
C {lab_wire.sym} 2580 -100 1 0 {name=l34 lab=XN4}
C {lab_pin.sym} 2480 -170 1 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2480 0 0 1 {name=l36 lab=BON4}
C {lab_pin.sym} 2330 40 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2630 40 0 1 {name=l38 lab=VSS}
C {lab_wire.sym} 2420 340 0 0 {name=l39 lab=BOFF4}
C {lab_pin.sym} 2620 340 0 1 {name=l40 lab=BON4}
C {lab_wire.sym} 2920 -100 1 0 {name=l41 lab=GP}
C {lab_wire.sym} 3280 -100 1 0 {name=l42 lab=GN}
C {lab_pin.sym} 2870 120 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 3330 120 0 1 {name=l44 lab=VSS}
C {lab_wire.sym} 3400 260 0 0 {name=l45 lab=VB}
C {lab_wire.sym} 3640 130 0 0 {name=l46 lab=VA}
C {lab_pin.sym} 3760 -10 1 0 {name=l47 lab=VDD}
C {lab_pin.sym} 3810 60 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 3810 200 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 3470 330 0 1 {name=l50 lab=VSS}
T {bank units: bottom plate (c1) on the tank, top plate on the switch node to keep the off-state capacitance low} 300 -480 0 0 0.25 0.25 {}
T {unit 60 fF: LSB 28 fF differential after the off state} 300 -400 0 0 0.2 0.2 {}
T {switch 16 um a unit: about 50 ohm, Q near 50 at 2.1 GHz} -20 -30 0 0 0.2 0.2 {}
T {50 k: off-state loss under 1% of the tank} -50 70 0 0 0.2 0.2 {}
T {BOFF: switch nodes to VDD when off, to VSS when on} 240 550 0 0 0.2 0.2 {}
T {switch gate driver, static} 490 460 0 0 0.2 0.2 {}
T {bit 1: 2 units} 820 -380 0 0 0.2 0.2 {}
T {switch, 2 units} 730 -30 0 0 0.2 0.2 {}
T {bit 2: 4 units} 1340 -380 0 0 0.2 0.2 {}
T {switch, 4 units} 1250 -30 0 0 0.2 0.2 {}
T {bit 3: 8 units} 1860 -380 0 0 0.2 0.2 {}
T {switch, 8 units} 1770 -30 0 0 0.2 0.2 {}
T {bit 4: 16 units} 2380 -380 0 0 0.2 0.2 {}
T {switch, 16 units} 2285 -30 0 0 0.2 0.2 {}
T {varactor coupling, 3.2 pF: four times the varactor, keeps most of its range} 2920 -380 0 0 0.2 0.2 {}
T {varactor: W for 1.4 band steps either side of 0.9 V at the worst corner; more range would widen the swing over the control range} 3330 -90 0 0 0.2 0.2 {}
T {gate bias 40 k from VB: loss under 0.5% of the tank} 3370 90 0 0 0.2 0.2 {}
T {divider top, 22 k: VA about 0.48 VDD, which centres the C-V slope on 0.9 V} 3860 40 0 0 0.2 0.2 {}
T {divider bottom} 3860 180 0 0 0.2 0.2 {}
T {varactor replica, L as the varactor: VB = VA - Vsg sits at the varactor's threshold, so the C-V slope stays near 0.9 V at fast and hot corners} 3860 225 0 0 0.2 0.2 {}
T {replica sink, 100 k: about 1 uA; VB rests on VSS where the threshold exceeds VA} 3420 550 0 0 0.2 0.2 {}
T {VB decoupling, 0.8 pF: the 2f ripple from the gate resistors stays off VB} 3240 580 0 0 0.2 0.2 {}
T {varactor pair and its gate bias} 2920 -480 0 0 0.25 0.25 {}
