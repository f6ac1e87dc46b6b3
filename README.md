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
the 0.6 Vppd target, with IBIAS rising 0.45 %/K. Two followers in p-wells of their own, body on source, carry the
hold nodes to a gain-3 difference amplifier, and two balance resistors give both followers the same current at
every swing, so that their Vgs cancel at every corner; one straight transfer line, fitted once at typical, holds
over the corners.

## Trim

In test mode the tester sets WIN to 2 (1024 REFCLK cycles of 6.4 ns, so 1024 counts is 2.5 GHz and one count
2.44 MHz) and holds VCTRL at 0.9 V. It first steps AMP up from 0 on band 16 until DET reads 0.6 Vppd through the
detector's stated line, DET = 0.0061 V + 0.5219 Vppd (`benches/detector_transfer.spice`, fitted by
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
its figures differ slightly from the trimmed bench's. On a fresh clone of commit 61d10c5 with an empty HOME, held
to two cores, it took 4.3 minutes with the build and chose band 15 and AMP 4 at ff, 1.8 V, 85 C, where the model's
frequency lay within 0.04% of the transistors' and the transistors swung 0.600 to 0.669 Vppd from 1.5 to 0.3 V.

## The model

`model/lovat_vco.sv` is a real-number model of the tank. Its parameter file comes from block simulations at one
corner (`lovat/characterise.py`), which each bench that uses the model (model, trimmed, counter_bench and
phase_noise) makes in its own run folder: nothing is shared between benches or kept between runs, and a mismatch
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
ngspice runs (the core's 25 drive cases in two of them) and costs about 0.6 CPU-minutes; a mismatch sample makes
the same set.

## Results

The figures below come from the whole `signoff run signoff/vco.toml` of `.ci/run` on a fresh clone of commit 61d10c5,
run on two cores on 2026-12-25 (`build/signoff/vco/spec/table.md`), and are the worst case over tt, ss_cold and ff_hot.
"Extracted" means that the run simulated tank_core as Magic extracted it from its layout, with the buffer, divider
and detector as schematics with junction areas and estimated wire loads. "Schematic" means a bench of a schematic
block alone, and "model" the real-number model with its parameters from the block runs of the same corner.
`doc/datasheet.rst`, written by `make datasheet` from the same run, gives every row at each corner.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| start-up to 90% after EN, bands 0 and 31 | at most 100 ns | 11.7 ns | ff_hot | extracted |
| top of band 0 over 0.3 to 1.5 V | at least 2.70 GHz | 2.943 GHz | ss_cold | extracted |
| bottom of band 31 over 0.3 to 1.5 V | at most 2.30 GHz | 2.208 GHz | ff_hot | extracted |
| overlap of bands 15 and 16 | at least 30% | 71.6% | ss_cold | extracted |
| overlap of every adjacent pair | at least 30% | 68.8% | ss_cold | model |
| overlap of every adjacent pair, bank with mismatch, 10 samples | at least 30% | 71.1% | tt, sample 3 | model |
| least amplitude at the trimmed codes | at least 0.48 Vppd | 0.582 Vppd | tt | extracted |
| greatest amplitude at the trimmed codes | at most 0.72 Vppd | 0.693 Vppd | ff_hot | extracted |
| stress across any two terminals of a core device | at most 2.1 V | 2.069 V | ff_hot | extracted |
| power, all blocks and the bias input | at most 12 mW | 4.46 mW | tt | extracted core, other blocks schematic |
| model frequency against the transistors, bands 0, 15, 16 and 31 at 0.3 and 1.5 V | at most 0.5% | 0.126% | tt | model against extracted |
| detector error, 0.4 to 0.9 Vppd | at most 10% | 3.23% | ff_hot, 0.4 Vppd | schematic |
| detector error with mismatch, 10 samples | at most 10% | 5.81% | tt, 0.4 Vppd, sample 10 | schematic |
| detector amplifier phase margin into 5 pF | at least 60 deg | 65.1 deg | ff_hot | schematic |
| DET settles within 1 mV into 5 pF (project row) | at most 100 ns | 87.9 ns | ss_cold, 0.9 Vppd | schematic |
| buffer start-up after the supply ramp | at most 100 ns | 0.68 ns | ss_cold | schematic |
| counter reading against f/16, 16-cycle window | at most 1 count | 0.35 count | tt | extracted core, other blocks schematic, counter RTL |
| counter's self-checking bench around the model, 62 windows | no failure | 0 | | counter RTL and model |
| counter outputs unknown after reset with CK_DIV stopped | none | 0 | | counter RTL in Icarus |
| counter's setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.430 and 0.098 ns | | routed counter (ORFS) |
| counter's detailed-route violations | none | 0 | | routed counter (ORFS) |
| phase noise at 1 MHz (stretch, an estimate) | at most -102 dBc/Hz | -117.6 dBc/Hz | tt | .noise and model |
| KVCO spread over the bands centred within 2.30 to 2.70 GHz (stretch) | at most 2 | 1.55 | tt | model |
| trim point: least control swing either side of 0.9 V, in band steps (project row) | at least 1.2 | 1.902 | ss_cold | extracted |
| the chosen band's neighbours bracket 2.5 GHz (project row) | at least 0 MHz | 11.9 MHz | ff_hot | extracted |
| the chosen band reaches 2.5 GHz (project row) | at least 0 MHz | 29.7 MHz | ff_hot | extracted |
| AMP code that the trim chooses (project row) | at most 13 | 7 | ss_cold | model |
| crossing ss, 1.71 V, 85 C, R/C high: least and greatest amplitude | 0.48 to 0.72 Vppd | 0.627 and 0.713 Vppd | | extracted |
| the same crossing: AMP code, and control swing in band steps | at most 13, at least 1.2 | 13 and 1.425 | | model, extracted |
| crossing ff, 1.71 V, 85 C, R/C low: least and greatest amplitude | 0.48 to 0.72 Vppd | 0.651 and **0.723** Vppd, missed | | extracted |
| DET settling at ss, 1.71 V, 85 C (project row) | at most 100 ns | 97.8 ns | 0.9 Vppd | schematic |
| tank_core alone: start-up loop gain at band 31 and the trimmed AMP | at least 2 | 2.01, 2.12, 2.02; **1.79** missed | tt, ss_cold, ff_hot; ss at 85 C | extracted |

The tester's procedure on the model chose band 13 and AMP 4 at tt, band 10 and AMP 7 at ss_cold, band 15 and AMP 4
at ff_hot, band 9 and AMP 13 at ss with 85 C, and band 15 and AMP 5 at ff with 1.71 V. The missed rows (in bold)
stay in signoff/pending with their figures and their recorded attempts (`doc/failures.rst`). The greatest amplitude
at ff_hot, missed at 0.743 Vppd when the model's count first took band 16, is met again: with the detector's
replica at four times the density DET reads the tank 2.0% low at ff_hot where it read 3.6%, and the count takes
band 15, as the search on transistors did. It holds by where DET's 0.6 Vppd point falls within a DAC step of 9 to
12%, not by margin (`doc/failures.rst`, the amplitude window). A steeper band weighting of the tail met every row
of the CI corners and tank_core's start-up row at ss with 85 C, but took the tail from bands 0 to 3 (band 0 at 0.41
Vppd at tt) and was not kept. The model's frequency lies within 0.082 to 0.126% of the transistors at the three
corners and within 0.201 and 0.075% at the crossings ss, 85 C and ff, 1.71 V; its amplitude at the chosen codes
within 0.80 to 2.40%.

### Crossings and bands

`make crossings` on commit 61d10c5 ran every block's bench at the five crossings of the plan (`doc/crossings.rst`).
Every row holds there except three, which are listed in signoff/pending with their figures: the trimmed amplitude
reaches 0.7789 Vppd at ss, 1.71 V, 0 C, R/C low, where the transistors' DET at the code below read 0.5998 Vppd, 0.0002
under the target, and 0.7229 Vppd at ff, 1.71 V, 85 C, against 0.72; and DET settles in 106.6 ns at ff, 1.89 V, 85
C, R/C high, against the project's 100 ns. The crossing at ff, 1.71 V, 85 C and DET's settling at ss, 85 C (now
met) are rows of signoff/vco.toml, next to the first crossing row (ss, 1.71 V, 85 C, R/C high). At ff, 1.89 V, 0 C,
where the coil's Q is highest, the trim uses AMP 0, so the DAC has no code in hand downwards there. Why the upper
amplitude row holds or misses by where the target falls within a DAC step is in `doc/failures.rst` (the amplitude
window).

`make bands` ran all 32 bands at the scan code (AMP 12) and at the trimmed code at ff_hot, ss_cold and ss with
1.71 V, 85 C and R/C high (`doc/bands.rst`). Every band oscillates at the scan code, with at least 0.540 Vppd. At
the trimmed code the greatest over least swing across the bands at one control voltage is at most 1.262, and 1.379
taken over the control range too, since each band's own swing falls by up to 18% from 0.3 to 1.5 V. At ff_hot the
scan code drives the drains to 2.25 V for the time of the band scan, which is above the 2.1 V that the
specification holds at the trimmed codes. The ss_cold and ss_hot runs predate the detector's nulling resistor
change and the trim's band walk, and all three predate the detector's replica at four times the density and its
larger output stage; none of these touches the core, and the trimmed bench of the CI run still chose the codes of
those runs (band 15 and AMP 4 at ff_hot, band 10 and AMP 7 at ss_cold, band 9 and AMP 13 at ss with 85 C).

## The drawn core

![tank_core as drawn](doc/tank_core_layout.png)

tank_core (the pair, the tail mirror and DAC, the bank and the varactors) is drawn by `layout/tank_core.tcl` with
the kit's own device generators in Magic, and measures 276.8 by 480.5 um (133,016 um2). The pair and the tail
mirror are common-centroid with dummies, and the bank's units are mirrored about the differential axis, so that
OUTP and OUTN see the same wiring. Met2 stays out from under the MIMs. PLUS, MINUS and TAP reach the top edge,
where the coil sits outside the cell. signoff's own DRC, LVS (Magic and Netgen) and extraction pass on it
(`signoff run signoff/tank_core.toml`).

The benches simulate the core from `layout/extract.tcl`, Magic's capacitance extraction, finger by finger. The
script `lovat/reduce_extracted.py` then joins the parallel devices with their areas shared out, and moves couplings
under 1 fF to ground, which halves the run time with the loop gain within 0.3% and the frequency within 0.1 MHz.
Extraction lowers band 0 at tt from 3.390 to 2.964 GHz and band 31 from 2.318 to 2.176 GHz against the schematic
(`signoff sim signoff/tank_core.toml startup_gain --corner tt --at band=0,31`, with and without `--schematic`; the
schematic of core and bank carries no wire loads since the core is drawn).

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

Two commands run outside CI and write their table into `doc/`: `make bands` (31 minutes on 6 cores) runs the
tester's search on the transistors (`Bench.trim` in `lovat/trimmed.py`), then all 32 bands at the band-scan AMP code
and at the trimmed one, at ff_hot, ss_cold and ss with 1.71 V, 85 C and R/C high
(`doc/bands.rst`); `make crossings` (13 minutes on 6 cores) runs each block's bench once at the five crossings of
the plan that the locked corners leave out (`doc/crossings.rst`). Both use `crossings/vco.toml`, a configuration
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
| `lovat/` | measurements, the model's block simulations and bench, the tester's procedure, the trimmed bench, `make trim`, `make bands` and `make crossings`, the extraction reduction, the chain bench's reading, the counter's bench and flow, the phase noise estimate, `make sim`, `make datasheet` |
| `signoff/` | the configurations (the VCO, and tank_core as drawn), the VCO's locked limits and the pending list |
| `crossings/` | the configuration with the five crossings, for `make crossings` and `make bands` |
| `tests/` | short tests; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `doc/` | the design review table, the design failures met so far, the band and crossing tables, the layout's picture |

Two development benches, `tank_osc` (the tank core alone from EN, with a small kick) and `divider_speed` (the
divider alone at 3 GHz), are declared in the configuration for `signoff sim`; no row uses them, so the whole run
skips them.

## CPU time per bench

The whole `.ci/run` on a fresh clone with an empty HOME, held to two cores (`taskset -c 0,1`), on commit 61d10c5
exited 0 after 58.0 minutes of wall time and 109.1 minutes of CPU time, but `make crossings` and `make trim` ran beside
it for its first half on this machine, whose eight logical cores share fewer physical ones, and its ngspice runs took
up to twice as long as alone (the trimmed bench's band 0 run at ff_hot and 0.3 V: 57.5 s of analysis against 26.4 s in
an earlier run of the same circuit), so it is no measure of the budget. The benches run the same ngspice runs as on
commit 6b72b23 below (the circuits differ since in the detector's replica sinks and output stage only). A second
run, on commit 5d28e37 (the records of 61d10c5 added) with nothing else running, exited 0 with the same figures after
53.6 minutes and 101.3 CPU-minutes for every process it started; its single ngspice runs still took about twice as
long as the same runs made with six jobs earlier that day, which was not explained. Its ngspice share alone was not
measured, so this circuit is not shown to stay within the budget of 100 ngspice CPU-minutes, and the table below is
still that of commit 6b72b23.

The whole `.ci/run` on a fresh clone with an empty HOME, held to two cores (`taskset -c 2,3`), on commit 6b72b23, took 40.3
minutes of wall time and 75.7 minutes of CPU time (user and system, from `/usr/bin/time -v`, for every process that it started:
ngspice, Icarus, cocotb, Magic, Netgen, Yosys, OpenROAD and Python). The ngspice share is therefore at most 75.7
minutes, against the budget of 100. An earlier run with the same figures (commit 62031b3) took 41.4 and 78.4, and the run on commit 01fbe7b, which changed only documents, the pending list and a log file's name, took 50.3 minutes and 93.1 CPU-minutes with the same figures, so the bound over these runs is 93.1, close to the budget; the block runs for the model and the trimmed bench's transistor runs are where CPU would come from next. The table below sums, per bench, the analysis time that ngspice prints at the end
of each run (`rusage time`), with `python3 -m lovat.cpu_table build/signoff/vco/spec build/model/cache`, from that
run. That figure is wall-clock time, so on two cores, where several ngspice runs share them at once, it reads higher
than the CPU time; it shows the benches' shares, not the total. The model's block runs are made once for each corner and
mismatch sample and shared by the trimmed, model, counter_bench and phase_noise benches, so they have a row of their
own. The planted faults run in copies of the tree and are not in the table.

| bench | ngspice runs | ngspice analysis minutes |
|---|---|---|
| model block runs (five corners and 10 mismatch samples) | 205 | 37.6 |
| trimmed (five runs of the command: tt, ss_cold, ff_hot and the two crossings) | 75 | 43.7 |
| chain | 3 | 3.1 |
| detector (nominal, settling and 10 mismatch samples) | 40 | 1.9 |
| buffer_startup | 3 | 0.1 |
| phase_noise | 1 | 0.0 |
| detector_loop | 3 | 0.0 |
| all | 330 | 86.5 |

tank_core's own configuration adds four AC runs of its start-up bench (under a second) and signoff's DRC, LVS
and extraction. The counter's flow took about 2 minutes of CPU in its runs outside CI, and the tester's procedure about 10 s a run. The
trimmed bench now runs the whole VCO 15 times a corner, at the chosen codes and the rows' points only, where the
search on transistors needed about 28; its `minutes` (60) and the chain's (40) leave room for a 2-core machine.
