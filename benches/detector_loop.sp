* detector_loop: loop gain of the DET amplifier into the 5 pF tester load

* The loop is opened at both inputs of the amplifier (nodes FB and REF), since DET reaches REF too,
* through the balance resistors and the follower on VSF. A 1 F capacitor from the test source holds
* FB at the test voltage and a 1 F capacitor to ground holds REF, without moving the closed-loop
* operating point, which gives the forward gain A into the real load. A second copy in closed loop,
* driven by a test current at DET, gives the network's transfer H = (FB - REF)/DET with the real
* gates on its ends. The loop gain is A*H. Two operating points: DET near the bottom and the top
* of its range, set by a DC differential step on the tank nodes.
* Each copy has its own bias reference, tank sources and enable: the forward copy's DET swings
* by A volts for the 1 V test, and a shared bias line would carry that into the closed copy's H.

.param vtank={vdd-0.01} step_low=0.04 step_high=0.2

Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ven en 0 {vdd}

* one copy: bias reference as in the core (20 uA into a W=4 L=1 diode), enable from a CMOS driver,
* tank nodes at a DC differential step through 140 ohm a side
.subckt loop_copy outp outn det vdd vref en step=0
Xbias vref nbias bias_source
.include bias.cir
Xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Ren en test_en 1k
Vp p 0 {vtank+step}
Vn n 0 {vtank-step}
Rp p outp 140
Rn n outn 140
Xdut outp outn nbias test_en det vdd 0 detector
Cpin det 0 5p
.ends loop_copy

* low operating point
Xforward_low outp_fl outn_fl det_forward_low vdd vref en loop_copy step={step_low}
Cbreak_low xforward_low.xdut.fb test_low 1
Chold_low xforward_low.xdut.ref 0 1
Vtest_low test_low 0 dc 0 ac 1
Xclosed_low outp_cl outn_cl det_closed_low vdd vref en loop_copy step={step_low}
Iinject_low 0 det_closed_low dc 0 ac 1u

* high operating point
Xforward_high outp_fh outn_fh det_forward_high vdd vref en loop_copy step={step_high}
Cbreak_high xforward_high.xdut.fb test_high 1
Chold_high xforward_high.xdut.ref 0 1
Vtest_high test_high 0 dc 0 ac 1
Xclosed_high outp_ch outn_ch det_closed_high vdd vref en loop_copy step={step_high}
Iinject_high 0 det_closed_high dc 0 ac 1u

.control
set num_threads=1
op
let det_low = v(det_forward_low)
let det_high = v(det_forward_high)
print det_low det_high
ac dec 50 10k 1g
let loop_low = -v(det_forward_low)/v(test_low)*(v(xclosed_low.xdut.fb)-v(xclosed_low.xdut.ref))/v(det_closed_low)
let loop_high = -v(det_forward_high)/v(test_high)*(v(xclosed_high.xdut.fb)-v(xclosed_high.xdut.ref))/v(det_closed_high)
let mag_low = db(loop_low)
let mag_high = db(loop_high)
let phase_low = 180/pi*cph(loop_low)
let phase_high = 180/pi*cph(loop_high)
meas ac dc_gain_low find mag_low at=10k
meas ac dc_gain_high find mag_high at=10k
meas ac ugf_low when mag_low=0 fall=1
meas ac ugf_high when mag_high=0 fall=1
meas ac phase_at_ugf_low find phase_low at=ugf_low
meas ac phase_at_ugf_high find phase_high at=ugf_high
let margin_low = 180 + phase_at_ugf_low
let margin_high = 180 + phase_at_ugf_high
let loop_gain_db = min(dc_gain_low, dc_gain_high)
let phase_margin_deg = min(margin_low, margin_high)
let unity_gain_mhz = max(ugf_low, ugf_high)/1e6
print margin_low margin_high loop_gain_db
print phase_margin_deg unity_gain_mhz
rusage time
.endc
.end
