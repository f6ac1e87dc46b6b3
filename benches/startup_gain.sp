* startup_gain: small-signal loop gain of tank_core on the coil, EN low against EN high
.include ../build/tank/coil.spice
.include bias.cir
.param band=31 amp=4 vctrl=0.9
.param bit(code, k) = {floor(code / pwr(2, k)) - 2 * floor(code / pwr(2, k + 1))}

* The two copies differ only in EN. Each sees a 1 A differential AC current into OUTP and out of
* OUTN, so its differential admittance is Y = 1 / (v(outp) - v(outn)). The buffer (30 fF) and the
* detector (10 fF) load each side.

* codes and control, shared by both copies through their own 1 k
Vb0 b0_src 0 {vdd * bit(band, 0)}
Vb1 b1_src 0 {vdd * bit(band, 1)}
Vb2 b2_src 0 {vdd * bit(band, 2)}
Vb3 b3_src 0 {vdd * bit(band, 3)}
Vb4 b4_src 0 {vdd * bit(band, 4)}
Va0 a0_src 0 {vdd * bit(amp, 0)}
Va1 a1_src 0 {vdd * bit(amp, 1)}
Va2 a2_src 0 {vdd * bit(amp, 2)}
Va3 a3_src 0 {vdd * bit(amp, 3)}
Vctrl vctrl_src 0 {vctrl}
Ven_off en_off_src 0 0
Ven_on en_on_src 0 {vdd}

* EN low
Vdd_off vdd_off_src 0 {vdd}
Rdd_off vdd_off_src vdd_off 0.2
Xbias_off vdd_off ibias_off bias_source
Ren_off en_off_src en_off 1k
Rctrl_off vctrl_src vctrl_off 1k
Rb0_off b0_src b0_off 1k
Rb1_off b1_src b1_off 1k
Rb2_off b2_src b2_off 1k
Rb3_off b3_src b3_off 1k
Rb4_off b4_src b4_off 1k
Ra0_off a0_src a0_off 1k
Ra1_off a1_src a1_off 1k
Ra2_off a2_src a2_off 1k
Ra3_off a3_src a3_off 1k
Xcoil_off outp_off outn_off vdd_off coil
Xoff outp_off outn_off ibias_off nbias_off en_off vctrl_off b0_off b1_off b2_off b3_off b4_off
+ a0_off a1_off a2_off a3_off vdd_off 0 tank_core
Cload_p_off outp_off 0 40f
Cload_n_off outn_off 0 40f
Itest_off outn_off outp_off dc 0 ac 1

* EN high
Vdd_on vdd_on_src 0 {vdd}
Rdd_on vdd_on_src vdd_on 0.2
Xbias_on vdd_on ibias_on bias_source
Ren_on en_on_src en_on 1k
Rctrl_on vctrl_src vctrl_on 1k
Rb0_on b0_src b0_on 1k
Rb1_on b1_src b1_on 1k
Rb2_on b2_src b2_on 1k
Rb3_on b3_src b3_on 1k
Rb4_on b4_src b4_on 1k
Ra0_on a0_src a0_on 1k
Ra1_on a1_src a1_on 1k
Ra2_on a2_src a2_on 1k
Ra3_on a3_src a3_on 1k
Xcoil_on outp_on outn_on vdd_on coil
Xon outp_on outn_on ibias_on nbias_on en_on vctrl_on b0_on b1_on b2_on b3_on b4_on
+ a0_on a1_on a2_on a3_on vdd_on 0 tank_core
Cload_p_on outp_on 0 40f
Cload_n_on outn_on 0 40f
Itest_on outn_on outp_on dc 0 ac 1

.control
set num_threads=1
save outp_off outn_off outp_on outn_on
op
ac lin 3001 1g 4g
let y_off = 1 / (v(outp_off) - v(outn_off))
let y_on = 1 / (v(outp_on) - v(outn_on))
let b_off = imag(y_off)
let b_on = imag(y_on)
let g_off_all = real(y_off)
let g_on_all = real(y_on)

* the susceptance rises through zero at each copy's resonance
meas ac f_off when b_off=0 rise=1
meas ac f_on when b_on=0 rise=1
meas ac g_off find g_off_all at=f_off
meas ac g_on find g_on_all at=f_on
let loop_gain = 1 - g_on / g_off
let freq_ghz = f_on / 1e9
let g_off_us = g_off * 1e6
let g_on_us = g_on * 1e6
print loop_gain freq_ghz g_off_us g_on_us
rusage time
.endc
.end
