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
twice their current density, with the replica's gate on the drains' DC. The rectified voltage then follows the
amplitude less a term in n V_T, and the replica's n V_T ln 2 cancels most of that term's drift with temperature,
so one straight transfer line, fitted once at typical, holds over the corners.

## Trim

In test mode the tester holds VCTRL at 0.9 V, reads every band at the scan code AMP 12 and takes the band nearest
2.5 GHz. It then steps AMP up from 0 until DET reads 0.6 Vppd through the detector's stated line, DET = -0.0262 V +
0.5005 Vppd (`benches/detector_transfer.spice`, fitted by `lovat/fit_detector.py` on the typical schematic at 0, 27
and 85 C). The scan code swings the tank harder than the trimmed code, and frequency moves with amplitude, so the
tester then reads the band's neighbours at the trimmed code and moves to a nearer one, trimming AMP again, until
the band is the nearest of the three. Until the model is built, the trimmed bench runs this search on the
transistors, taking the frequency from the waveform rather than from the counter.

## Results

The figures below come from the whole `signoff run signoff/vco.toml` of `.ci/run` on a fresh clone of this tree, run
on two cores on 2026-12-25 (`build/signoff/vco/spec/table.md`), and are the worst case over tt, ss_cold and ff_hot.
"Extracted" means that the run simulated tank_core as Magic extracted it from its layout, with the buffer, divider
and detector as schematics with junction areas and estimated wire loads. "Schematic" means a bench of a schematic
block alone.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| start-up to 90% after EN, bands 0 and 31 | at most 100 ns | 11.7 ns | ff_hot | extracted |
| top of band 0 over 0.3 to 1.5 V | at least 2.70 GHz | 2.943 GHz | ss_cold | extracted |
| bottom of band 31 over 0.3 to 1.5 V | at most 2.30 GHz | 2.208 GHz | ff_hot | extracted |
| overlap of bands 15 and 16 | at least 30% | 71.6% | ss_cold | extracted |
| least amplitude at the trimmed codes | at least 0.48 Vppd | 0.582 Vppd | tt | extracted |
| greatest amplitude at the trimmed codes | at most 0.72 Vppd | 0.692 Vppd | ff_hot | extracted |
| stress across any two terminals of a core device | at most 2.1 V | 2.069 V | ff_hot | extracted |
| power, all blocks and the bias input | at most 12 mW | 4.38 mW | tt | extracted core, other blocks schematic |
| detector error, 0.4 to 0.9 Vppd | at most 10% | 3.04% | ff_hot, 0.6 Vppd | schematic |
| detector error with mismatch, 10 samples | at most 10% | 4.64% | tt, 0.4 Vppd, sample 10 | schematic |
| detector amplifier phase margin into 5 pF | at least 60 deg | 66.6 deg | ff_hot | schematic |
| DET settles within 1 mV into 5 pF (project row) | at most 100 ns | 87.5 ns | ss_cold, 0.9 Vppd | schematic |
| buffer start-up after the supply ramp | at most 100 ns | 0.68 ns | ss_cold | schematic |
| counter reading against f/16, 16-cycle window | at most 1 count | 0.65 count | tt | extracted core, other blocks schematic, counter RTL |
| trim point: least control swing either side of 0.9 V, in band steps (project row) | at least 1.2 | 1.902 | ss_cold | extracted |
| the chosen band's neighbours bracket 2.5 GHz (project row) | at least 0 MHz | 12.0 MHz | ff_hot | extracted |
| the chosen band reaches 2.5 GHz (project row) | at least 0 MHz | 29.8 MHz | ff_hot | extracted |
| AMP code that the trim chooses (project row) | at most 13 | 7 | ss_cold | extracted |
| crossing ss, 1.71 V, 85 C, R/C high: least and greatest amplitude | 0.48 to 0.72 Vppd | 0.627 and 0.712 Vppd | | extracted |
| the same crossing: AMP code, and control swing in band steps | at most 13, at least 1.2 | 13 and 1.425 | | extracted |
| crossing ff, 1.71 V, 85 C, R/C low: least and greatest amplitude | 0.48 to 0.72 Vppd | 0.651 and **0.722** Vppd, missed | | extracted |
| DET settling at ss, 1.71 V, 85 C (project row) | at most 100 ns | **106.7 ns**, missed | 0.9 Vppd | schematic |
| tank_core alone: start-up loop gain at band 31 and the trimmed AMP | at least 2 | 2.01, 2.12, 2.02; **1.79** missed | tt, ss_cold, ff_hot; ss at 85 C | extracted |
| model agreement, overlap of every pair, KVCO spread, phase noise, counter bench, reset test and flow | | not built yet | | listed in signoff/pending |

The tester's search chose band 13 and AMP 4 at tt, band 10 and AMP 7 at ss_cold, band 15 and AMP 4 at ff_hot, band 9
and AMP 13 at ss with 85 C, and band 15 and AMP 5 at ff with 1.71 V. At those codes the detector's reading, through
its stated line, was 1.2, 1.2, 3.7, 5.4 and 6.5% below the tank's own amplitude. The missed rows (in bold) stay in signoff/pending with their
figures. The start-up loop gain of 1.79 at AMP 13 with ss and 85 C is a row of tank_core's own configuration; the
oscillator still starts within 11 ns from EN there in the trimmed bench.

### Crossings and bands

`make crossings` ran every block's bench at the five crossings of the plan (`doc/crossings.rst`). Every row holds
there except four, which are listed in signoff/pending with their figures: the trimmed amplitude reaches 0.7294
Vppd at ss, 1.71 V, 0 C, R/C low and 0.7224 Vppd at ff, 1.71 V, 85 C against 0.72, and DET settles in 107 ns at
ss, 1.71 V, 85 C and in 116 ns at ff, 1.89 V, 85 C, R/C high against the project's 100 ns. The crossing at
ff, 1.71 V, 85 C and DET's settling at ss, 85 C are now rows of signoff/vco.toml, next to the first crossing row
(ss, 1.71 V, 85 C, R/C high). At ff, 1.89 V, 0 C, where the coil's Q is highest, the trim uses AMP 0, so the
DAC has no code in hand downwards there.

`make bands` ran all 32 bands at the scan code (AMP 12) and at the trimmed code at ff_hot, ss_cold and ss with
1.71 V, 85 C and R/C high (`doc/bands.rst`). Every band oscillates at the scan code, with at least 0.540 Vppd. At
the trimmed code the greatest over least swing across the bands at one control voltage is at most 1.262, and 1.379
taken over the control range too, since each band's own swing falls by up to 18% from 0.3 to 1.5 V. At ff_hot the
scan code drives the drains to 2.25 V for the time of the band scan, which is above the 2.1 V that the
specification holds at the trimmed codes. The ss_cold and ss_hot runs predate the detector's nulling resistor
change and the trim's band walk, which leave their trimmed codes where they were; ff_hot, whose codes moved, was
run again on the final circuit.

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
make test                     # builds everything, runs the short tests, then signoff run on each configuration
```

`make sim` runs the whole circuit in ngspice from EN, with the counter RTL in Icarus through d_cosim, and prints the
tank frequency, the differential amplitude, DET, the supply current and the count over the 16-cycle window. CORNER
sets the transistors (tt, ss, ff, sf, fs) and with them the resistor and capacitor corner: high at ss, low at ff,
typical at tt, sf and fs; `RC=typical`, `RC=high` or `RC=low` overrides it. `VIEW=drawn` (the default) simulates
tank_core as extracted from its layout, `VIEW=schematic` as its schematic. `make tank TEMPS="0 27 85"` writes the
coil after checking the top level's connections to it.

Two commands run outside CI and write their table into `doc/`: `make bands` (31 minutes on 6 cores) runs all 32
bands at the band-scan AMP code and at the trimmed one, at ff_hot, ss_cold and ss with 1.71 V, 85 C and R/C high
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
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the counter RTL inside ngspice |
| Python 3 with NumPy and pytest | coil writer, measurements, trim search, extraction reduction, tests |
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
| `benches/` | ngspice decks, the benches and project rows that both configurations share (`benches.toml`), and the detector's fitted transfer (generated by `lovat/fit_detector.py`) |
| `lovat/` | measurements, the trimmed bench, `make bands` and `make crossings`, the extraction reduction, the chain bench's reading, `make sim` |
| `signoff/` | the configurations (the VCO, and tank_core as drawn), the VCO's locked limits and the pending list |
| `crossings/` | the configuration with the five crossings, for `make crossings` and `make bands` |
| `tests/` | short tests; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `doc/` | the design review table, the design failures met so far, the band and crossing tables, the layout's picture |

Two development benches, `tank_osc` (the tank core alone from EN, with a small kick) and `divider_speed` (the
divider alone at 3 GHz), are declared in the configuration for `signoff sim`; no row uses them, so the whole run
skips them.

## CPU time per bench

The whole `.ci/run` on a fresh clone with an empty HOME, held to two cores (`taskset -c 0,1`) on an otherwise idle
machine, took 29.0 minutes of wall time and 56.9 minutes of CPU time (user and system, from `/usr/bin/time -v`, for
every process that it started: ngspice, Icarus, Magic, Netgen and Python). The ngspice share is therefore at most
56.9 minutes in that run, and at most 69.2 in any of the three runs, against the budget of 100. A run of the commit
before, with the same circuits and benches and a `make bands` run busy on the machine's other six cores, took 35.2
minutes and 69.2 CPU-minutes, with the same figures. The last run, after edits to documents, comments, the pending
list and the Makefile's default name for an outside-CI run only, took 32.4 minutes and 63.6 CPU-minutes on two
cores, again with the same figures. The table below sums, per bench, the analysis time that ngspice prints at the
end of each run (`rusage time`), with `python3 -m lovat.cpu_table build/signoff/vco/spec`, from the 29.0-minute run.
That figure is wall-clock time, so on two cores, where up to four ngspice runs share them, it reads higher than the
CPU time; it shows the benches' shares, not the total.

| bench | ngspice runs | ngspice analysis minutes |
|---|---|---|
| trimmed (five runs of the command: tt, ss_cold, ff_hot and the two crossings) | 139 | 84.0 |
| chain | 3 | 2.8 |
| detector (nominal, settling and 10 mismatch samples) | 40 | 2.2 |
| buffer_startup | 3 | 0.2 |
| detector_loop | 3 | 0.0 |
| all | 188 | 89.3 |

tank_core's own configuration adds four AC runs of its start-up bench (under a second) and signoff's DRC, LVS
and extraction. The trimmed bench dominates: each corner needs about 28 runs of the whole VCO with the drawn core,
for the search, the chosen codes and the band edges. Its `minutes` (60) and the chain's (40) leave room for a
2-core machine.
