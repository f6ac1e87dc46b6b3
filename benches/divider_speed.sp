* divider_speed: the divider alone at 3.0 GHz, started from a supply ramp
.param fck=3e9
.param tedge=40p

* supply ramp through a small resistance, divider current sensed apart
Vsup vsup 0 pwl(0 0 2n {vdd})
Rsup vsup vdd 1
Vdiv vdd vdd_div 0

* clock: 40 ps edges through two kit inverters, as from the buffer
Vck ck0 0 pulse(0 {vdd} 3n {tedge} {tedge} {0.5/fck-tedge} {1/fck})
XMp1 ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
XMn1 ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
XMp2 ck ck1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad='10*0.29' as='10*0.29' pd='2*(10+0.29)' ps='2*(10+0.29)'
XMn2 ck ck1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
Cck ck 0 20f

Xdiv ck ck_div vdd_div 0 divider
* PFD and counter clock pins with wiring
Cdiv ck_div 0 10f

.save v(vdd) v(ck) v(ck_div) i(vdiv)
.tran 5p 25n

.control
set num_threads=1
run
let n = length(v(vdd))
let vfin = v(vdd)[n-1]
let vh = 0.5*vfin

* sentinels: a failed meas would keep the old value
let tc1 = -1
let tc2 = -1
let tr2 = -1
let tr3 = -1
let tr4 = -1
let tf3 = -1
meas tran tc1 when v(ck)=$&vh rise=20
meas tran tc2 when v(ck)=$&vh rise=36
meas tran tr2 when v(ck_div)=$&vh rise=2
meas tran tr3 when v(ck_div)=$&vh rise=3
meas tran tr4 when v(ck_div)=$&vh rise=4
meas tran tf3 when v(ck_div)=$&vh fall=1 td=$&tr3
let ck_div_mhz = 0
let ck_mhz = 0
let ratio = 0
let duty_pct = 0
let idd_div_ua = 0
let div_ok = 0
if tc1 < 0 or tc2 < 0 or tr2 < 0 or tr3 < 0 or tr4 < 0 or tf3 < 0
  echo "CK or CK_DIV stopped: a measure failed"
else
  meas tran vhi max v(ck_div) from=$&tr2 to=$&tr4
  meas tran vlo min v(ck_div) from=$&tr2 to=$&tr4
  meas tran ckhi max v(ck) from=$&tr2 to=$&tr4
  meas tran cklo min v(ck) from=$&tr2 to=$&tr4
  meas tran idiv avg i(vdiv) from=$&tr2 to=$&tr4
  let ck_div_mhz = 2/(tr4-tr2)/1e6
  let ck_mhz = 16/(tc2-tc1)/1e6
  let ratio = ck_mhz/ck_div_mhz
  let duty_pct = 100*(tf3-tr3)/(tr4-tr3)
  let idd_div_ua = 1e6*idiv
  * divides by 16, evenly, rail to rail, from a rail-to-rail clock
  let div_ok = 1
  if abs(ratio-16) > 0.05 or abs((tr4-tr3)-(tr3-tr2)) > 20e-12
    let div_ok = 0
  end
  if ckhi < 0.9*vfin or cklo > 0.1*vfin or vhi < 0.9*vfin or vlo > 0.1*vfin
    let div_ok = 0
  end
end
print ck_div_mhz
print ck_mhz
print ratio
print duty_pct
print idd_div_ua
print div_ok
rusage time
.endc
.end
