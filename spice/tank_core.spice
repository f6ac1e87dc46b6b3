* tank_core: cross-coupled core and switched bank on one tank
.subckt tank_core OUTP OUTN IBIAS NBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 VDD VSS
Xcore OUTP OUTN IBIAS NBIAS EN AMP0 AMP1 AMP2 AMP3 BAND2 BAND3 BAND4 VDD VSS core
Xbank OUTP OUTN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 VDD VSS bank
.ends tank_core
