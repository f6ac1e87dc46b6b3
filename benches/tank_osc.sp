* tank_osc: tank core on the coil, oscillation from EN
.param band=16 amp=8 vctrl=0.9
.param ten=5n
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}
.param a0={amp-2*floor(amp/2)} a1={floor(amp/2)-2*floor(amp/4)} a2={floor(amp/4)-2*floor(amp/8)}
.param a3={floor(amp/8)-2*floor(amp/16)}

.include spice/tank_core.spice
.include build/tank/coil.spice
.include bias.cir

* supply and bias
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Xbias vsup ibias bias_source

* tank and the loads of the buffer (30 fF) and the detector (10 fF) on each side
Xcoil outp outn vdd coil
Xdut outp outn ibias nbias en vctrl band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 vdd 0 tank_core
Cbufp outp 0 30f
Cbufn outn 0 30f
Cdetp outp 0 10f
Cdetn outn 0 10f

* codes and control through a source impedance
Vb0 nb0 0 {b0*vdd}
Rb0 nb0 band0 1k
Vb1 nb1 0 {b1*vdd}
Rb1 nb1 band1 1k
Vb2 nb2 0 {b2*vdd}
Rb2 nb2 band2 1k
Vb3 nb3 0 {b3*vdd}
Rb3 nb3 band3 1k
Vb4 nb4 0 {b4*vdd}
Rb4 nb4 band4 1k
Va0 na0 0 {a0*vdd}
Ra0 na0 amp0 1k
Va1 na1 0 {a1*vdd}
Ra1 na1 amp1 1k
Va2 na2 0 {a2*vdd}
Ra2 na2 amp2 1k
Va3 na3 0 {a3*vdd}
Ra3 na3 amp3 1k
Vvc nvc 0 {vctrl}
Rvc nvc vctrl 1k
Cvc vctrl 0 10p
Ven nen 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren nen en 1k

* start-up kick: 5 uA differential for 2 ns after EN, fixed shape
Ikick outn outp pwl(0 0 {ten+1n} 0 {ten+1.2n} 5u {ten+3n} 5u {ten+3.2n} 0)

.option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16

.control
set num_threads=1
save outp outn vsup vsup#branch xdut.xcore.tail xdut.xbank.xp0 xdut.xbank.xp1 xdut.xbank.xp2 xdut.xbank.xp3 xdut.xbank.xp4
tran 1p 160n 0 5p
let vd = v(outp) - v(outn)
let vds = v(outp) - xdut.xcore.tail
meas tran vdmax max vd from=140n to=160n
meas tran vdmin min vd from=140n to=160n
let amp_vppd = vdmax - vdmin
meas tran tp100 trig vd val=0 rise=1 td=100n targ vd val=0 rise=101 td=100n
let freq_ghz = 100/tp100/1e9
let thr = 0.45*amp_vppd
meas tran tup when vd=$&thr rise=1 td=5n
let startup_ns = (tup - 5e-9)*1e9
meas tran isup avg vsup#branch from=140n to=160n
meas tran vsupply avg v(vsup) from=140n to=160n
let power_mw = -isup*vsupply*1e3
let core_ma = -isup*1e3
* stress: pair drains and gates (bulk and source at VSS and TAIL) and the bank switch nodes
meas tran s_outp max v(outp) from=5n to=160n
meas tran s_outn max v(outn) from=5n to=160n
meas tran s_ds max vds from=5n to=160n
meas tran s_gd max vd from=5n to=160n
meas tran s_xp0 max xdut.xbank.xp0 from=5n to=160n
meas tran s_xp1 max xdut.xbank.xp1 from=5n to=160n
meas tran s_xp2 max xdut.xbank.xp2 from=5n to=160n
meas tran s_xp3 max xdut.xbank.xp3 from=5n to=160n
meas tran s_xp4 max xdut.xbank.xp4 from=5n to=160n
compose sv values $&s_outp $&s_outn $&s_ds $&s_gd $&s_xp0 $&s_xp1 $&s_xp2 $&s_xp3 $&s_xp4
let stress_v = vecmax(sv)
print freq_ghz amp_vppd startup_ns power_mw core_ma stress_v
rusage time
.endc
.end
