# lovat-tank

lovat-tank is the 2.5 GHz LC VCO of the clock multiplier in a 2.5 Gb/s optical transceiver, on SKY130 at 1.71 to
1.89 V and 0 to 85 C. A 3 nH centre-tapped coil resonates with a 5-bit switched MIM bank and a MOS varactor, and an
NMOS cross-coupled pair with a trimmed tail current keeps it oscillating. A self-biased buffer turns the tank swing
into a CMOS clock for a TSPC divide-by-16, whose 156.25 MHz output goes to the PLL's phase detector and to an
on-chip counter. In test mode the tester reads that counter and a peak detector on an analog pin, and picks the
band and amplitude codes.

```
        VDD                                      TEST_EN WIN[1:0] REFCLK
         |                                             |      |      |
      [coil]  PLUS=OUTP  MINUS=OUTN  TAP=VDD          +------------------+
         |                                            | counter (SV)     |--> COUNT[15:0], COUNT_VALID
   OUTP ===== OUTN ----> [buffer] --> CK_OUT --> [TSPC /16] --> CK_DIV ---^
    |  |
    |  +--> [detector] --> DET (test pin, 5 pF)
 [tank_core: core (pair, tail DAC) + bank (MIM bits, varactor)]
    |      ^ BAND[4:0]  AMP[3:0]  VCTRL  EN  IBIAS
   VSS
```

The detector is what sets the design apart. Its two weak-inversion rectifiers are referred to a replica run at
2.5 times their current density, with the replica's gate on the drains' DC. The rectified voltage then follows
the amplitude less a term in n V_T, and the replica's n V_T ln 2.5 cancels that term's drift with temperature at
the 0.6 Vppd target, with IBIAS rising 0.5 %/K. Two followers in p-wells of their own, body on source, carry the
hold nodes to a gain-3 difference amplifier, and two balance resistors give both followers the same current at
every swing, so that their Vgs cancel at every corner; one straight transfer line, fitted once at typical, holds
over the corners.

The detector takes its own bias leg from the core's NBIAS: one small mirror, always on, feeds the detector's bias
line NB in test mode, so nothing that TEST_EN switches hangs on the core's tail reference. With TEST_EN low the
detector's supply VDDF is off, and NB, the hold nodes VS and VR and the replica's gate are held low, the last
switched apart from the tank's midpoint; the detector then draws only the leg, about half of IBIAS (7.8 to 12.8 uA
at the three corners). When TEST_EN rises every node comes up from below, so that DET settles in about 70 to
120 ns, NBIAS moves about 1 mV and no node rises above the supply (rows detector_entry_* and entry_*). In test mode
the detector draws 268 to 443 uA at 0.6 Vppd at the three corners. These figures come from the CI run named under
Results.

## The core and its bias

The tail is mirrored from IBIAS, which the PLL's bias block delivers at 20 uA at 27 C, rising 0.5 %/K (17.3 uA at
0 C, 25.8 uA at 85 C; `benches/bias.cir`, which every bench includes). The coil's series resistance rises 33% from 0
to 85 C and the pair's gm/Id falls with V_T, so with a fixed IBIAS a fixed code swung 1.7 times less at 85 C than at
0 C; with the coefficient the drawn core at the held codes swings 1.003, 1.015 and 0.965 times as much at 85 C as at 0
C at tt, ss_cold and ff_hot (rows swing_ratio_* of `signoff/tank_core.toml`, in the CI run named under Results). A reference of 8 uA segments
sets the tail diode's current: 56 uA, 8 uA more for each step of BAND[4:2] so that the tail follows the coil's loss
across the bands, and two segments decoded from BAND[4:3] with a NAND each, 16 uA at bands 0 to 7 and 32 uA at bands
24 to 31, which keep the start-up loop gain at bands 0 and 31 at 2 or more at the held codes at each corner and at
ss with 85 C (rows startup_gain_*) without taking current from any other band. The tail is 15 fixed units and a DAC of 1, 2 and 4 units on AMP[2:0];
AMP3 switches off M5b, part of the tail diode, so that codes 8 to 15 repeat codes 0 to 7 at 1.54 to 1.56 times the unit.
Every step is 4.7 to 6.6% of the current at the three corners at bands 0, 16 and 28, at least 1.2% in each of
10 mismatch samples, and the 16 codes span 2.3 times the current (`benches/tail_dac.sp`; `signoff sim
signoff/tank_core.toml tail_dac --at band=0,16,28 --samples 10` on the drawn core with M5b at W 4.9).

## Trim

The tester raises EN, then TEST_EN four REFCLK cycles later, sets WIN to 2 (1024 REFCLK cycles of 6.4 ns, so 1024
counts is 2.5 GHz and one count 2.44 MHz), holds VCTRL at 0.9 V, and reads DET 300 ns after each change of code. It
first steps AMP up from 0 on band 16 until DET reads 0.6 Vppd through the
detector's stated line, DET = 0.0059 V + 0.5214 Vppd (`benches/detector_transfer.spice`, fitted by
`lovat/fit_detector.py` on the typical schematic at 0, 27 and 85 C over 0.5 to 0.7 Vppd), and keeps whichever of that code and the one
below reads nearer 0.6 Vppd; that code is the scan code, so the scan runs near the target swing. It reads the count
of every band at the scan code, discarding the first window after each change, and takes the band whose count lies
nearest the target; a band that reads 0 is not oscillating. The target is corrected for the tester's temperature,
2.5 GHz + 0.4 MHz/K x (42.5 C - test temperature) (2.5062 GHz at 27 C, 2.4830 GHz at 85 C), so that the band's
f(0.9 V) sits in the middle of its 0 to 85 C drift, frequency falling as temperature rises. It then trims AMP on
that band by the same rule; frequency moves with amplitude, so the tester reads the band's neighbours at the trimmed
code and moves to a nearer one, trimming AMP again, until the band is the nearest of the three. The trim stops with
an error naming the band and its reading when no band reaches the target (the highest-frequency oscillating band
counts below it, or the lowest above it), when DET reads above 0.6 Vppd at AMP 0, or when AMP never reaches it.

The procedure is `lovat/tester.py`. It drives the model and the counter RTL in Icarus through cocotb
(`lovat/tester_cocotb.py`, `model/tester_top.sv`), and its tests run it on band tables typed from `doc/bands.rst`
with the model 0.2% high and low and the count rounded either way. `make trim CORNER=ff TEMP=85` makes the block
simulations of that corner at the test temperature (`TEST_TEMP`, 27 C by default), runs the procedure on that model,
and then runs the whole VCO on transistors (the drawn core, extracted) at TEMP with the chosen codes, printing the
codes, the counts, DET and the transistors' frequency and amplitude against the model's (from a second model at
TEMP where the two temperatures differ). It gives the other blocks as schematics without signoff's estimated wire loads, so
its figures differ slightly from the trimmed bench's.

## The model

`model/lovat_vco.sv` is a real-number model of the tank. Its parameter file comes from block simulations at one
corner (`lovat/characterise.py`), which each bench that uses the model (model, trimmed, counter_bench,
phase_noise and entry) makes in its own run folder: nothing is shared between benches or kept between runs, and a mismatch
sample makes all of its runs with mismatch on. A differential sine whose amplitude steps from 0.1 to 1.1 Vppd
drives the tank's nodes and gives the first-harmonic capacitance C and conductance G at every step. One run has
the drawn core with the detector, the buffer and the divider on it; the others have the core alone, and the loads
come in as the difference at the same codes, since the drive holds the nodes whatever hangs on them. The core alone
gives seven control voltages, each bank bit alone and taken off band 31, the pair at AMP 0 and 15 on bands 0 and
31 (tail groups 0 and 7, so the pair is characterised from the least to the largest tail current), and C's slope
with frequency from a second drive frequency. Operating points of the core alone give the tail current at every
code, the detector alone gives DET at seven swings, and an AC run gives the coil's L and R. Every deck takes IBIAS
from `benches/bias.cir`; with a test temperature (the tester's) every deck sets it right after the corner's header,
and the parameter file's first line names the temperature used. The model then sums C and G over the bits that are
on, less a coupling c_i c_j for each pair of bits on (the bits give a few fF less together than alone), adds the
pair's change with tail current, solves Im(Y) = 0 on the coil for frequency and Re(Y) = 0 for the swing, together,
and gives CK_DIV at f/16 and DET through the detector's own transfer with its time constant. Below the start-up
code it gives no oscillation, so CK_DIV stops and DET sits at its floor. Above the top level of swing, or at a
tail current or control voltage outside those characterised, it stops with `$fatal` naming the band, AMP code,
control and the swing or current, which `lovat.model` raises as ModelError. A nominal set of block runs is eight
ngspice runs (the core's 25 drive cases in two of them); a mismatch sample makes the same set. A set alone took
0.47 CPU-minutes at tt (`/usr/bin/time -v`, with other simulations running beside it), and the model bench at tt with its 10 samples
took 8.9 CPU-minutes in all on a loaded one (`signoff sim signoff/vco.toml model --corner tt`).

## Results

The figures below come from the whole `signoff run` of `.ci/run` on a fresh clone of commit 49bf403 with an empty
HOME, on 8 cores on 2026-12-26 (the run on d9f4aff, the same circuit, gave the same figures) (`build/signoff/vco/spec/table.md` and `build/signoff/tank_core/spec/table.md`),
and are the worst case over tt, ss_cold and ff_hot unless a row names its crossing. Both configurations end SIGNOFF
PASS. "Extracted" means that the run simulated tank_core as Magic extracted it from its layout, with the buffer,
divider and detector as schematics with junction areas and estimated wire loads. "Schematic" means a bench of a
schematic block alone, and "model" the real-number model with its parameters from the bench's own block runs at
the same corner. The trimmed bench plays the tester at 27 C on the model and holds the chosen codes at the corner's
own temperature; rows that name a test temperature of 85 C trim there and hold the codes at 0 C.
`doc/datasheet.rst`, written by `make datasheet` from the same run, gives every row at each corner.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| start-up to 90% after EN, bands 0 and 31 | at most 100 ns | 9.93 ns | ff_hot | extracted |
| top of band 0 over 0.3 to 1.5 V | at least 2.70 GHz | 2.965 GHz | ss_cold | extracted |
| bottom of band 31 over 0.3 to 1.5 V | at most 2.30 GHz | 2.214 GHz | ff_hot | extracted |
| overlap of bands 15 and 16 | at least 30% | 70.9% | ss_cold | extracted |
| overlap of every adjacent pair | at least 30% | 59.1% | ss_cold | model |
| overlap of every adjacent pair, bank with mismatch, 10 samples | at least 30% | 61.2% | tt, sample 7 | model |
| least amplitude at the held codes | at least 0.48 Vppd | 0.536 Vppd | ff_hot | extracted |
| greatest amplitude at the held codes | at most 0.72 Vppd | 0.643 Vppd | ss_cold | extracted |
| stress across any two terminals of a core device | at most 2.1 V | 2.039 V | ff_hot | extracted |
| power, all blocks and the bias input | at most 12 mW | 4.57 mW | tt | extracted core, other blocks schematic |
| model frequency against the transistors, bands 0, 15, 16 and 31 at 0.3 and 1.5 V and the scan code | at most 0.5% | 0.200% | ff_hot | model against extracted |
| detector error, 0.4 to 0.9 Vppd | at most 10% | 4.50% | ff_hot, 0.4 Vppd | schematic |
| detector error with mismatch, 10 samples | at most 10% | 7.94% | tt, 0.4 Vppd, sample 8 | schematic |
| detector amplifier phase margin into 5 pF | at least 60 deg | 72.1 deg | ff_hot | schematic |
| DET settles within 1 mV into 5 pF (project row) | at most 100 ns | 65.7 ns | ss_cold, 0.9 Vppd | schematic |
| DET within 1 mV after TEST_EN rises into a steady swing (project row) | at most 300 ns | 121.3 ns | ss_cold, 0.2 Vppd | schematic |
| NBIAS's excursion after TEST_EN rises (project row) | at most 2 mV | 1.06 mV | ff_hot, 0.2 Vppd | schematic |
| VS and VR under the supply after TEST_EN rises (project row) | at least 0 mV | 599 mV | ff_hot, 0.9 Vppd | schematic |
| whole VCO through the procedure's entry: DET within 1 mV after TEST_EN (project row) | at most 300 ns | 120.6 ns | ss_cold | extracted core, other blocks schematic |
| the procedure trims on that first reading (project row) | 1 | 1 at each corner | | model, first reading extracted |
| buffer start-up after the supply ramp | at most 100 ns | 0.68 ns | ss_cold | schematic |
| counter reading against f/16, 16-cycle window | at most 1 count | 0.50 count | tt | extracted core, other blocks schematic, counter RTL |
| counter's self-checking bench around the model | no failure | 0 | | counter RTL and model |
| counter outputs unknown after reset with CK_DIV stopped | none | 0 | | counter RTL in Icarus |
| counter's setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.430 and 0.098 ns | | routed counter (ORFS) |
| counter's detailed-route violations | none | 0 | | routed counter (ORFS) |
| phase noise at 1 MHz (stretch, an estimate of the tank's own term) | at most -102 dBc/Hz | -117.1 dBc/Hz | tt | .noise and model |
| KVCO spread over the bands centred within 2.30 to 2.70 GHz (stretch) | at most 2 | 1.56 | tt | model |
| control room either side of 0.9 V, in band steps (project row) | at least 1.2 | 1.82 | ff_hot | extracted |
| the chosen band's neighbours bracket 2.5 GHz (project row) | at least 0 MHz | 3.32 MHz | ff_hot | extracted |
| the chosen band reaches 2.5 GHz (project row) | at least 0 MHz | 36.9 MHz | ff_hot | extracted |
| AMP code that the trim chooses (project row) | at most 13 | 13 | ss_cold | model |
| ss, 1.71 V, 85 C, R/C high, tested at 27 C: least and greatest amplitude | 0.48 to 0.72 Vppd | 0.588 and 0.668 Vppd | | extracted |
| the same: AMP code, and control room in band steps | at most 13, at least 1.2 | 13 and 1.53 | | model, extracted |
| ff, 1.71 V, 85 C, R/C low, tested at 27 C: least and greatest amplitude | 0.48 to 0.72 Vppd | 0.545 and 0.611 Vppd | | extracted |
| ss, 1.71 V, 0 C, R/C high, tested at 85 C: amplitude, reach, AMP code | 0.48 to 0.72 Vppd, at least 0 MHz, at most 13 | 0.570 and 0.643 Vppd, 57.7 MHz, 13 | | extracted, model |
| ff, 1.89 V, 0 C, R/C low, tested at 85 C: amplitude and reach | 0.48 to 0.72 Vppd, at least 0 MHz | 0.586 and 0.647 Vppd, 39.4 MHz | | extracted |
| DET settling at ss, 1.71 V, 85 C (project row) | at most 100 ns | 77.3 ns | 0.9 Vppd | schematic |
| tank_core alone: start-up loop gain at bands 0 and 31 at the held codes | at least 2 | 2.40, 2.56, 2.11; 2.19 | tt, ss_cold, ff_hot; ss at 85 C | extracted |
| tank_core alone: swing at 85 C over swing at 0 C at the held codes | 0.85 to 1.15 | 1.003, 1.015, 0.965 | tt, ss_cold, ff_hot | extracted |
| tank_core alone: largest step of the tail DAC | at most 7% | 6.64% | ff_hot | extracted |
| the same with mismatch, least step, 10 samples | at least 0.5% | 1.21% | ss_cold, band 0, sample 6 | extracted |

The tester's procedure on the model at 27 C chose band 12 and AMP 7 at tt, band 10 and AMP 13 at ss_cold and band
16 and AMP 1 at ff_hot (scan codes 7, 12 and 1); tested at 85 C it chose band 10 and AMP 13 for ss, 1.71 V, R/C
high and band 16 and AMP 2 for ff, 1.89 V, R/C low. At ss_cold the trim thus uses the highest code that the row
amp_code_in_hand allows, with two codes above it. Every amplitude row keeps 0.05 Vppd to spare at both ends of the
window. DET, through its stated line, read the transistors' tank within 0.28 to 2.25% (low) at every trimmed point of
the run. The model's frequency lies within 0.193 to 0.200% of the transistors and its amplitude within 0.62 to 1.03%
at the three corners. The detector's mismatch row reads 7.94% where the run on 3ba4fe7 read 4.86%: the detector's
device list changed, so its 10 samples fall on other draws; over 100 samples at 0.4 Vppd its sigma is 2.19%, and
the old circuit's 1.92% over 30 (`signoff sim signoff/vco.toml detector --corner tt --samples 100 --at
amplitude_vppd=0.4`, and `--samples 30` on the old netlist). The band scan drives the core's devices to 2.093 V at ff_hot (scan_stress_v), under the 2.1 V
that the specification holds at the trimmed codes.

### Crossings and bands

`make crossings` on commit 8dd2268 ran every block's bench at the five crossings of the plan, with the trim at 27 C
and the codes held at the crossing's temperature (`doc/crossings.rst`). Every row holds there but one: trim_bracket
reads -9.46 MHz at ff, 1.71 V, 85 C, R/C low and -1.15 MHz at ff, 1.89 V, 85 C, R/C high, since the band chosen at
27 C has drifted about a band step by 85 C and both its neighbours read below 2.5 GHz at 0.9 V; the held band still
reaches 2.5 GHz with 31.5 and 36.0 MHz to spare. That miss is listed in signoff/pending. The held amplitude lies
within 0.550 to 0.669 Vppd at every crossing, DET reads the tank within 0.4 to 2.4% through its stated line, and
the trim uses AMP 1 to 13. The band scan drives the core's devices to 2.129 V at ff, 1.89 V, 0 C and 2.121 V at ff,
1.89 V, 85 C, R/C high for the time of the scan (printed, no row): at one code bands 0 to 7 and 24 to 31 swing about
1.3 times the middle bands, which their start-up gain at 85 C needs. That run predates the detector's own bias leg
and switched test-mode supply. The detector's benches alone ran again at the five crossings on the present circuit
(`signoff sim crossings/vco.toml detector detector_loop detector_entry --corner ss_hot,ff_hot_low_supply,ff_cold,ss_cold_cap_low,ff_hot_cap_high
--samples 0`), and every one of their rows holds there: DET reads within 4.3% over 0.4 to 0.9 Vppd, settles after a
swing step within 85.5 ns (ss, 0 C, R/C low) and within 112 ns of TEST_EN, the phase margin is at least 64.7 degrees, NBIAS moves at most 1.2 mV and the
hold nodes stay 574 mV under the supply; the trimmed and chain benches were not rerun there.

`make bands` on commit ead7ebd held the codes trimmed at 27 C and ran all 32 bands at the scan code and the held
code at ff_hot, ss_cold and ss with 1.71 V, 85 C and R/C high (`doc/bands.rst`). Every band oscillates at the scan
code, with at least 0.475 Vppd. Across the bands at one control voltage the greatest over least swing at the held
code is 1.57 to 1.71, against the plan's 1.3: the segments that keep the start-up loop gain of bands 0 to 7 and 24
to 31 at 2 or more at 85 C make those bands swing more than the middle ones, up to 1.07 Vppd at band 0 at ss with
85 C. The drains peak at 2.107 V at ff_hot, at band 24 and 0.3 V, above the 2.1 V that the specification holds at the
trimmed codes (the stress row reads 2.042 V at the held codes there).

## The drawn core

![tank_core as drawn](doc/tank_core_layout.png)

tank_core (the pair, the tail mirror and DAC, the bank and the varactors) is drawn by `layout/tank_core.tcl` with
the kit's own device generators in Magic, and measures 281.8 by 488.2 um. The pair and the tail mirror are
common-centroid with dummies, the PMOS reference's diode is drawn in the schematic's five units among its mirror's
units (as one W 8 finger it had put the drawn core's current at tt 18% above the schematic's, in a scratch run of
the core alone on the coil), and the bank's units are mirrored about the differential axis, so that
OUTP and OUTN see the same wiring. Met2 stays out from under the MIMs. PLUS, MINUS and TAP reach the top edge,
where the coil sits outside the cell. signoff's own DRC, LVS (Magic and Netgen) and extraction pass on it
(`signoff run signoff/tank_core.toml`).

The benches simulate the core from `layout/extract.tcl`, Magic's capacitance extraction, finger by finger. The
script `lovat/reduce_extracted.py` then joins the parallel devices with their areas shared out, and moves couplings
under 1 fF to ground, which halves the run time with the loop gain within 0.3% and the frequency within 0.1 MHz.
Extraction lowers band 0 at tt from 3.147 to 2.798 GHz and band 31 from 2.227 to 2.101 GHz against the schematic
(small-signal resonance with EN high at AMP 7, `signoff sim signoff/tank_core.toml startup_gain --corner tt --at
band=0,31 --at amp=7`, with and without `--schematic`; the schematic of core and bank carries no wire loads since the
core is drawn).

## Getting started

On a machine with the tools below and the SKY130 kit in `$PDK_ROOT`:

```
make sim                      # the whole VCO at typical, 1.8 V, 27 C, band 16, AMP 8, with the drawn core
make sim CORNER=ss VDD=1.71 TEMP=0 BAND=31 AMP=8
make sim CORNER=ss TEMP=85 RC=typical VIEW=schematic
make layout                   # tank_core drawn by Magic, and its extracted netlist, in build/layout/
make trim CORNER=ff TEMP=85   # the tester's procedure on the model of that corner, then the transistors
make counter_reset            # the counter's reset test in Icarus
make counter_flow             # the counter through the kit's stock OpenROAD flow, in build/counter_flow/
make test                     # builds everything, runs the short tests, then signoff run on each configuration
make datasheet                # doc/datasheet.rst and its plots from the run that make test left in build/signoff
```

`make sim` runs the whole circuit in ngspice from EN, with the counter RTL in Icarus through d_cosim, and prints the
tank frequency, the differential amplitude, DET, the supply current and the count over the 16-cycle window. CORNER
sets the transistors (tt, ss, ff, sf, fs) and with them the resistor and capacitor corner: high at ss, low at ff,
typical at tt, sf and fs; `RC=typical`, `RC=high` or `RC=low` overrides it. `VIEW=drawn` (the default) simulates
tank_core as extracted from its layout, `VIEW=schematic` as its schematic. `make tank TEMPS="0 27 85"` writes the
coil after checking the top level's connections to it.

Two commands run outside CI and write their table into `doc/`: `make bands` runs the tester's procedure on the
model at 27 C, as the trimmed bench does, then holds the codes and runs all 32 bands at the band-scan AMP code and at
the trimmed one, at ff_hot, ss_cold and ss with 1.71 V, 85 C and R/C high (`doc/bands.rst`); `make crossings` runs
each block's bench once at the five crossings of the plan that the locked corners leave out (`doc/crossings.rst`). Both use `crossings/vco.toml`, a configuration
that `make test` does not run, take `JOBS=` for the benches run at once, and name their run in the table from
`RUN=` (the commit and the date by default). `make layout_png` redraws `doc/tank_core_layout.png` with KLayout.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| xschem | netlists of the five leaf blocks |
| Magic 8.3 | the layout of tank_core (`layout/tank_core.tcl`) and its extraction (`layout/extract.tcl`) |
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the counter RTL inside ngspice, the model, the counter's bench and reset test |
| cocotb 2 (from PyPI) | the tester's procedure on the model and the counter RTL |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD | the counter's flow on sky130_fd_sc_hd (`make counter_flow`) |
| Python 3 with NumPy, pytest and Matplotlib | coil writer, measurements, block simulations for the model, trim, extraction reduction, datasheet plots, tests |
| KLayout (`klayout`, outside CI) | the layout's picture |
| SKY130 (sky130A) in `$PDK_ROOT` | device models, xschem symbols, Magic's technology and device generators |
| `signoff` | the project's sign-off, with its own DRC, LVS (netgen) and extraction of the drawn core |

`signoff` is the sign-off that this project needs, and its last line decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which CI prints. `.ci/run`
installs the Python packages and runs `make test`.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | leaf blocks: core, bank, detector, buffer, divider |
| `spice/` | hand-written levels above them: tank_core, vco |
| `layout/` | tank_core's layout script and its extraction script, both Magic Tcl |
| `tank/write_coil.py` | the coil writer (`make tank`) |
| `rtl/counter.sv` | the self-test counter |
| `model/` | the real-number model of the VCO, its sweep bench and the tester's top level for cocotb |
| `flow/` | the counter's ORFS configuration, constraints and report hook |
| `benches/` | ngspice decks, the benches and project rows that both configurations share (`benches.toml`), and the detector's fitted transfer (generated by `lovat/fit_detector.py`) |
| `lovat/` | measurements, the model's block simulations and bench, the tester's procedure, the trimmed bench, the entry bench, `make trim`, `make bands` and `make crossings`, the extraction reduction, the chain bench's reading, the counter's bench and flow, the phase noise estimate, `make sim`, `make datasheet` |
| `signoff/` | the configurations (the VCO, and tank_core as drawn), the VCO's locked limits and the pending list |
| `crossings/` | the configuration with the five crossings, for `make crossings` and `make bands` |
| `tests/` | short tests; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `doc/` | the design review table, the design failures met so far, the band and crossing tables, the layout's picture |

Two development benches, `tank_osc` (the tank core alone from EN, with a small kick) and `divider_speed` (the
divider alone at 3 GHz), are declared in the configuration for `signoff sim`; no row uses them, so the whole run
skips them.

## CPU time

The whole `.ci/run` on a fresh clone of commit 49bf403 with an empty HOME took 21.6 minutes of wall time on 8 cores and 145.8 CPU-minutes (user plus system for every process it started, from `/usr/bin/time -v`).
That is over the aim of 130 CPU-minutes. The run on d9f4aff, with the same benches and figures, took 18.2 minutes
and 123.7 CPU-minutes, and every bench's ngspice time (`python3 -m lovat.cpu_table` on the run folder) came out
about 20% longer in the later run, which points to the machine's speed rather than the work. The run on 3ba4fe7 took
74.5 CPU-minutes; the entry bench and the detector's entry bench came in since, and `lovat.cpu_table` puts 28.7 and
6.7 minutes of ngspice analysis time on them in the later run (wall-clock time of runs sharing the cores, so more
than their CPU time). On 2 cores the later run's CPU time would take about 73 minutes, inside CI's 120.
