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

## Results

Every figure below is from the schematic (no block is drawn yet), with junction areas and estimated wire loads.
They come from the whole `signoff run signoff/vco.toml` of `.ci/run` on a fresh clone of this tree
(`build/signoff/vco/spec/table.md`); worst case over tt, ss_cold and ff_hot.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| start-up to 90% after EN, bands 0 and 31 | at most 100 ns | 8.4 ns | tt | schematic |
| top of band 0 over 0.3 to 1.5 V | at least 2.70 GHz | 2.834 GHz | ss_cold | schematic |
| bottom of band 31 over 0.3 to 1.5 V | at most 2.30 GHz | 2.154 GHz | ff_hot | schematic |
| overlap of bands 15 and 16 | at least 30% | 85.4% | ff_hot | schematic |
| least amplitude at the trimmed codes | at least 0.48 Vppd | 0.611 Vppd | ss_cold | schematic |
| greatest amplitude at the trimmed codes | at most 0.72 Vppd | 0.665 Vppd | tt | schematic |
| stress across any two terminals of a core device | at most 2.1 V | 2.056 V | ff_hot | schematic |
| power, all blocks and the bias input | at most 12 mW | 4.21 mW | tt | schematic |
| detector error, 0.4 to 0.9 Vppd | at most 10% | 2.05% | ff_hot, 0.6 Vppd | schematic |
| detector error with mismatch, 10 samples | at most 10% | 8.76% | tt, 0.4 Vppd, sample 6 | schematic |
| detector amplifier phase margin into 5 pF | at least 60 deg | 69.8 deg | ff_hot | schematic |
| buffer start-up after the supply ramp | at most 100 ns | 0.68 ns | ss_cold | schematic |
| counter reading against f/16, 16-cycle window | at most 1 count | 0.56 count | ss_cold | transistors and RTL |
| trim point: least control swing either side of 0.9 V, in band steps | at least 0.6 | 0.661 | ff_hot | schematic |
| the chosen band's neighbours bracket 2.5 GHz | at least 0 MHz | 14.9 MHz | ff_hot | schematic |
| the chosen band reaches 2.5 GHz | at least 0 MHz | 9.2 MHz | ff_hot | schematic |
| model agreement, overlap of every pair, KVCO spread, phase noise, counter bench, reset test and flow | | not built yet | | listed in signoff/pending |

The tester's search chose band 9 and AMP 7 at tt, band 6 and AMP 13 at ss_cold, and band 11 and AMP 7 at ff_hot.
At those codes the detector's reading, through its stated line, was 2.4 to 3.5% below the tank's own amplitude.
The passives bench (`signoff sim signoff/vco.toml passives`) gives a bank unit of 59.4 / 68.6 / 51.0 fF and a coil Q
of 8.00 / 7.51 / 8.10 at tt / ss_cold / ff_hot.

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

Two commands run outside CI, each for about half an hour on 8 cores, and write their table into `doc/`:
`make bands` runs all 32 bands at the band-scan AMP code and at the trimmed one, at ff_hot, ss_cold and ss with
1.71 V, 85 C and R/C high (`doc/bands.rst`); `make crossings` runs each block's bench once at the five crossings of
the plan that the locked corners leave out (`doc/crossings.rst`). Both use `crossings/vco.toml`, a configuration
that `make test` does not run. `make layout_png` redraws `doc/tank_core_layout.png` with KLayout.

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

Measured in the whole `signoff run signoff/vco.toml` of `.ci/run` on a fresh clone, on 8 cores. The minutes are
the analysis times that ngspice reports at the end of each run (`rusage time`), summed by `python3 -m
lovat.cpu_table build/signoff/vco/spec`. The whole `.ci/run` took 15.2 minutes of wall time and 85.1 minutes of user
CPU time.

| bench | ngspice runs | minutes |
|---|---|---|
| trimmed | 92 | 72.9 |
| chain | 3 | 8.8 |
| detector (nominal and 10 mismatch samples) | 38 | 4.2 |
| buffer_startup | 3 | 0.1 |
| detector_loop | 3 | 0.0 |
| all | 139 | 86.0 |

The trimmed bench dominates: its AMP search runs 400 ns per code so that DET settles into the 5 pF load.
