* small stand-in of the core and tank_core for the coil writer's tests
.subckt core OUTP OUTN IBIAS NBIAS EN AMP0 AMP1 AMP2 AMP3 BAND3 BAND4 VDD VSS
XM1 OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10
XM2 OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40
.ends
.subckt tank_core OUTP OUTN IBIAS NBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 VDD VSS
Xcore OUTP OUTN IBIAS NBIAS EN AMP0 AMP1 AMP2 AMP3 BAND3 BAND4 VDD VSS core
.ends
