* tail_dac: the tail current at every AMP code, with the drains held at the supply
.include bias.cir
.param band=8
.csparam high = {vdd}

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Xbias vdd ibias bias_source
Ven en 0 {vdd}
Vctrl vctrl 0 0.9
Vb0 b0 0 {vdd * (band - 2 * floor(band / 2))}
Vb1 b1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vb2 b2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vb3 b3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vb4 b4 0 {vdd * floor(band / 16)}
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Vip vdd outp 0
Vin vdd outn 0
Xdut outp outn ibias nbias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 vdd 0 tank_core

.control
set num_threads=1
let tail_ua = vector(16)
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level = high * bit0
  alter va0 dc = $&level
  let level = high * bit1
  alter va1 dc = $&level
  let level = high * bit2
  alter va2 dc = $&level
  let level = high * bit3
  alter va3 dc = $&level
  op
  let tail_ua[code] = 1e6 * (vip#branch + vin#branch)
  destroy
  let code = code + 1
end
let above = tail_ua[1,15]
let below = tail_ua[0,14]
let steps_pct = 100 * (above / below - 1)
let step_max_pct = vecmax(steps_pct)
let step_min_pct = vecmin(steps_pct)
let step_msb_pct = 100 * (tail_ua[8] / tail_ua[7] - 1)
let tail_code0_ua = tail_ua[0]
let tail_code15_ua = tail_ua[15]
print step_max_pct step_min_pct step_msb_pct tail_code0_ua tail_code15_ua
rusage time
.endc
.end
