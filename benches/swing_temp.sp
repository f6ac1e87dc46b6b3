* swing_temp: the tank core on the coil at one fixed code, from EN at 0 C and again at 85 C
.include ../build/tank/coil.spice
.include bias.cir
.param band=16 amp=8 vctrl=0.9
.param bit(code, k) = {floor(code / pwr(2, k)) - 2 * floor(code / pwr(2, k + 1))}

* supply, bias, control and codes, each through a source resistance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Xbias vdd ibias bias_source
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 1k
Ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_src en 1k
Vb0 b0_src 0 {vdd * bit(band, 0)}
Vb1 b1_src 0 {vdd * bit(band, 1)}
Vb2 b2_src 0 {vdd * bit(band, 2)}
Vb3 b3_src 0 {vdd * bit(band, 3)}
Vb4 b4_src 0 {vdd * bit(band, 4)}
Va0 a0_src 0 {vdd * bit(amp, 0)}
Va1 a1_src 0 {vdd * bit(amp, 1)}
Va2 a2_src 0 {vdd * bit(amp, 2)}
Va3 a3_src 0 {vdd * bit(amp, 3)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Ra0 a0_src a0 1k
Ra1 a1_src a1 1k
Ra2 a2_src a2 1k
Ra3 a3_src a3 1k

* the core on the coil, with the buffer's and the detector's input load on each side
Xcoil outp outn vdd coil
Xdut outp outn ibias nbias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 vdd 0 tank_core
Cload_p outp 0 40f
Cload_n outn 0 40f

* a fixed 5 uA kick after EN starts both runs alike
Ikick outn outp pwl(0 0 3n 0 3.2n 5u 5n 5u 5.2n 0)

.control
set num_threads=1
save outp outn
option temp=0
tran 4p 100n 0 4p
let vd = v(outp) - v(outn)
meas tran top_cold max vd from=80n to=100n
meas tran bottom_cold min vd from=80n to=100n
let swing_cold_vppd = top_cold - bottom_cold
print swing_cold_vppd
option temp=85
tran 4p 100n 0 4p
let vd = v(outp) - v(outn)
meas tran top_hot max vd from=80n to=100n
meas tran bottom_hot min vd from=80n to=100n
let swing_hot_vppd = top_hot - bottom_hot
let swing_ratio = swing_hot_vppd / tran1.swing_cold_vppd
print swing_hot_vppd swing_ratio
rusage time
.endc
.end
