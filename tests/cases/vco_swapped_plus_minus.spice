* top level for the coil writer's tests: coil on OUTN OUTP VDD
.subckt vco VDD VSS IBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3
Xcoil OUTN OUTP VDD coil
Xtank OUTP OUTN IBIAS NBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 VDD VSS tank_core
.ends
