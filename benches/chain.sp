* chain: the whole VCO counted by the counter RTL over the shortest window
.include ../spice/tank_core.spice
.include ../spice/vco.spice
.include ../build/tank/coil.spice
.param band=16 amp=8 vctrl=0.9

* supply, bias, enable, control voltage and codes
.param t_en=2n
.include controls.cir
* test mode from 2 ns; the counter resets from REFCLK's first edge with CK_DIV still stopped
Vtest test_en_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rtest test_en_src test_en 1k

* the whole VCO with the tester's loads
Xvco vdd 0 ibias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 test_en ck_out ck_div det vco
Cdet det 0 5p
Cck ck_out 0 20f

* the tank's thermal noise starts the oscillation: 6.9 pA/rtHz across the tank from the trimmed bench's .noise run
* at tt, as a seeded Gaussian current in 10 ps steps (sigma = density / sqrt(2 * 10 ps))
Inoise xvco.outp xvco.outn dc 0 trrandom(2 10p 0 {noise_sigma})
.param noise_sigma=1.54u

* reference clock: 156.25 MHz through 50 ohm with 50 ps edges
Vref refclk_src 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Rref refclk_src refclk 50
Cref refclk 0 10f

* counter RTL in Icarus, with bridges of set delays; WIN = 0 is the 16-cycle window
* one threshold: a band between two would pass through unknown, which Verilog takes as a second edge
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20p t_fall=20p
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter.vvp"]
Vwin win 0 0
Ain [refclk ck_div test_en win win] [d_refclk d_ck_div d_test_en d_win1 d_win0] to_logic
Acounter [d_refclk d_ck_div d_test_en d_win1 d_win0]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 d_valid] counter_rtl
Aout [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 d_valid]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid] to_level

.control
set num_threads=1
save xvco.outp xvco.outn det vdd#branch ck_div valid q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 4p 240n 0 4p
let vd = xvco.outp - xvco.outn
let count = q0 + 2*q1 + 4*q2 + 8*q3 + 16*q4 + 32*q5 + 64*q6 + 128*q7 + 256*q8 + 512*q9 + 1024*q10 + 2048*q11 + 4096*q12 + 8192*q13 + 16384*q14 + 32768*q15
set wr_singlescale
set wr_vecnames
let supply = -vdd#branch
wrdata chain.txt vd ck_div valid count det supply
rusage time
.endc
.end
