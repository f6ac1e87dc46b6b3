* buffer_startup: buffer and divider from a supply ramp, 0.48 Vppd at 3.0 GHz in
.param fin=3e9
.param vppd=0.48
.param tramp=10n

* supply ramp through a small resistance, block currents sensed apart
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Rsup vsup vdd 1
Vbuf vdd vdd_buf 0
Vdiv vdd vdd_div 0
* carries tramp into the control block
Vramp ramp_end 0 {tramp}

* tank stand-in: OUTP and OUTN centred on the coil tap (VDD), 140 ohm each
Vp srcp vdd sin(0 {vppd/4} {fin})
Vn srcn vdd sin(0 {-vppd/4} {fin})
Rp srcp outp 140
Rn srcn outn 140

Xbuf outp outn ck_out vdd_buf 0 buffer
* CK_OUT pin and wiring
Cpin ck_out 0 20f
Xdiv ck_out ck_div vdd_div 0 divider
* PFD and counter clock pins with wiring
Cdiv ck_div 0 10f

.save v(ramp_end) v(vdd) v(outp) v(outn) v(ck_out) v(ck_div) i(vbuf) i(vdiv)
.tran 5p 34n

* settle_ns: time from the end of the supply ramp to the start of the first
* half-cycle of CK_OUT after which every half-cycle reaches the rail (highs
* above 0.9 VDD, lows below 0.1 VDD, none longer than an input period) to the
* end of the run. Half-cycles are cut at the VDD/2 crossings. It reads 0 if
* CK_OUT is already there when the ramp ends; start_ns is the same instant
* counted from the start of the ramp.
.control
set num_threads=1
run
let n = length(v(vdd))
let vfin = v(vdd)[n-1]
let vh = 0.5*vfin
let vtop = 0.9*vfin
let vbot = 0.1*vfin
let tend = time[n-1]
let tramp = v(ramp_end)[0]
let fail = 0

* input period, from the differential input late in the run
let vin = v(outp) - v(outn)
let tp1 = -1
let tp2 = -1
meas tran tp1 when vin=0 rise=1 td=20n
meas tran tp2 when vin=0 rise=11 td=20n
let tin = (tp2 - tp1)/10
if tp1 < 0 or tp2 < 0
  let fail = 1
  let tin = 1
end

* count the VDD/2 crossings so that no meas runs past the last one
let above = v(ck_out) gt vh
let steps = abs(above[1,n-1] - above[0,n-2])
let ncross = mean(steps)*length(steps)

* judge each whole half-cycle
let tfirst = -1
meas tran tfirst when v(ck_out)=$&vh cross=1
let tgood = tfirst
let ngood = 0
let tlast = 0
let k = 1
while k < ncross - 1
  let kn = k + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(ck_out)=$&vh cross=$&k
  meas tran tb when v(ck_out)=$&vh cross=$&kn
  if ta < 0 or tb < 0
    let fail = 1
    break
  end
  meas tran segmax max v(ck_out) from=$&ta to=$&tb
  meas tran segmin min v(ck_out) from=$&ta to=$&tb
  let ok = 1
  if segmax - vh > vh - segmin
    if segmax < vtop
      let ok = 0
    end
  else
    if segmin > vbot
      let ok = 0
    end
  end
  if tb - ta > tin
    let ok = 0
  end
  if ok < 1
    let tgood = tb
    let ngood = 0
  else
    let ngood = ngood + 1
  end
  let tlast = tb
  let k = k + 1
end
echo "half-cycles: $&ncross crossings, $&ngood good at the end"
* still switching at the end, and for at least 10 ns after settling
if tgood < 0 or tlast < tend - 1e-9 or tgood > tend - 10e-9
  let fail = 1
end
let start_ns = 1e9*tgood
let settle_ns = 1e9*(tgood - tramp)
if settle_ns < 0
  let settle_ns = 0
end
if fail > 0
  echo "CK_OUT never switches rail to rail to the end of the run"
  let settle_ns = 1e3
end

* duty over ten cycles, divided clock and currents over the last 34 input
* periods (two CK_DIV periods and a margin)
let tw = tend - 34*tin
let tr1 = -1
let tr11 = -1
let td1 = -1
let td2 = -1
meas tran tr1 when v(ck_out)=$&vh rise=1 td=$&tw
meas tran tr11 when v(ck_out)=$&vh rise=11 td=$&tw
meas tran td1 when v(ck_div)=$&vh rise=1 td=$&tw
meas tran td2 when v(ck_div)=$&vh rise=2 td=$&tw
meas tran ibuf avg i(vbuf) from=$&tw to=$&tend
meas tran idiv avg i(vdiv) from=$&tw to=$&tend
let thigh = 0
let k = 1
while k < 11
  let trk = -1
  let tfk = -1
  meas tran trk when v(ck_out)=$&vh rise=$&k td=$&tw
  meas tran tfk when v(ck_out)=$&vh fall=$&k td=$&tr1
  if trk < 0 or tfk < 0
    let fail = 1
    break
  end
  let thigh = thigh + tfk - trk
  let k = k + 1
end
if tr1 < 0 or tr11 < 0 or td1 < 0 or td2 < 0 or fail > 0
  echo "a duty or frequency measure failed"
  let duty_pct = 0
  let ck_div_mhz = 0
else
  let duty_pct = 100*thigh/(tr11 - tr1)
  let ck_div_mhz = 1e-6/(td2 - td1)
end
let ibuf_ua = 1e6*ibuf
let idiv_ua = 1e6*idiv
print settle_ns
print start_ns
print duty_pct
print ck_div_mhz
print ibuf_ua
print idiv_ua
rusage time
.endc
.end
