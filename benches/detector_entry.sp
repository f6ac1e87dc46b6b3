* detector_entry: test-mode entry with the tank already swinging, as the tester's procedure enters it
* The tank swings from 0 ns with TEST_EN low; TEST_EN rises at t_edge, and the tester reads DET 300 ns later.

.param vtank={vdd-0.01} ripple={0.0095*amplitude_vppd} fosc=2.5g t_edge=60n t_end=760n
.csparam t_edge={t_edge}
.csparam t_end={t_end}
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* bias reference as in the core: IBIAS through the core's 2-square resistor into its W=4 L=1 diode, with the
* gate of its mirror (M2) beside it, so that the node carries the core's own capacitance and current; both hang from
* their own supply, so that Vdd feeds the detector alone
Xbias vref ibias bias_source
.include bias.cir
Xr1 nbias ibias 0 sky130_fd_pr__res_high_po w=0.35 l=2 mult=1 m=1
Xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xmirror vref nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* TEST_EN from a CMOS driver through 1 kohm, rising in 100 ps at t_edge
Ven en 0 pwl(0 0 {t_edge} 0 {t_edge + 100p} {vdd})
Ren en test_en 1k

* tank as in the detector bench: 140 ohm a side, 2f common-mode ripple with 0.4 of its peak on each side's peak
Vcm cm 0 {vtank}
Vripple ripple cm sin(0 {ripple} {2*fosc} 0 0 -24)
Vplus splus ripple sin(0 {amplitude_vppd/4} {fosc} 0 0 0)
Vminus sminus ripple sin(0 {-amplitude_vppd/4} {fosc} 0 0 0)
Rplus splus outp 140
Rminus sminus outn 140

Xdut outp outn nbias test_en det vdd 0 detector
Cpin det 0 5p

.control
set num_threads=1
save det nbias xdut.vs xdut.vr vdd#branch
let t_final = t_end - 10n
let t_read = t_edge + 300n
let t_before = t_edge - 10n
tran 10p $&t_end 0 10p
* the settled value: DET averaged over the last 10 ns of the run, 700 ns after the edge
meas tran det_final avg v(det) from=$&t_final to=$&t_end
* DET as the tester reads it, 300 ns after the edge
meas tran det_read find v(det) at=$&t_read
meas tran nbias_before avg v(nbias) from=$&t_before to=$&t_edge
meas tran nbias_least min v(nbias) from=$&t_edge to=$&t_end
meas tran nbias_most max v(nbias) from=$&t_edge to=$&t_end
* the detector's supply current with TEST_EN low, over the 10 ns before the edge
meas tran idle avg i(vdd) from=$&t_before to=$&t_edge
meas tran vs_peak max v(xdut.vs) from=$&t_edge to=$&t_end
meas tran vr_peak max v(xdut.vr) from=$&t_edge to=$&t_end
* entry_settle_ns: the last time after the edge that DET lies outside det_final +- 1 mV, from the edge; every
* time point at most 10 ps apart; a DET outside the band at the end of the run reads 700
let after = time ge (t_edge)
let outside = after * (abs(v(det) - det_final) gt 1m)
let entry_settle_ns = 1e9*(vecmax(time*outside) - t_edge)
let entry_settle_ns = entry_settle_ns * (entry_settle_ns gt 0)
let read_error_mv = 1000*abs(det_read - det_final)
* the bias line's largest excursion from its value before the edge, either way
let nbias_down = nbias_before - nbias_least
let nbias_up = nbias_most - nbias_before
let nbias_step_mv = 1000*(nbias_down * (nbias_down ge nbias_up) + nbias_up * (nbias_up gt nbias_down))
let hold_peak_v = vs_peak * (vs_peak ge vr_peak) + vr_peak * (vr_peak gt vs_peak)
* the hold nodes' least room under the supply after the edge
let hold_headroom_mv = 1000*(supply - hold_peak_v)
let idle_ua = -1e6*idle
print det_final det_read read_error_mv
print nbias_step_mv hold_peak_v hold_headroom_mv idle_ua
print entry_settle_ns
rusage time
.endc
.end
