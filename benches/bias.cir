* IBIAS as the PLL's bias block delivers it: 20 uA at 27 C, rising 0.5 %/K (17.3 uA at 0 C, 25.8 uA at 85 C),
* so that the tail follows the coil's series resistance over temperature. Every bench takes IBIAS from here.
.subckt bias_source FROM TO
B1 FROM TO I = 20e-6 * (1 + 5e-3 * (temper - 27))
.ends bias_source
