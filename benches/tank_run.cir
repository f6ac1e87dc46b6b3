* tank core and detector from EN, with the coil and the buffer's input as load
* The trimmed bench sets band, amp, vctrl, t_en, c_buffer and the noise file, and includes this body.

* supply, bias, enable, control voltage and codes
.include controls.cir
Vtest test_en_src 0 {vdd}
Rtest test_en_src test_en 1k

* tank, core, bank and detector
Xcoil outp outn vdd coil
Xt outp outn ibias nbias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 vdd 0 tank_core
Xd outp outn nbias test_en det vdd 0 detector
Cdet det 0 5p

* buffer input stand-in, and the tank's own thermal noise as a seeded current
Cbufp outp 0 {c_buffer}
Cbufn outn 0 {c_buffer}
.model tank_noise filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
Anoise %id([outp outn]) tank_noise
