* lovat-tank: the whole VCO above its blocks (hand-written)
.subckt vco VDD VSS IBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 TEST_EN CK_OUT CK_DIV DET

* coil, centre tap on the supply
Xcoil OUTP OUTN VDD coil

* pair, tail DAC, bank and varactor
Xtank OUTP OUTN IBIAS NBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 VDD VSS tank_core

* test-pin detector, clock buffer and divider
Xdet OUTP OUTN NBIAS TEST_EN DET VDD VSS detector
Xbuf OUTP OUTN CK_OUT VDD VSS buffer
Xdiv CK_OUT CK_DIV VDD VSS divider
.ends vco
