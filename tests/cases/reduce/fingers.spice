* two fingers of one device, the second drawn source-first; a third with another gate; two MIM units
.subckt cell A B G H VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=5 pd=10 as=2 ps=6 w=5 l=0.15
X2 A H B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 A B sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3
X4 A B sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3
C0 A B 0.5f
C1 A VSS 0.25f $ **FLOATING
C2 A B 2f
C3 G G 7f
.ends cell
