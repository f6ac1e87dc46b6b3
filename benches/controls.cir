* supply, bias, enable, control voltage and codes, each from a source through a resistance
* The including deck sets band, amp, vctrl and t_en.

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Xbias vdd ibias bias_source
.include bias.cir
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
Ren en_src en 1k
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 1k

* codes, a bit each
.param bit(code, k) = {floor(code / pwr(2, k)) - 2 * floor(code / pwr(2, k + 1))}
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

