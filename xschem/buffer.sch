v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -750 0 0 {name=p2 lab=INN}
C {opin.sym} 2500 -800 0 0 {name=p3 lab=CK_OUT}
C {iopin.sym} 2500 -750 0 0 {name=p4 lab=VDD}
C {iopin.sym} 2500 -700 0 0 {name=p5 lab=VSS}
T {tank side (OUTP): AC coupling, self-biased lvt inverter, lvt gain stage} -200 -650 0 0 0.3 0.3 {}
T {tank side (OUTN): mirror of the OUTP side} -200 200 0 0 0.3 0.3 {}
C {capa.sym} -200 -300 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 -330 0 0 {name=l1p lab=INP}
C {lab_pin.sym} -200 -270 0 0 {name=l1m lab=VSS}
T {wire and MIM bottom-plate estimate} -180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l2t lab=AP}
C {lab_pin.sym} 0 -270 0 0 {name=l2b lab=INP}
T {coupling: 53 fF, 5% loss into the gate} 20 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 0 {name=l3p lab=BP}
C {lab_pin.sym} 200 -270 0 0 {name=l3m lab=AP}
C {lab_pin.sym} 180 -300 0 0 {name=l3b lab=VSS}
T {feedback: 20 kohm, sets AP at the trip point} 220 -250 0 0 0.2 0.2 {}
C {capa.sym} 100 -100 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 -130 0 0 {name=l4p lab=AP}
C {lab_pin.sym} 100 -70 0 0 {name=l4m lab=VSS}
T {wire estimate} 120 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M1 L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l5s lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l5g lab=AP}
C {lab_pin.sym} 420 -370 0 1 {name=l5d lab=BP}
C {lab_pin.sym} 420 -400 0 1 {name=l5b lab=VDD}
T {lvt pmos L min is 0.35; W as M2 trips at 0.44 VDD} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l6d lab=BP}
C {lab_pin.sym} 380 -250 0 0 {name=l6g lab=AP}
C {lab_pin.sym} 420 -220 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l6b lab=VSS}
T {gain 2.5 at 3 GHz, 80 uA at tt} 460 -270 0 0 0.2 0.2 {}
C {capa.sym} 550 -100 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 550 -130 0 0 {name=l7p lab=BP}
C {lab_pin.sym} 550 -70 0 0 {name=l7m lab=VSS}
T {wire estimate} 570 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M3 L=0.35 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l8s lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l8g lab=BP}
C {lab_pin.sym} 720 -370 0 1 {name=l8d lab=CP}
C {lab_pin.sym} 720 -400 0 1 {name=l8b lab=VDD}
T {same ratio as M1/M2: DC-coupled at the trip point} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l9d lab=CP}
C {lab_pin.sym} 680 -250 0 0 {name=l9g lab=BP}
C {lab_pin.sym} 720 -220 0 1 {name=l9s lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=l9b lab=VSS}
T {1.5x stage 1: drives S3 and the latch} 760 -270 0 0 0.2 0.2 {}
C {capa.sym} 850 -100 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 850 -130 0 0 {name=l10p lab=CP}
C {lab_pin.sym} 850 -70 0 0 {name=l10m lab=VSS}
T {wire estimate} 870 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l11s lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l11g lab=CN}
C {lab_pin.sym} 1020 -370 0 1 {name=l11d lab=CP}
C {lab_pin.sym} 1020 -400 0 1 {name=l11b lab=VDD}
T {weak latch CP/CN: minimum W, keeps the sides complementary} 1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l12d lab=CP}
C {lab_pin.sym} 980 -250 0 0 {name=l12g lab=CN}
C {lab_pin.sym} 1020 -220 0 1 {name=l12s lab=VSS}
C {lab_pin.sym} 1020 -250 0 1 {name=l12b lab=VSS}
T {weak latch: minimum W} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l13s lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l13g lab=CP}
C {lab_pin.sym} 1320 -370 0 1 {name=l13d lab=DP}
C {lab_pin.sym} 1320 -400 0 1 {name=l13b lab=VDD}
T {S3: to full swing, 2x the nmos W} 1360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l14d lab=DP}
C {lab_pin.sym} 1280 -250 0 0 {name=l14g lab=CP}
C {lab_pin.sym} 1320 -220 0 1 {name=l14s lab=VSS}
C {lab_pin.sym} 1320 -250 0 1 {name=l14b lab=VSS}
T {S3: fanout 3 from CP} 1360 -270 0 0 0.2 0.2 {}
C {capa.sym} 1450 -100 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1450 -130 0 0 {name=l15p lab=DP}
C {lab_pin.sym} 1450 -70 0 0 {name=l15m lab=VSS}
T {wire estimate} 1470 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l16s lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l16g lab=DN}
C {lab_pin.sym} 1620 -370 0 1 {name=l16d lab=DP}
C {lab_pin.sym} 1620 -400 0 1 {name=l16b lab=VDD}
T {latch DP/DN: half of S3, pulls the crossings to 50% duty} 1660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=M10 L=0.15 W=0.75 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l17d lab=DP}
C {lab_pin.sym} 1580 -250 0 0 {name=l17g lab=DN}
C {lab_pin.sym} 1620 -220 0 1 {name=l17s lab=VSS}
C {lab_pin.sym} 1620 -250 0 1 {name=l17b lab=VSS}
T {latch: half of S3} 1660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l18s lab=VDD}
C {lab_pin.sym} 1880 -400 0 0 {name=l18g lab=DP}
C {lab_pin.sym} 1920 -370 0 1 {name=l18d lab=EP}
C {lab_pin.sym} 1920 -400 0 1 {name=l18b lab=VDD}
T {S4: pmos/nmos 2.7, skew cancels that of S5} 1960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 1 {name=l19d lab=EP}
C {lab_pin.sym} 1880 -250 0 0 {name=l19g lab=DP}
C {lab_pin.sym} 1920 -220 0 1 {name=l19s lab=VSS}
C {lab_pin.sym} 1920 -250 0 1 {name=l19b lab=VSS}
T {S4: fanout 3 into S5} 1960 -270 0 0 0.2 0.2 {}
C {capa.sym} 2050 -100 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2050 -130 0 0 {name=l20p lab=EP}
C {lab_pin.sym} 2050 -70 0 0 {name=l20m lab=VSS}
T {wire estimate} 2070 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M13 L=0.15 W=9 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l21s lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l21g lab=EP}
C {lab_pin.sym} 2220 -370 0 1 {name=l21d lab=CK_OUT}
C {lab_pin.sym} 2220 -400 0 1 {name=l21b lab=VDD}
T {driver: 35-57 ps edges into pin, wire and divider} 2260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l22d lab=CK_OUT}
C {lab_pin.sym} 2180 -250 0 0 {name=l22g lab=EP}
C {lab_pin.sym} 2220 -220 0 1 {name=l22s lab=VSS}
C {lab_pin.sym} 2220 -250 0 1 {name=l22b lab=VSS}
T {driver: pmos/nmos 2.25, centres the duty over corners} 2260 -270 0 0 0.2 0.2 {}
C {capa.sym} -200 400 0 0 {name=C11 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 370 0 0 {name=l31p lab=INN}
C {lab_pin.sym} -200 430 0 0 {name=l31m lab=VSS}
T {wire and MIM bottom-plate estimate} -180 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l32t lab=AN}
C {lab_pin.sym} 0 430 0 0 {name=l32b lab=INN}
T {as C2} 20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l33p lab=BN}
C {lab_pin.sym} 200 430 0 0 {name=l33m lab=AN}
C {lab_pin.sym} 180 400 0 0 {name=l33b lab=VSS}
T {as R1} 220 450 0 0 0.2 0.2 {}
C {capa.sym} 100 600 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 570 0 0 {name=l34p lab=AN}
C {lab_pin.sym} 100 630 0 0 {name=l34m lab=VSS}
T {wire estimate} 120 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l35s lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l35g lab=AN}
C {lab_pin.sym} 420 330 0 1 {name=l35d lab=BN}
C {lab_pin.sym} 420 300 0 1 {name=l35b lab=VDD}
T {as M1} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l36d lab=BN}
C {lab_pin.sym} 380 450 0 0 {name=l36g lab=AN}
C {lab_pin.sym} 420 480 0 1 {name=l36s lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l36b lab=VSS}
T {as M2} 460 430 0 0 0.2 0.2 {}
C {capa.sym} 550 600 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 550 570 0 0 {name=l37p lab=BN}
C {lab_pin.sym} 550 630 0 0 {name=l37m lab=VSS}
T {wire estimate} 570 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=M23 L=0.35 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l38s lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l38g lab=BN}
C {lab_pin.sym} 720 330 0 1 {name=l38d lab=CN}
C {lab_pin.sym} 720 300 0 1 {name=l38b lab=VDD}
T {as M3} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 450 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l39d lab=CN}
C {lab_pin.sym} 680 450 0 0 {name=l39g lab=BN}
C {lab_pin.sym} 720 480 0 1 {name=l39s lab=VSS}
C {lab_pin.sym} 720 450 0 1 {name=l39b lab=VSS}
T {as M4} 760 430 0 0 0.2 0.2 {}
C {capa.sym} 850 600 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 850 570 0 0 {name=l40p lab=CN}
C {lab_pin.sym} 850 630 0 0 {name=l40m lab=VSS}
T {wire estimate} 870 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M25 L=0.35 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l41s lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l41g lab=CP}
C {lab_pin.sym} 1020 330 0 1 {name=l41d lab=CN}
C {lab_pin.sym} 1020 300 0 1 {name=l41b lab=VDD}
T {as M5} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 450 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l42d lab=CN}
C {lab_pin.sym} 980 450 0 0 {name=l42g lab=CP}
C {lab_pin.sym} 1020 480 0 1 {name=l42s lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l42b lab=VSS}
T {as M6} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l43s lab=VDD}
C {lab_pin.sym} 1280 300 0 0 {name=l43g lab=CN}
C {lab_pin.sym} 1320 330 0 1 {name=l43d lab=DN}
C {lab_pin.sym} 1320 300 0 1 {name=l43b lab=VDD}
T {as M7} 1360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l44d lab=DN}
C {lab_pin.sym} 1280 450 0 0 {name=l44g lab=CN}
C {lab_pin.sym} 1320 480 0 1 {name=l44s lab=VSS}
C {lab_pin.sym} 1320 450 0 1 {name=l44b lab=VSS}
T {as M8} 1360 430 0 0 0.2 0.2 {}
C {capa.sym} 1450 600 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1450 570 0 0 {name=l45p lab=DN}
C {lab_pin.sym} 1450 630 0 0 {name=l45m lab=VSS}
T {wire estimate} 1470 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l46s lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l46g lab=DP}
C {lab_pin.sym} 1620 330 0 1 {name=l46d lab=DN}
C {lab_pin.sym} 1620 300 0 1 {name=l46b lab=VDD}
T {as M9} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=M30 L=0.15 W=0.75 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l47d lab=DN}
C {lab_pin.sym} 1580 450 0 0 {name=l47g lab=DP}
C {lab_pin.sym} 1620 480 0 1 {name=l47s lab=VSS}
C {lab_pin.sym} 1620 450 0 1 {name=l47b lab=VSS}
T {as M10} 1660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l48s lab=VDD}
C {lab_pin.sym} 1880 300 0 0 {name=l48g lab=DN}
C {lab_pin.sym} 1920 330 0 1 {name=l48d lab=EN}
C {lab_pin.sym} 1920 300 0 1 {name=l48b lab=VDD}
T {dummy S4: loads DN as S4 loads DP} 1960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 450 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 420 0 1 {name=l49d lab=EN}
C {lab_pin.sym} 1880 450 0 0 {name=l49g lab=DN}
C {lab_pin.sym} 1920 480 0 1 {name=l49s lab=VSS}
C {lab_pin.sym} 1920 450 0 1 {name=l49b lab=VSS}
T {dummy S4} 1960 430 0 0 0.2 0.2 {}
