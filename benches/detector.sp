* detector: DET reading of a known 2.5 GHz tank swing, converted back to Vppd

* stated transfer DET = det_v0 + det_k * Vppd, fitted once at tt
.include detector_transfer.spice

* tank: DC at the coil's IR drop, 2f common-mode ripple growing with the swing, 140 ohm per side
* ripple of 9.5 mV peak per Vppd, whose phase puts 0.4 of its peak on top of each side's peak, as the drawn
* core gives in the trimmed bench at tt (band 12, AMP 2: 6.3 mV peak at 0.68 Vppd, +2.9 mV at OUTP's peaks)
* and at ss_cold (0.33 of the peak at the peaks). The first cut drove the whole peak onto the peaks, so its
* fitted line read the tank about 2% low.
.param vtank={vdd-0.01} ripple={0.0095*amplitude_vppd} fosc=2.5g
.csparam vppd_true={amplitude_vppd}
.csparam v0={det_v0}
.csparam k={det_k}

Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* bias reference as in the core: 20 uA into a W=4 L=1 diode
Xbias vref nbias bias_source
.include bias.cir
Xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* test enable from a CMOS driver
Ven en 0 {vdd}
Ren en test_en 1k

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
save det vdd#branch
tran 10p 200n 0 10p
* final value: DET averaged over the last 10 ns of the run
meas tran det_v avg v(det) from=190n to=200n
meas tran det_early avg v(det) from=150n to=160n
meas tran idd avg i(vdd) from=190n to=200n
* settle_ns: the last time DET is outside det_v +- 1 mV, from the bench start (t = 0, the tank
* swing starting from rest). Every time point at most 10 ps apart; a DET still outside the band
* at the end of the run reads 200.
let outside = abs(v(det) - det_v) gt 1m
let settle_ns = 1e9*vecmax(time*outside)
let vppd_read = (det_v - v0)/k
let error_pct = 100*abs(vppd_read - vppd_true)/vppd_true
let settle_mv = 1000*abs(det_v - det_early)
let supply_ua = -1e6*idd
print det_v vppd_read settle_mv supply_ua
print settle_ns
print error_pct
rusage time
.endc
.end
