v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -450 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=OUTN}
C {ipin.sym} 120 230 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -280 240 0 0 {name=p4 lab=TEST_EN}
C {opin.sym} 6420 -100 0 0 {name=p5 lab=DET}
C {iopin.sym} -400 -680 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 600 0 1 {name=p7 lab=VSS}
N 200 -450 200 -420 {}
N 200 -360 200 -350 {}
N 200 -350 200 -340 {}
N 200 -350 300 -350 {}
N 220 -390 250 -390 {}
N 220 -310 250 -310 {}
N -400 -450 200 -450 {}
N 200 -450 600 -450 {}
N -400 -280 980 -280 {}
N 980 -450 980 -280 {}
N 920 -450 980 -450 {}
N 640 -450 680 -450 {}
N 840 -450 880 -450 {}
N 640 -420 640 -380 {}
N 640 -380 760 -380 {}
N 760 -380 880 -380 {}
N 880 -420 880 -380 {}
N 760 -380 760 30 {}
N 760 30 760 270 {}
N 760 30 860 30 {}
N 1900 -680 1900 -590 {}
N 1900 -560 1920 -560 {}
N 1920 -590 1920 -560 {}
N 1900 -590 1920 -590 {}
N 1900 -530 1900 -460 {}
N 1620 -460 1900 -460 {}
N 1900 -460 2180 -460 {}
N 1620 -460 1620 -410 {}
N 2180 -460 2180 -410 {}
N 880 -380 1580 -380 {}
N 1620 -380 1780 -380 {}
N 2020 -380 2180 -380 {}
N 1620 -350 1620 -310 {}
N 1620 -310 1620 270 {}
N 2180 -350 2180 -310 {}
N 2180 -310 2180 270 {}
N 1480 -310 1620 -310 {}
N 1480 -310 1480 -270 {}
N 2180 -310 2320 -310 {}
N 2320 -310 2320 -270 {}
N 1500 -240 1530 -240 {}
N 1500 -140 1530 -140 {}
N 1500 -40 1530 -40 {}
N 1500 60 1530 60 {}
N 1480 -210 1480 -190 {}
N 1480 -190 1480 -170 {}
N 1480 -110 1480 -70 {}
N 1480 -10 1480 30 {}
N 1480 90 1480 130 {}
N 2270 -240 2300 -240 {}
N 2270 -140 2300 -140 {}
N 2270 -40 2300 -40 {}
N 2270 60 2300 60 {}
N 2320 -210 2320 -190 {}
N 2320 -190 2320 -170 {}
N 2320 -110 2320 -70 {}
N 2320 -10 2320 30 {}
N 2320 90 2320 130 {}
N 1480 -190 1560 -190 {}
N 2320 -190 2820 -190 {}
N 3160 -540 3380 -540 {}
N 3380 -540 3600 -540 {}
N 3600 -540 3820 -540 {}
N 3160 -450 3180 -450 {}
N 3160 -540 3160 -450 {}
N 3220 -420 3220 -380 {}
N 3220 -450 3260 -450 {}
N 3380 -450 3400 -450 {}
N 3380 -540 3380 -450 {}
N 3440 -420 3440 -380 {}
N 3440 -450 3480 -450 {}
N 3600 -450 3620 -450 {}
N 3600 -540 3600 -450 {}
N 3660 -420 3660 -380 {}
N 3660 -450 3700 -450 {}
N 3820 -450 3840 -450 {}
N 3820 -540 3820 -450 {}
N 3880 -420 3880 -380 {}
N 3880 -450 3920 -450 {}
N 2220 -380 3220 -380 {}
N 3220 -380 3440 -380 {}
N 3440 -380 3660 -380 {}
N 3660 -380 3880 -380 {}
N 3880 -380 3880 30 {}
N 3880 30 3880 230 {}
N 3220 230 3440 230 {}
N 3440 230 3660 230 {}
N 3660 230 3880 230 {}
N 3880 230 4100 230 {}
N 3220 230 3220 270 {}
N 3440 230 3440 270 {}
N 3660 230 3660 270 {}
N 3880 230 3880 270 {}
N 3880 30 3980 30 {}
N 260 230 260 270 {}
N 120 230 260 230 {}
N 260 330 260 400 {}
N 440 400 440 470 {}
N 440 530 440 600 {}
N -180 160 -160 160 {}
N -160 130 -160 160 {}
N -180 130 -160 130 {}
N -180 320 -160 320 {}
N -160 320 -160 350 {}
N -180 350 -160 350 {}
N -220 160 -220 240 {}
N -220 240 -220 320 {}
N -180 190 -180 240 {}
N -180 240 -180 290 {}
N -180 110 -180 130 {}
N -180 350 -180 600 {}
N -280 240 -220 240 {}
N -180 240 -120 240 {}
N 4960 -450 4980 -450 {}
N 4980 -480 4980 -450 {}
N 4960 -480 4980 -480 {}
N 4960 -680 4960 -480 {}
N 4540 -450 4560 -450 {}
N 4540 -480 4540 -450 {}
N 4540 -480 4560 -480 {}
N 4560 -680 4560 -480 {}
N 4380 -450 4400 -450 {}
N 4400 -480 4400 -450 {}
N 4380 -480 4400 -480 {}
N 4380 -680 4380 -480 {}
N 4600 -450 4640 -450 {}
N 4640 -450 4920 -450 {}
N 4380 -420 4380 -390 {}
N 4380 -390 4560 -390 {}
N 4560 -390 4640 -390 {}
N 4640 -450 4640 -390 {}
N 4560 -420 4560 -390 {}
N 4560 300 4580 300 {}
N 4580 300 4580 330 {}
N 4560 330 4580 330 {}
N 4560 330 4560 600 {}
N 4720 -60 4740 -60 {}
N 4740 -90 4740 -60 {}
N 4720 -90 4740 -90 {}
N 5180 -60 5200 -60 {}
N 5180 -90 5180 -60 {}
N 5180 -90 5200 -90 {}
N 4720 -130 4720 -90 {}
N 4720 -130 4960 -130 {}
N 4960 -130 5200 -130 {}
N 5200 -130 5200 -90 {}
N 4960 -420 4960 -130 {}
N 4700 300 4720 300 {}
N 4700 300 4700 330 {}
N 4720 330 4720 370 {}
N 4720 430 4720 600 {}
N 5200 300 5220 300 {}
N 5220 300 5220 330 {}
N 5200 330 5200 370 {}
N 5200 430 5200 600 {}
N 4760 300 4800 300 {}
N 4800 300 5160 300 {}
N 4720 -30 4720 230 {}
N 4720 230 4720 270 {}
N 5200 -30 5200 60 {}
N 5200 60 5200 200 {}
N 5200 200 5200 270 {}
N 4720 230 4800 230 {}
N 4800 230 4800 300 {}
N 5680 -450 5700 -450 {}
N 5700 -480 5700 -450 {}
N 5680 -480 5700 -480 {}
N 5680 300 5700 300 {}
N 5700 300 5700 330 {}
N 5680 330 5700 330 {}
N 5680 -680 5680 -480 {}
N 5680 330 5680 600 {}
N 5680 -420 5680 -100 {}
N 5680 -100 5680 40 {}
N 5680 40 5680 60 {}
N 5680 60 5680 270 {}
N 5200 200 5440 200 {}
N 5440 200 5620 200 {}
N 5620 200 5620 300 {}
N 5620 300 5640 300 {}
N 5200 60 5260 60 {}
N 5320 60 5450 60 {}
N 5510 60 5680 60 {}
N 5290 80 5290 100 {}
N 5440 300 5460 300 {}
N 5460 300 5460 330 {}
N 5440 330 5460 330 {}
N 5440 200 5440 270 {}
N 5440 330 5440 600 {}
N 6200 100 6220 100 {}
N 6220 100 6220 130 {}
N 6200 130 6220 130 {}
N 6200 40 6200 70 {}
N 5680 40 6200 40 {}
N 6200 130 6200 600 {}
N 5680 -100 6420 -100 {}
N -400 -680 640 -680 {}
N 640 -680 880 -680 {}
N 880 -680 1900 -680 {}
N 1900 -680 3220 -680 {}
N 3220 -680 3440 -680 {}
N 3440 -680 3660 -680 {}
N 3660 -680 3880 -680 {}
N 3880 -680 4380 -680 {}
N 4380 -680 4560 -680 {}
N 4560 -680 4960 -680 {}
N 4960 -680 5680 -680 {}
N -400 600 -180 600 {}
N -180 600 360 600 {}
N 360 600 440 600 {}
N 440 600 760 600 {}
N 760 600 1620 600 {}
N 1620 600 2180 600 {}
N 2180 600 3220 600 {}
N 3220 600 3440 600 {}
N 3440 600 3660 600 {}
N 3660 600 3880 600 {}
N 3880 600 4100 600 {}
N 4100 600 4320 600 {}
N 4320 600 4560 600 {}
N 4560 600 4720 600 {}
N 4720 600 5200 600 {}
N 5200 600 5440 600 {}
N 5440 600 5680 600 {}
N 5680 600 6200 600 {}
N 760 300 780 300 {}
N 780 300 780 330 {}
N 760 330 780 330 {}
N 760 330 760 600 {}
N 1620 300 1640 300 {}
N 1640 300 1640 330 {}
N 1620 330 1640 330 {}
N 1620 330 1620 600 {}
N 2160 300 2180 300 {}
N 2160 300 2160 330 {}
N 2160 330 2180 330 {}
N 2180 330 2180 600 {}
N 3220 300 3240 300 {}
N 3240 300 3240 330 {}
N 3220 330 3240 330 {}
N 3220 330 3220 600 {}
N 3440 300 3460 300 {}
N 3460 300 3460 330 {}
N 3440 330 3460 330 {}
N 3440 330 3440 600 {}
N 3660 300 3680 300 {}
N 3680 300 3680 330 {}
N 3660 330 3680 330 {}
N 3660 330 3660 600 {}
N 3880 300 3900 300 {}
N 3900 300 3900 330 {}
N 3880 330 3900 330 {}
N 3880 330 3880 600 {}
N 700 300 720 300 {}
N 700 300 700 400 {}
N 1560 300 1580 300 {}
N 1560 300 1560 400 {}
N 2220 300 2240 300 {}
N 2240 300 2240 400 {}
N 4500 300 4520 300 {}
N 4500 300 4500 400 {}
N 3160 300 3180 300 {}
N 3160 300 3160 400 {}
N 3380 300 3400 300 {}
N 3380 300 3380 400 {}
N 3600 300 3620 300 {}
N 3600 300 3600 400 {}
N 3820 300 3840 300 {}
N 3820 300 3820 400 {}
N 260 400 360 400 {}
N 360 400 440 400 {}
N 440 400 700 400 {}
N 700 400 1560 400 {}
N 1560 400 2240 400 {}
N 2240 400 3160 400 {}
N 3160 400 3380 400 {}
N 3380 400 3600 400 {}
N 3600 400 3820 400 {}
N 3820 400 4040 400 {}
N 4040 400 4260 400 {}
N 4260 400 4500 400 {}
N 4100 230 4100 270 {}
N 4040 300 4060 300 {}
N 4040 300 4040 400 {}
N 4100 300 4120 300 {}
N 4120 300 4120 330 {}
N 4100 330 4120 330 {}
N 4100 330 4100 600 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 320 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 160 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 -390 0 1 {name=R1 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -310 2 0 {name=R2 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 -510 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -450 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 1 {name=M6 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -450 0 0 {name=M7 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -450 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 60 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3980 60 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=M9 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M10 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 300 0 0 {name=M11 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -380 0 0 {name=M12 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -380 0 1 {name=M13 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M14 L=4 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 1 {name=M15 L=4 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1480 -240 0 1 {name=R3 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1480 -140 0 1 {name=R4 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2320 -240 0 0 {name=R5 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2320 -140 0 0 {name=R6 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -160 0 0 {name=C4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4540 300 0 0 {name=M16 L=1 W=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 -450 0 1 {name=M17 L=1 W=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4360 -450 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4940 -450 0 0 {name=M19 L=1 W=12 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -60 0 0 {name=M20 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5220 -60 0 1 {name=M21 L=2 W=80 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5660 -450 0 0 {name=M25 L=1 W=48 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4740 300 0 1 {name=M22 L=1 W=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5180 300 0 0 {name=M23 L=1 W=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5660 300 0 0 {name=M24 L=0.25 W=40 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 5290 60 3 0 {name=R7 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5480 60 3 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5420 300 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6180 100 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -450 0 0 {name=M28 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -450 0 0 {name=M29 L=0.5 W=10 nf=2 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 300 0 0 {name=M30 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 300 0 0 {name=M31 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4080 300 0 0 {name=M33 L=5 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -560 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1480 -40 0 1 {name=R8 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1480 60 0 1 {name=R9 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
N 1480 130 1480 190 {}
C {sky130_fd_pr/res_high_po.sym} 2320 -40 0 0 {name=R11 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2320 60 0 0 {name=R12 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
N 2320 130 2320 190 {}
C {capa.sym} 20 -420 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire estimate"}
C {capa.sym} 20 -250 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire estimate"}
C {capa.sym} 440 500 0 0 {name=C8 m=1 value=10f footprint=1206 device="wire estimate"}
C {capa.sym} 2700 -160 0 0 {name=C9 m=1 value=3f footprint=1206 device="wire estimate"}
C {capa.sym} 1560 -160 0 0 {name=C10 m=1 value=3f footprint=1206 device="wire estimate"}
C {capa.sym} 5340 230 0 0 {name=C11 m=1 value=3f footprint=1206 device="wire estimate"}
C {capa.sym} 5960 -70 0 0 {name=C12 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 -390 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 -220 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 300 -350 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 250 -390 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 250 -310 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 680 -450 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 840 -450 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 760 120 1 0 {name=l8 lab=VS}
C {lab_pin.sym} 860 90 3 0 {name=l9 lab=VSS}
C {lab_wire.sym} 1800 -460 0 0 {name=l10 lab=VDDF}
C {lab_pin.sym} 1860 -560 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 1780 -380 0 1 {name=l12 lab=VSF}
C {lab_pin.sym} 2020 -380 0 0 {name=l13 lab=VRF}
C {lab_wire.sym} 1620 230 1 0 {name=l14 lab=VSF}
C {lab_wire.sym} 2180 230 1 0 {name=l15 lab=VRF}
C {lab_pin.sym} 1530 -240 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1530 -140 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1530 -40 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1530 60 0 1 {name=l19 lab=VSS}
C {lab_wire.sym} 1480 -80 1 0 {name=l21 lab=RA1}
C {lab_wire.sym} 1480 20 1 0 {name=l22 lab=RA2}
C {lab_pin.sym} 2270 -240 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 2270 -140 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2270 -40 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2270 60 0 0 {name=l27 lab=VSS}
C {lab_wire.sym} 2320 -80 1 0 {name=l29 lab=RB1}
C {lab_wire.sym} 2320 20 1 0 {name=l30 lab=RB2}
C {lab_pin.sym} 1480 190 3 0 {name=l32 lab=VSS}
C {lab_pin.sym} 2320 190 3 0 {name=l33 lab=DET}
C {lab_wire.sym} 1530 -190 0 0 {name=l34 lab=REF}
C {lab_pin.sym} 1560 -130 3 0 {name=l35 lab=VSS}
C {lab_wire.sym} 2470 -190 0 0 {name=l36 lab=FB}
C {lab_pin.sym} 2700 -130 3 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2820 -130 3 0 {name=l38 lab=DET}
C {lab_pin.sym} 3160 -540 0 0 {name=l39 lab=VCMR}
C {lab_pin.sym} 3260 -450 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 3480 -450 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 3700 -450 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 3920 -450 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 4020 -480 3 0 {name=l44 lab=VSS}
C {lab_wire.sym} 3880 0 1 0 {name=l45 lab=VR}
C {lab_pin.sym} 3980 90 3 0 {name=l46 lab=VSS}
C {lab_pin.sym} -180 110 1 0 {name=l50 lab=VDD}
C {lab_pin.sym} -120 240 0 1 {name=l51 lab=ENB}
C {lab_wire.sym} 4560 -200 1 0 {name=l52 lab=PB}
C {lab_pin.sym} 4340 -450 0 0 {name=l53 lab=TEST_EN}
C {lab_wire.sym} 4960 -250 1 0 {name=l54 lab=TAIL}
C {lab_pin.sym} 4680 -60 0 0 {name=l55 lab=FB}
C {lab_pin.sym} 5240 -60 0 1 {name=l56 lab=REF}
C {lab_wire.sym} 4720 120 1 0 {name=l57 lab=X}
C {lab_wire.sym} 5200 120 1 0 {name=l58 lab=Y}
C {lab_pin.sym} 5640 -450 0 0 {name=l59 lab=PB}
C {lab_wire.sym} 5390 60 0 0 {name=l60 lab=Z}
C {lab_pin.sym} 5290 100 3 0 {name=l61 lab=VSS}
C {lab_pin.sym} 5400 300 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 6160 100 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 5340 260 3 0 {name=l64 lab=VSS}
C {lab_pin.sym} 5960 -40 3 0 {name=l65 lab=VSS}
C {lab_wire.sym} 700 400 0 0 {name=l66 lab=NB}
T {rectifiers and midpoint} 300 -780 0 0 0.3 0.3 {}
T {followers and resistor strings} 1520 -780 0 0 0.3 0.3 {}
T {replica, four copies} 3160 -780 0 0 0.3 0.3 {}
T {amplifier: FB held at REF, DET out} 4360 -780 0 0 0.3 0.3 {}
T {wire estimate: tank tap to rectifier gate} -190 -480 0 0 0.2 0.2 {}
T {wire estimate: tank tap to rectifier gate} -210 -265 0 0 0.2 0.2 {}
T {midpoint: 50k, 100k across the tank against its 280 ohm} 300 -420 0 0 0.2 0.2 {}
T {midpoint: matches R1} 290 -317 0 0 0.2 0.2 {}
T {rectifier: weak inversion at 3 uA, L for matching vs tank load} 300 -530 0 0 0.2 0.2 {}
T {rectifier: matches M5} 990 -455 0 0 0.2 0.2 {}
T {hold: 0.2 pF; droop 6 mV per 5 GHz peak, hold tau about 2 ns, far below 100 ns} 350 50 0 0 0.2 0.2 {}
T {rectifier sink: about 6 uA, long L for matching} 860 290 0 0 0.2 0.2 {}
T {test-mode supply: rectifiers, replica and followers; off when disabled, with VS and VR clamped low and the sinks off, so that no follower holds charge for TEST_EN to dump on a hold node} 1200 -640 0 0 0.2 0.2 {}
T {follower: keeps R3 off the hold node; body on source in its own p-well (deep n-well on VDD), gain 1 at every corner; 160 um2 for matching} 1635 -290 0 0 0.2 0.2 {}
T {follower: matches M12} 1635 -265 0 0 0.2 0.2 {}
T {follower sink: 17 uA, stiff against the divider current; long for matching} 1635 200 0 0 0.2 0.2 {}
T {follower sink: matches M14} 1635 225 0 0 0.2 0.2 {}
T {input: 12.5k unit, W=1 for matching; 9.4k at REF against the pair gate} 1025 -245 0 0 0.2 0.2 {}
T {gain 3 to VSS: first of three units in series with R8, R9} 1075 -145 0 0 0.2 0.2 {}
T {gain 3 to VSS: second unit} 1240 -45 0 0 0.2 0.2 {}
T {gain 3 to VSS: third unit} 1245 55 0 0 0.2 0.2 {}
T {input: matches R3} 2405 -245 0 0 0.2 0.2 {}
T {feedback: first of three units in series with R11, R12} 2405 -145 0 0 0.2 0.2 {}
T {feedback: second unit} 2405 -45 0 0 0.2 0.2 {}
T {feedback: third unit} 2405 55 0 0 0.2 0.2 {}
T {wire estimate: input node} 1240 -195 0 0 0.2 0.2 {}
T {wire estimate: input node} 2720 -80 0 0 0.2 0.2 {}
T {lead: 0.13 pF against the pair's gate pole at FB; larger slows the settling at R and C high} 2740 -250 0 0 0.2 0.2 {}
T {replica: rectifier size, 2.5x its density (four copies on five sinks): nVt ln 2.5 holds VS - VR flat from 0 to 85 C at 0.6 Vppd} 3080 -360 0 0 0.2 0.2 {}
T {replica: second of four copies; four halve the offset of two} 3300 -335 0 0 0.2 0.2 {}
T {replica: third copy} 3520 -310 0 0 0.2 0.2 {}
T {replica: fourth copy} 3740 -285 0 0 0.2 0.2 {}
T {takes the 2f ripple off the replica gate: 25k x 130f} 4090 -550 0 0 0.2 0.2 {}
T {replica hold: matches C2} 4060 95 0 0 0.2 0.2 {}
T {replica sink: matches M9} 3230 415 0 0 0.2 0.2 {}
T {replica sink: second copy for 2.5x density} 3450 440 0 0 0.2 0.2 {}
T {replica sink: third copy for 2.5x density} 3670 415 0 0 0.2 0.2 {}
T {replica sink: fourth copy for 2.5x density} 3890 440 0 0 0.2 0.2 {}
T {replica sink: fifth copy for 2.5x density} 4110 415 0 0 0.2 0.2 {}
T {wire estimate: bias line} 490 525 0 0 0.2 0.2 {}
T {enable inverter: 2x for equal drive} -150 100 0 0 0.2 0.2 {}
T {enable inverter: minimum size, static} -150 375 0 0 0.2 0.2 {}
T {tail: 0.75x M17, 27 uA at tt, for the pair gm (loop crossover 15 MHz)} 5090 -455 0 0 0.2 0.2 {}
T {pmos diode: 36 uA at tt, so that PB comes down from VDD within a few ns of NB; M19 and M25 mirror it} 4660 -430 0 0 0.2 0.2 {}
T {pmos sources off when disabled} 4130 -420 0 0 0.2 0.2 {}
T {pmos reference: 36 uA at tt from NB, as M38} 4570 345 0 0 0.2 0.2 {}
T {pair: pmos for the 0.2 to 0.5 V input level; 160 um2 for offset; own well on TAIL} 4730 150 0 0 0.2 0.2 {}
T {pair: matches M20} 4730 175 0 0 0.2 0.2 {}
T {mirror load: M24's current density, so the pair's offset holds from 0 to 85 C; pole near 100 MHz} 4750 465 0 0 0.2 0.2 {}
T {mirror load: matches M22} 4750 490 0 0 0.2 0.2 {}
T {output source: 3x M17, 109 uA at tt, slews 5 pF at about 22 V/us; gate on PB itself: fed through 50k it took some 100 ns to come down from VDD after TEST_EN} 5790 -455 0 0 0.2 0.2 {}
T {output: gm about 2 mS, 5 pF pole near 60 MHz, for 60 degrees at ss, 0 C, R/C low; short L keeps Y light} 5790 295 0 0 0.2 0.2 {}
T {nulling: 19k, zero in the left half plane: 63 degrees at ss, 0 C, R/C low; 15k left 61 degrees, 21k settled in 99 ns} 5210 140 0 0 0.2 0.2 {}
T {Miller: 0.4 pF, loop crossover near 15 MHz} 5400 158 0 0 0.2 0.2 {}
T {output stage off when disabled} 5450 345 0 0 0.2 0.2 {}
T {DET held low when disabled} 6310 95 0 0 0.2 0.2 {}
T {wire estimate: first-stage output} 5210 175 0 0 0.2 0.2 {}
T {wire estimate: route to the test pad} 6020 -60 0 0 0.2 0.2 {}
C {capa.sym} 1720 60 0 0 {name=C13 m=1 value=140f footprint=1206 device="p-well junction estimate"}
C {lab_pin.sym} 1720 30 1 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1720 90 3 0 {name=l68 lab=VSF}
C {capa.sym} 2080 60 0 0 {name=C14 m=1 value=140f footprint=1206 device="p-well junction estimate"}
C {lab_pin.sym} 2080 30 1 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2080 90 3 0 {name=l70 lab=VRF}
T {p-well to deep n-well: 43 x 10 um at 0.26 fF/um2 and 106 um of edge, reverse biased} 1650 120 0 0 0.2 0.2 {}
T {p-well to deep n-well: matches C13} 2010 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2650 100 0 0 {name=R14 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2650 200 0 0 {name=R15 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
N 2650 130 2650 170 {}
C {lab_pin.sym} 2650 70 1 0 {name=l71 lab=VSF}
C {lab_pin.sym} 2650 230 3 0 {name=l72 lab=DET}
C {lab_pin.sym} 2630 100 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2630 200 0 0 {name=l74 lab=VSS}
C {lab_wire.sym} 2650 150 1 0 {name=l75 lab=RX1}
C {sky130_fd_pr/res_high_po.sym} 2900 100 0 0 {name=R16 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2900 200 0 0 {name=R17 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
N 2900 130 2900 170 {}
C {lab_pin.sym} 2900 70 1 0 {name=l76 lab=VRF}
C {lab_pin.sym} 2900 230 3 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2880 100 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2880 200 0 0 {name=l79 lab=VSS}
C {lab_wire.sym} 2900 150 1 0 {name=l80 lab=RY1}
T {balance: 2 units VSF to DET, so M12's current moves with DET as M13's does and their Vgs cancel} 2470 -20 0 0 0.2 0.2 {}
T {balance: second unit} 2680 195 0 0 0.2 0.2 {}
T {balance: 2 units VRF to VSS, so both followers carry equal currents at any VRF} 2760 250 0 0 0.2 0.2 {}
T {balance: second unit} 2930 195 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 330 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 5220 330 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4720 400 0 0 {name=R19 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4700 400 0 0 {name=l88 lab=VSS}
C {lab_wire.sym} 4720 350 1 0 {name=l89 lab=S22}
C {sky130_fd_pr/res_high_po.sym} 5200 400 0 0 {name=R20 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5180 400 0 0 {name=l90 lab=VSS}
C {lab_wire.sym} 5200 350 1 0 {name=l91 lab=S23}
T {degeneration: 3.3k, gm R near 1, halves the mirror's offset at the input} 4750 415 0 0 0.2 0.2 {}
T {degeneration: matches R19} 5230 415 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -480 1 0 {name=l100 lab=VDDF}
C {lab_pin.sym} 880 -480 1 0 {name=l101 lab=VDDF}
C {lab_pin.sym} 3220 -480 1 0 {name=l102 lab=VDDF}
C {lab_pin.sym} 3440 -480 1 0 {name=l103 lab=VDDF}
C {lab_pin.sym} 3660 -480 1 0 {name=l104 lab=VDDF}
C {lab_pin.sym} 3880 -480 1 0 {name=l105 lab=VDDF}
N 4560 -390 4560 150 {}
N 4560 210 4560 270 {}
N 4560 180 4600 180 {}
C {sky130_fd_pr/nfet_01v8.sym} 4540 180 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 180 0 0 {name=l106 lab=TEST_EN}
C {lab_pin.sym} 4600 180 0 1 {name=l107 lab=VSS}
T {reference switch: on in test mode, so M16 draws nothing when disabled; 24 mV at tt} 4620 140 0 0 0.2 0.2 {}
T {bias line NB: the detector's own, fed by M37 from its leg; the core's NBIAS drives only M35} 270 340 0 0 0.2 0.2 {}
T {drains on VDDF: no supply when disabled} 560 -620 0 0 0.2 0.2 {}
T {drains on VDDF, as the rectifiers} 3180 -620 0 0 0.2 0.2 {}
C {lab_wire.sym} 4560 240 1 0 {name=l108 lab=PBS}
T {own bias leg: NB from NBIAS through M35, so that nothing switched hangs on the core's NBIAS} -300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 860 0 0 {name=M35 L=1 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 830 -180 810 {}
C {lab_pin.sym} -180 810 3 0 {name=l201 lab=PL}
N -180 890 -180 910 {}
C {lab_pin.sym} -180 910 1 0 {name=l202 lab=VSS}
N -220 860 -240 860 {}
C {lab_pin.sym} -240 860 0 0 {name=l203 lab=NBIAS}
N -180 860 -150 860 {}
C {lab_pin.sym} -150 860 0 1 {name=l204 lab=VSS}
T {leg: 9.4 uA at tt, half the core's W=4 diode; always on, so that TEST_EN switches nothing on NBIAS} -160 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=M36 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 890 120 910 {}
C {lab_pin.sym} 120 910 1 0 {name=l205 lab=PL}
N 120 830 120 810 {}
C {lab_pin.sym} 120 810 3 0 {name=l206 lab=VDD}
N 80 860 60 860 {}
C {lab_pin.sym} 60 860 0 0 {name=l207 lab=PL}
N 120 860 150 860 {}
C {lab_pin.sym} 150 860 0 1 {name=l208 lab=VDD}
T {leg's pmos diode} 140 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 860 0 0 {name=M37 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 890 420 910 {}
C {lab_pin.sym} 420 910 1 0 {name=l209 lab=NBS}
N 420 830 420 810 {}
C {lab_pin.sym} 420 810 3 0 {name=l210 lab=VDD}
N 380 860 360 860 {}
C {lab_pin.sym} 360 860 0 0 {name=l211 lab=PL}
N 420 860 450 860 {}
C {lab_pin.sym} 450 860 0 1 {name=l212 lab=VDD}
T {NB feed: 35.5 uA at tt in test mode; four fingers of M36's width, since one W 16 finger gave 14% short of 4x at ss, 0 C, R/C low} 440 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=M39 L=0.15 W=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 830 720 810 {}
C {lab_pin.sym} 720 810 3 0 {name=l213 lab=NBS}
N 720 890 720 910 {}
C {lab_pin.sym} 720 910 1 0 {name=l214 lab=NB}
N 680 860 660 860 {}
C {lab_pin.sym} 660 860 0 0 {name=l215 lab=TEST_EN}
N 720 860 750 860 {}
C {lab_pin.sym} 750 860 0 1 {name=l216 lab=VSS}
T {feed switch: on in test mode; W 16, so that M37 stays in saturation at ss, 0 C, 1.71 V} 740 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=M38 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 830 1020 810 {}
C {lab_pin.sym} 1020 810 3 0 {name=l217 lab=NB}
N 1020 890 1020 910 {}
C {lab_pin.sym} 1020 910 1 0 {name=l218 lab=VSS}
N 980 860 960 860 {}
C {lab_pin.sym} 960 860 0 0 {name=l219 lab=NB}
N 1020 860 1050 860 {}
C {lab_pin.sym} 1050 860 0 1 {name=l220 lab=VSS}
T {NB diode: four fingers of M35's width at about four times its current; NB 14 mV under NBIAS at tt} 1040 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 860 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 830 1320 810 {}
C {lab_pin.sym} 1320 810 3 0 {name=l221 lab=NB}
N 1320 890 1320 910 {}
C {lab_pin.sym} 1320 910 1 0 {name=l222 lab=VSS}
N 1280 860 1260 860 {}
C {lab_pin.sym} 1260 860 0 0 {name=l223 lab=ENB}
N 1320 860 1350 860 {}
C {lab_pin.sym} 1350 860 0 1 {name=l224 lab=VSS}
T {NB held low when disabled: the sinks off} 1340 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 890 1620 910 {}
C {lab_pin.sym} 1620 910 1 0 {name=l225 lab=VCMR}
N 1620 830 1620 810 {}
C {lab_pin.sym} 1620 810 3 0 {name=l226 lab=VCM}
N 1580 860 1560 860 {}
C {lab_pin.sym} 1560 860 0 0 {name=l227 lab=ENB}
N 1620 860 1650 860 {}
C {lab_pin.sym} 1650 860 0 1 {name=l228 lab=VDD}
T {replica gate switch: VCMR low while VDDF rises, so the replica's drains kick no charge into VCM} 1640 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 830 1920 810 {}
C {lab_pin.sym} 1920 810 3 0 {name=l229 lab=VCMR}
N 1920 890 1920 910 {}
C {lab_pin.sym} 1920 910 1 0 {name=l230 lab=VSS}
N 1880 860 1860 860 {}
C {lab_pin.sym} 1860 860 0 0 {name=l231 lab=ENB}
N 1920 860 1950 860 {}
C {lab_pin.sym} 1950 860 0 1 {name=l232 lab=VSS}
T {replica gate held low when disabled} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 860 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 830 2220 810 {}
C {lab_pin.sym} 2220 810 3 0 {name=l233 lab=VS}
N 2220 890 2220 910 {}
C {lab_pin.sym} 2220 910 1 0 {name=l234 lab=VSS}
N 2180 860 2160 860 {}
C {lab_pin.sym} 2160 860 0 0 {name=l235 lab=ENB}
N 2220 860 2250 860 {}
C {lab_pin.sym} 2250 860 0 1 {name=l236 lab=VSS}
T {hold clamp: VS low when disabled, no current with VDDF off} 2240 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 860 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 830 2520 810 {}
C {lab_pin.sym} 2520 810 3 0 {name=l237 lab=VR}
N 2520 890 2520 910 {}
C {lab_pin.sym} 2520 910 1 0 {name=l238 lab=VSS}
N 2480 860 2460 860 {}
C {lab_pin.sym} 2460 860 0 0 {name=l239 lab=ENB}
N 2520 860 2550 860 {}
C {lab_pin.sym} 2550 860 0 1 {name=l240 lab=VSS}
T {hold clamp: VR low when disabled} 2540 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -540 1 0 {name=l241 lab=VCM}
