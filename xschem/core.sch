v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 2300 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} 2300 -160 0 0 {name=p2 lab=OUTN}
C {ipin.sym} 60 160 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 360 250 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} 80 880 0 0 {name=p5 lab=EN}
C {ipin.sym} 80 1540 0 0 {name=p6 lab=AMP0}
C {ipin.sym} 720 1540 0 0 {name=p7 lab=AMP1}
C {ipin.sym} 1360 1540 0 0 {name=p8 lab=AMP2}
C {ipin.sym} 2000 1540 0 0 {name=p9 lab=AMP3}
C {ipin.sym} 780 880 0 0 {name=p14 lab=BAND2}
C {ipin.sym} 1140 880 0 0 {name=p10 lab=BAND3}
C {ipin.sym} 1500 880 0 0 {name=p11 lab=BAND4}
C {iopin.sym} 0 -640 0 1 {name=p12 lab=VDD}
C {iopin.sym} 0 500 0 1 {name=p13 lab=VSS}
N 0 -640 500 -640 {}
N 500 -640 780 -640 {}
N 780 -640 1020 -640 {}
N 1020 -640 1260 -640 {}
N 1260 -640 1500 -640 {}
N 0 500 220 500 {}
N 220 500 500 500 {}
N 500 500 780 500 {}
N 780 500 1120 500 {}
N 1120 500 1360 500 {}
N 1360 500 1600 500 {}
N 1600 500 1840 500 {}
N 200 400 220 400 {}
N 200 400 200 430 {}
N 200 430 220 430 {}
N 500 400 520 400 {}
N 520 400 520 430 {}
N 500 430 520 430 {}
N 220 430 220 500 {}
N 500 430 500 500 {}
N 260 400 360 400 {}
N 360 400 460 400 {}
N 220 270 220 300 {}
N 220 300 220 370 {}
N 220 300 360 300 {}
N 360 300 360 400 {}
N 360 250 360 300 {}
N 220 160 220 210 {}
N 60 160 220 160 {}
N 160 240 200 240 {}
N 480 -540 500 -540 {}
N 480 -570 480 -540 {}
N 480 -570 500 -570 {}
N 500 -640 500 -570 {}
N 780 -540 800 -540 {}
N 800 -570 800 -540 {}
N 780 -570 800 -570 {}
N 780 -640 780 -570 {}
N 1020 -540 1040 -540 {}
N 1040 -570 1040 -540 {}
N 1020 -570 1040 -570 {}
N 1020 -640 1020 -570 {}
N 1260 -540 1280 -540 {}
N 1280 -570 1280 -540 {}
N 1260 -570 1280 -570 {}
N 1260 -640 1260 -570 {}
N 1500 -540 1520 -540 {}
N 1520 -570 1520 -540 {}
N 1500 -570 1520 -570 {}
N 1500 -640 1500 -570 {}
N 500 -510 500 -480 {}
N 500 -480 500 370 {}
N 500 -480 600 -480 {}
N 600 -540 600 -480 {}
N 540 -540 600 -540 {}
N 600 -540 720 -540 {}
N 720 -540 740 -540 {}
N 720 -600 720 -540 {}
N 720 -600 960 -600 {}
N 960 -600 1200 -600 {}
N 1200 -600 1440 -600 {}
N 960 -540 980 -540 {}
N 960 -600 960 -540 {}
N 1200 -540 1220 -540 {}
N 1200 -600 1200 -540 {}
N 1440 -540 1460 -540 {}
N 1440 -600 1440 -540 {}
N 1020 -510 1020 -430 {}
N 1020 -370 1020 -300 {}
N 1020 -400 1080 -400 {}
N 1260 -510 1260 -430 {}
N 1260 -370 1260 -300 {}
N 1260 -400 1320 -400 {}
N 1500 -510 1500 -430 {}
N 1500 -370 1500 -300 {}
N 1500 -400 1560 -400 {}
N 780 -510 780 -300 {}
N 780 -300 1020 -300 {}
N 1020 -300 1260 -300 {}
N 1260 -300 1500 -300 {}
N 780 400 800 400 {}
N 800 400 800 430 {}
N 780 430 800 430 {}
N 780 430 780 500 {}
N 780 -300 780 340 {}
N 780 340 780 370 {}
N 720 400 740 400 {}
N 720 340 720 400 {}
N 720 340 780 340 {}
N 780 340 1060 340 {}
N 1060 340 1300 340 {}
N 1300 340 1540 340 {}
N 1540 340 1780 340 {}
N 1120 400 1140 400 {}
N 1140 400 1140 430 {}
N 1120 430 1140 430 {}
N 1120 430 1120 500 {}
N 1060 400 1080 400 {}
N 1060 340 1060 400 {}
N 1360 400 1380 400 {}
N 1380 400 1380 430 {}
N 1360 430 1380 430 {}
N 1360 430 1360 500 {}
N 1300 400 1320 400 {}
N 1300 340 1300 400 {}
N 1600 400 1620 400 {}
N 1620 400 1620 430 {}
N 1600 430 1620 430 {}
N 1600 430 1600 500 {}
N 1540 400 1560 400 {}
N 1540 340 1540 400 {}
N 1840 400 1860 400 {}
N 1860 400 1860 430 {}
N 1840 430 1860 430 {}
N 1840 430 1840 500 {}
N 1780 400 1800 400 {}
N 1780 340 1780 400 {}
N 1120 250 1120 370 {}
N 1120 120 1120 190 {}
N 1120 220 1180 220 {}
N 1360 250 1360 370 {}
N 1360 120 1360 190 {}
N 1360 220 1420 220 {}
N 1600 250 1600 370 {}
N 1600 120 1600 190 {}
N 1600 220 1660 220 {}
N 1840 250 1840 370 {}
N 1840 120 1840 190 {}
N 1840 220 1900 220 {}
N 1120 120 1360 120 {}
N 1360 120 1600 120 {}
N 1600 120 1840 120 {}
N 1400 -60 1460 -60 {}
N 1740 -60 1800 -60 {}
N 1460 -30 1460 10 {}
N 1460 10 1600 10 {}
N 1600 10 1740 10 {}
N 1740 -30 1740 10 {}
N 1600 10 1600 120 {}
N 1460 -200 1460 -110 {}
N 1460 -110 1460 -90 {}
N 1460 -200 2300 -200 {}
N 1740 -160 1740 -120 {}
N 1740 -120 1740 -90 {}
N 1740 -160 2300 -160 {}
N 1500 -60 1540 -60 {}
N 1540 -120 1540 -60 {}
N 1540 -120 1740 -120 {}
N 1660 -60 1700 -60 {}
N 1660 -110 1660 -60 {}
N 1460 -110 1660 -110 {}
N 0 720 220 720 {}
N 220 720 380 720 {}
N 380 720 920 720 {}
N 920 720 1280 720 {}
N 1280 720 1640 720 {}
N 1640 720 2300 720 {}
N 0 1060 220 1060 {}
N 220 1060 380 1060 {}
N 380 1060 920 1060 {}
N 920 1060 1280 1060 {}
N 1280 1060 1640 1060 {}
N 1640 1060 2300 1060 {}
N 220 800 240 800 {}
N 240 770 240 800 {}
N 220 770 240 770 {}
N 220 960 240 960 {}
N 240 960 240 990 {}
N 220 990 240 990 {}
N 220 720 220 770 {}
N 220 990 220 1060 {}
N 180 800 180 880 {}
N 180 880 180 960 {}
N 220 830 220 880 {}
N 220 880 220 930 {}
N 80 880 180 880 {}
N 220 880 340 880 {}
N 380 800 400 800 {}
N 400 770 400 800 {}
N 380 770 400 770 {}
N 380 960 400 960 {}
N 400 960 400 990 {}
N 380 990 400 990 {}
N 380 720 380 770 {}
N 380 990 380 1060 {}
N 340 800 340 880 {}
N 340 880 340 960 {}
N 380 830 380 880 {}
N 380 880 380 930 {}
N 380 880 440 880 {}
N 920 800 940 800 {}
N 940 770 940 800 {}
N 920 770 940 770 {}
N 920 960 940 960 {}
N 940 960 940 990 {}
N 920 990 940 990 {}
N 920 720 920 770 {}
N 920 990 920 1060 {}
N 880 800 880 880 {}
N 880 880 880 960 {}
N 920 830 920 880 {}
N 920 880 920 930 {}
N 780 880 880 880 {}
N 920 880 980 880 {}
N 1280 800 1300 800 {}
N 1300 770 1300 800 {}
N 1280 770 1300 770 {}
N 1280 960 1300 960 {}
N 1300 960 1300 990 {}
N 1280 990 1300 990 {}
N 1280 720 1280 770 {}
N 1280 990 1280 1060 {}
N 1240 800 1240 880 {}
N 1240 880 1240 960 {}
N 1280 830 1280 880 {}
N 1280 880 1280 930 {}
N 1140 880 1240 880 {}
N 1280 880 1340 880 {}
N 1640 800 1660 800 {}
N 1660 770 1660 800 {}
N 1640 770 1660 770 {}
N 1640 960 1660 960 {}
N 1660 960 1660 990 {}
N 1640 990 1660 990 {}
N 1640 720 1640 770 {}
N 1640 990 1640 1060 {}
N 1600 800 1600 880 {}
N 1600 880 1600 960 {}
N 1640 830 1640 880 {}
N 1640 880 1640 930 {}
N 1500 880 1600 880 {}
N 1640 880 1700 880 {}
N 0 1180 220 1180 {}
N 220 1180 400 1180 {}
N 400 1180 600 1180 {}
N 600 1180 860 1180 {}
N 860 1180 1040 1180 {}
N 1040 1180 1240 1180 {}
N 1240 1180 1500 1180 {}
N 1500 1180 1680 1180 {}
N 1680 1180 1880 1180 {}
N 1880 1180 2140 1180 {}
N 2140 1180 2320 1180 {}
N 0 1640 220 1640 {}
N 220 1640 600 1640 {}
N 600 1640 860 1640 {}
N 860 1640 1240 1640 {}
N 1240 1640 1500 1640 {}
N 1500 1640 1880 1640 {}
N 1880 1640 2140 1640 {}
N 220 1260 240 1260 {}
N 240 1230 240 1260 {}
N 220 1230 240 1230 {}
N 220 1180 220 1230 {}
N 400 1260 420 1260 {}
N 420 1230 420 1260 {}
N 400 1230 420 1230 {}
N 400 1180 400 1230 {}
N 220 1540 240 1540 {}
N 240 1540 240 1570 {}
N 220 1570 240 1570 {}
N 220 1420 280 1420 {}
N 220 1570 220 1640 {}
N 180 1260 180 1340 {}
N 180 1340 180 1420 {}
N 140 1340 180 1340 {}
N 220 1450 220 1510 {}
N 80 1540 180 1540 {}
N 220 1290 220 1340 {}
N 220 1340 220 1390 {}
N 400 1290 400 1340 {}
N 600 1260 620 1260 {}
N 620 1230 620 1260 {}
N 600 1230 620 1230 {}
N 600 1420 620 1420 {}
N 620 1420 620 1450 {}
N 600 1450 620 1450 {}
N 600 1180 600 1230 {}
N 600 1450 600 1640 {}
N 560 1260 560 1340 {}
N 560 1340 560 1420 {}
N 600 1290 600 1340 {}
N 600 1340 600 1390 {}
N 220 1340 400 1340 {}
N 400 1340 560 1340 {}
N 600 1340 660 1340 {}
N 860 1260 880 1260 {}
N 880 1230 880 1260 {}
N 860 1230 880 1230 {}
N 860 1180 860 1230 {}
N 1040 1260 1060 1260 {}
N 1060 1230 1060 1260 {}
N 1040 1230 1060 1230 {}
N 1040 1180 1040 1230 {}
N 860 1540 880 1540 {}
N 880 1540 880 1570 {}
N 860 1570 880 1570 {}
N 860 1420 920 1420 {}
N 860 1570 860 1640 {}
N 820 1260 820 1340 {}
N 820 1340 820 1420 {}
N 780 1340 820 1340 {}
N 860 1450 860 1510 {}
N 720 1540 820 1540 {}
N 860 1290 860 1340 {}
N 860 1340 860 1390 {}
N 1040 1290 1040 1340 {}
N 1240 1260 1260 1260 {}
N 1260 1230 1260 1260 {}
N 1240 1230 1260 1230 {}
N 1240 1420 1260 1420 {}
N 1260 1420 1260 1450 {}
N 1240 1450 1260 1450 {}
N 1240 1180 1240 1230 {}
N 1240 1450 1240 1640 {}
N 1200 1260 1200 1340 {}
N 1200 1340 1200 1420 {}
N 1240 1290 1240 1340 {}
N 1240 1340 1240 1390 {}
N 860 1340 1040 1340 {}
N 1040 1340 1200 1340 {}
N 1240 1340 1300 1340 {}
N 1500 1260 1520 1260 {}
N 1520 1230 1520 1260 {}
N 1500 1230 1520 1230 {}
N 1500 1180 1500 1230 {}
N 1680 1260 1700 1260 {}
N 1700 1230 1700 1260 {}
N 1680 1230 1700 1230 {}
N 1680 1180 1680 1230 {}
N 1500 1540 1520 1540 {}
N 1520 1540 1520 1570 {}
N 1500 1570 1520 1570 {}
N 1500 1420 1560 1420 {}
N 1500 1570 1500 1640 {}
N 1460 1260 1460 1340 {}
N 1460 1340 1460 1420 {}
N 1420 1340 1460 1340 {}
N 1500 1450 1500 1510 {}
N 1360 1540 1460 1540 {}
N 1500 1290 1500 1340 {}
N 1500 1340 1500 1390 {}
N 1680 1290 1680 1340 {}
N 1880 1260 1900 1260 {}
N 1900 1230 1900 1260 {}
N 1880 1230 1900 1230 {}
N 1880 1420 1900 1420 {}
N 1900 1420 1900 1450 {}
N 1880 1450 1900 1450 {}
N 1880 1180 1880 1230 {}
N 1880 1450 1880 1640 {}
N 1840 1260 1840 1340 {}
N 1840 1340 1840 1420 {}
N 1880 1290 1880 1340 {}
N 1880 1340 1880 1390 {}
N 1500 1340 1680 1340 {}
N 1680 1340 1840 1340 {}
N 1880 1340 1940 1340 {}
N 2140 1260 2160 1260 {}
N 2160 1230 2160 1260 {}
N 2140 1230 2160 1230 {}
N 2140 1180 2140 1230 {}
N 2320 1260 2340 1260 {}
N 2340 1230 2340 1260 {}
N 2320 1230 2340 1230 {}
N 2320 1180 2320 1230 {}
N 2140 1540 2160 1540 {}
N 2160 1540 2160 1570 {}
N 2140 1570 2160 1570 {}
N 2140 1420 2200 1420 {}
N 2140 1570 2140 1640 {}
N 2100 1260 2100 1340 {}
N 2100 1340 2100 1420 {}
N 2060 1340 2100 1340 {}
N 2140 1450 2140 1510 {}
N 2000 1540 2100 1540 {}
N 2140 1290 2140 1340 {}
N 2140 1340 2140 1390 {}
N 2320 1290 2320 1340 {}
N 2140 1340 2320 1340 {}
C {sky130_fd_pr/res_high_po.sym} 220 240 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 1 {name=M1 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M2 L=1 W=4 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -540 0 1 {name=M3 L=1 W=1.6 nf=1 mult=5 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -540 0 0 {name=M4 L=1 W=1.6 nf=1 mult=7 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M10 L=0.5 W=8 nf=1 mult=15 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 400 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 400 0 0 {name=M12 L=0.5 W=8 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M13 L=0.5 W=8 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=M15 L=0.15 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 220 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 220 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -60 0 1 {name=M20 L=0.15 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -60 0 0 {name=M21 L=0.15 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 800 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 960 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1260 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 1260 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 1260 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1420 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 1260 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1260 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1260 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1420 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1260 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1260 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1420 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1540 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1260 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1420 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1260 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1260 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1420 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1540 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -540 0 0 {name=M60 L=1 W=1.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -540 0 0 {name=M61 L=1 W=1.6 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -540 0 0 {name=M62 L=1 W=1.6 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M66 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 240 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 500 -100 1 0 {name=l2 lab=PB}
C {lab_wire.sym} 1020 -438 1 0 {name=l3 lab=SG2}
C {lab_pin.sym} 980 -400 0 0 {name=l4 lab=B2N}
C {lab_pin.sym} 1080 -400 0 1 {name=l5 lab=VDD}
C {lab_wire.sym} 1260 -438 1 0 {name=l6 lab=SG3}
C {lab_pin.sym} 1220 -400 0 0 {name=l7 lab=B3N}
C {lab_pin.sym} 1320 -400 0 1 {name=l8 lab=VDD}
C {lab_wire.sym} 1500 -438 1 0 {name=l9 lab=SG4}
C {lab_pin.sym} 1460 -400 0 0 {name=l10 lab=B4N}
C {lab_pin.sym} 1560 -400 0 1 {name=l11 lab=VDD}
C {lab_wire.sym} 900 -300 0 0 {name=l12 lab=NT}
C {lab_wire.sym} 1120 300 1 0 {name=l13 lab=TF}
C {lab_pin.sym} 1080 220 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1180 220 0 1 {name=l15 lab=VSS}
C {lab_wire.sym} 1360 300 1 0 {name=l16 lab=TD0}
C {lab_pin.sym} 1320 220 0 0 {name=l17 lab=AE0}
C {lab_pin.sym} 1420 220 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 1600 300 1 0 {name=l19 lab=TD1}
C {lab_pin.sym} 1560 220 0 0 {name=l20 lab=AE1}
C {lab_pin.sym} 1660 220 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 1840 300 1 0 {name=l22 lab=TD2}
C {lab_pin.sym} 1800 220 0 0 {name=l23 lab=AE2}
C {lab_pin.sym} 1900 220 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 2140 220 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1400 -60 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1800 -60 0 1 {name=l27 lab=VSS}
C {lab_wire.sym} 1600 60 1 0 {name=l28 lab=TAIL}
C {lab_pin.sym} 0 720 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 0 1060 0 0 {name=l30 lab=VSS}
C {lab_wire.sym} 300 880 0 0 {name=l31 lab=ENN}
C {lab_pin.sym} 440 880 0 1 {name=l32 lab=ENB}
C {lab_pin.sym} 980 880 0 1 {name=l33 lab=B2N}
C {lab_pin.sym} 1340 880 0 1 {name=l34 lab=B3N}
C {lab_pin.sym} 1700 880 0 1 {name=l35 lab=B4N}
C {lab_pin.sym} 0 1180 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 0 1640 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 280 1420 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 140 1340 0 0 {name=l39 lab=ENB}
C {lab_wire.sym} 220 1480 1 0 {name=l40 lab=NS0}
C {lab_pin.sym} 360 1260 0 0 {name=l41 lab=AMP0}
C {lab_wire.sym} 460 1340 0 0 {name=l42 lab=A0N}
C {lab_pin.sym} 660 1340 0 1 {name=l43 lab=AE0}
C {lab_pin.sym} 920 1420 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 780 1340 0 0 {name=l45 lab=ENB}
C {lab_wire.sym} 860 1480 1 0 {name=l46 lab=NS1}
C {lab_pin.sym} 1000 1260 0 0 {name=l47 lab=AMP1}
C {lab_wire.sym} 1100 1340 0 0 {name=l48 lab=A1N}
C {lab_pin.sym} 1300 1340 0 1 {name=l49 lab=AE1}
C {lab_pin.sym} 1560 1420 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1420 1340 0 0 {name=l51 lab=ENB}
C {lab_wire.sym} 1500 1480 1 0 {name=l52 lab=NS2}
C {lab_pin.sym} 1640 1260 0 0 {name=l53 lab=AMP2}
C {lab_wire.sym} 1740 1340 0 0 {name=l54 lab=A2N}
C {lab_pin.sym} 1940 1340 0 1 {name=l55 lab=AE2}
C {lab_pin.sym} 2200 1420 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2060 1340 0 0 {name=l57 lab=ENB}
C {lab_wire.sym} 2140 1480 1 0 {name=l58 lab=NS3}
C {lab_pin.sym} 2280 1260 0 0 {name=l59 lab=AMP3}
C {lab_wire.sym} 2380 1340 0 0 {name=l60 lab=A3N}
T {tail reference: 8 uA segments from the 40 uA turn-around} 720 -760 0 0 0.3 0.3 {}
T {bias: IBIAS into the reference diode} 60 60 0 0 0.3 0.3 {}
T {pin isolation, about 2.7 k} 240 180 0 0 0.2 0.2 {}
T {reference diode, 20 uA: keep W=4 L=1, detector and buffer mirror NBIAS with L=1} 100 530 0 0 0.2 0.2 {}
T {2x reference, 40 uA} 420 560 0 0 0.2 0.2 {}
T {turn-around diode, 40 uA: five segments as the reference's, so that narrow-width effects cancel} 0 -440 0 0 0.2 0.2 {}
T {reference segments of 8 uA: 7 fixed, 56 uA into the tail diode, more with BAND[4:2] and at bands 0-7 and 24-31} 720 -690 0 0 0.2 0.2 {}
T {BAND2 reference segment, 8 uA} 1030 -490 0 0 0.2 0.2 {}
T {BAND3 reference segment, 16 uA} 1270 -490 0 0 0.2 0.2 {}
T {BAND4 reference segment, 32 uA: the tail follows the coil's loss, which goes as 1/f^2 across the bands} 1600 -550 0 0 0.2 0.2 {}
T {segment switch, on when BAND2 is high} 1030 -362 0 0 0.2 0.2 {}
T {segment switch} 1270 -362 0 0 0.2 0.2 {}
T {segment switch} 1510 -362 0 0 0.2 0.2 {}
T {tail diode with M5b: by W a unit carries 0.62 of NT, and all of it with AMP3 set} 560 530 0 0 0.2 0.2 {}
T {fixed tail, 15 units: steps of at most 6.7% from code 0, and 2.3 times the current at code 15} 1040 560 0 0 0.2 0.2 {}
T {DAC LSB: one unit, 6.7% of the current at code 0} 1300 530 0 0 0.2 0.2 {}
T {DAC bit 1: 2 units} 1540 530 0 0 0.2 0.2 {}
T {DAC bit 2: 4 units} 1780 530 0 0 0.2 0.2 {}
T {enable switch, 2 um a unit: under 40 mV drop} 860 258 0 0 0.2 0.2 {}
T {bit switch, 2 um a unit} 1370 258 0 0 0.2 0.2 {}
T {bit switch, 2 um a unit} 1610 258 0 0 0.2 0.2 {}
T {bit switch, 2 um a unit} 1850 258 0 0 0.2 0.2 {}
T {pair: wide for gm/Id above 20 (loop gain 2 at band 31, ss_cold), L min} 1060 20 0 0 0.2 0.2 {}
T {pair, as M20} 1740 20 0 0 0.2 0.2 {}
T {enable and band inverters} 0 640 0 0 0.3 0.3 {}
T {EN input inverter, minimum} 230 1000 0 0 0.2 0.2 {}
T {ENB drives M15 and four NAND inputs: 2x} 390 1000 0 0 0.2 0.2 {}
T {band inverter, minimum} 930 1000 0 0 0.2 0.2 {}
T {band inverter, minimum} 1290 1000 0 0 0.2 0.2 {}
T {band inverter, minimum} 1650 1000 0 0 0.2 0.2 {}
T {amplitude bits: NAND with ENB, then the switch driver} 0 1120 0 0 0.3 0.3 {}
T {NAND of ENB and AMP0, series nfets 2x} 230 1580 0 0 0.2 0.2 {}
T {switch driver, minimum} 610 1460 0 0 0.2 0.2 {}
T {NAND of ENB and AMP1} 870 1580 0 0 0.2 0.2 {}
T {switch driver, minimum} 1250 1460 0 0 0.2 0.2 {}
T {NAND of ENB and AMP2} 1510 1580 0 0 0.2 0.2 {}
T {switch driver, minimum} 1890 1460 0 0 0.2 0.2 {}
T {NAND of ENB and AMP3: A3N holds M5b's switch on} 2150 1580 0 0 0.2 0.2 {}
T {BAND[4:3] = 11 reference segment, 32 uA: start-up gain at bands 24-31, taken from no other band} 1900 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -540 0 0 {name=M69 L=1 W=1.6 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1920 -510 0 1 {name=l62 lab=SG5}
C {lab_pin.sym} 1880 -540 0 0 {name=l63 lab=PB}
C {lab_pin.sym} 1920 -540 0 1 {name=l64 lab=VDD}
T {segment switch, on when BAND3 and BAND4 are high} 1930 -362 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M68 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l65 lab=SG5}
C {lab_pin.sym} 1920 -370 0 1 {name=l66 lab=NT}
C {lab_pin.sym} 1880 -400 0 0 {name=l67 lab=B34N}
C {lab_pin.sym} 1920 -400 0 1 {name=l68 lab=VDD}
T {NAND of BAND3 and BAND4, minimum} 2600 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 760 0 0 {name=M70 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2620 790 0 1 {name=l70 lab=B34N}
C {lab_pin.sym} 2580 760 0 0 {name=l71 lab=BAND3}
C {lab_pin.sym} 2620 760 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 760 0 0 {name=M71 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 730 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2780 790 0 1 {name=l74 lab=B34N}
C {lab_pin.sym} 2740 760 0 0 {name=l75 lab=BAND4}
C {lab_pin.sym} 2780 760 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 880 0 0 {name=M72 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 850 0 1 {name=l77 lab=B34N}
C {lab_pin.sym} 2620 910 0 1 {name=l78 lab=NS34}
C {lab_pin.sym} 2580 880 0 0 {name=l79 lab=BAND3}
C {lab_pin.sym} 2620 880 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 980 0 0 {name=M73 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 950 0 1 {name=l81 lab=NS34}
C {lab_pin.sym} 2620 1010 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2580 980 0 0 {name=l83 lab=BAND4}
C {lab_pin.sym} 2620 980 0 1 {name=l84 lab=VSS}
T {BAND[4:3] = 00 reference segment, 16 uA: start-up gain at bands 0-7} 2200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -540 0 0 {name=M75 L=1 W=1.6 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2220 -510 0 1 {name=l86 lab=SG6}
C {lab_pin.sym} 2180 -540 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 2220 -540 0 1 {name=l88 lab=VDD}
T {segment switch, on when BAND3 and BAND4 are low} 2230 -362 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M74 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l89 lab=SG6}
C {lab_pin.sym} 2220 -370 0 1 {name=l90 lab=NT}
C {lab_pin.sym} 2180 -400 0 0 {name=l91 lab=B34O}
C {lab_pin.sym} 2220 -400 0 1 {name=l92 lab=VDD}
T {NAND of the band inverters: OR of BAND3 and BAND4, minimum} 2950 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 760 0 0 {name=M76 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 730 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2970 790 0 1 {name=l94 lab=B34O}
C {lab_pin.sym} 2930 760 0 0 {name=l95 lab=B3N}
C {lab_pin.sym} 2970 760 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3110 760 0 0 {name=M77 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 730 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3130 790 0 1 {name=l98 lab=B34O}
C {lab_pin.sym} 3090 760 0 0 {name=l99 lab=B4N}
C {lab_pin.sym} 3130 760 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2950 880 0 0 {name=M78 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 850 0 1 {name=l101 lab=B34O}
C {lab_pin.sym} 2970 910 0 1 {name=l102 lab=NS43}
C {lab_pin.sym} 2930 880 0 0 {name=l103 lab=B3N}
C {lab_pin.sym} 2970 880 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2950 980 0 0 {name=M79 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 950 0 1 {name=l105 lab=NS43}
C {lab_pin.sym} 2970 1010 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2930 980 0 0 {name=l107 lab=B4N}
C {lab_pin.sym} 2970 980 0 1 {name=l108 lab=VSS}
T {M5b: with M5 the unit is 1/1.55 of M5 alone (measured), so AMP3 multiplies the lower codes' current} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 400 0 0 {name=M5b L=0.5 W=4.9 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 1 {name=l109 lab=ND5}
C {lab_pin.sym} 2080 430 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2040 400 0 0 {name=l111 lab=NT}
C {lab_pin.sym} 2080 400 0 1 {name=l112 lab=VSS}
T {M5b's switch, off when AMP3 is set: W 8, M5b stays saturated} 2040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 220 0 0 {name=M19 L=0.15 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 190 0 1 {name=l113 lab=NT}
C {lab_pin.sym} 2080 250 0 1 {name=l114 lab=ND5}
C {lab_pin.sym} 2040 220 0 0 {name=l115 lab=A3N}
C {lab_pin.sym} 2080 220 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2140 1290 0 1 {name=l117 lab=A3N}

