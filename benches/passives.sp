* passives: MIM unit and LSB capacitance and the coil's Q at the corner
.include ../build/tank/coil.spice
* the bank unit of 5.3 um on a side
.param unit_um=5.3

* a bank unit alone, and an LSB as two units in series across the tank
Xunit u 0 sky130_fd_pr__cap_mim_m3_1 W={unit_um} L={unit_um} MF=1
Vunit u 0 dc 0 ac 1
Xlsb_p p mid sky130_fd_pr__cap_mim_m3_1 W={unit_um} L={unit_um} MF=1
Xlsb_n n mid sky130_fd_pr__cap_mim_m3_1 W={unit_um} L={unit_um} MF=1
Vlsb p n dc 0 ac 1
Rlsb n 0 1g

* the coil driven differentially, centre tap on the supply
Vtap tap 0 {vdd}
Xcoil cp cn tap coil
Icp 0 cp dc 0 ac 1
Icn cn 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.5e9 2.5e9
let unit_ff = -imag(i(vunit)) / (2 * pi * 2.5e9) * 1e15
let lsb_ff = -imag(i(vlsb)) / (2 * pi * 2.5e9) * 1e15
let z = v(cp) - v(cn)
let coil_nh = imag(z) / (2 * pi * 2.5e9) * 1e9
let coil_q = imag(z) / real(z)
print unit_ff lsb_ff coil_nh coil_q
rusage time
.endc
.end
