Design failures
===============

Each failure met while building the design, with its cause and fix. Figures come from the block's own bench
(``signoff sim signoff/vco.toml BENCH --corner CORNER``) or from scratch runs of its deck made while designing,
which are not kept in the repository.

Core and bank
-------------

LSB of 33 fF at first cut
  The switches' off-state capacitance came out lower than estimated. The unit was shrunk from 5.8 to 5.3 um.

Band 0 swung 1.7 times band 31 with two tail segments
  Two binary segments on BAND[4:3] cannot give four independent group ratios. A third segment, on a NOR of BAND3
  and BAND4, gives tail ratios of 0.60, 0.74, 0.88 and 1.

Loop gain of about 1.4 with a W = 160 um pair
  gm/Id was too low. Loop gain at 0.6 Vppd goes roughly as gm/Id times pi/8 times the peak amplitude, so the pair
  went to W = 480 um and its extra capacitance was taken out of the fixed MIM (0.5 down to 0.25 pF).

Band 0 fell by 90 MHz when the pair doubled
  The pair's capacitance had been underestimated by about 65 fF differential. Band 0 was measured again and the
  fixed MIM set from that.

The trim ran out of tail current at ss, 1.71 V, 85 C with R and C high
  The coil's Q is lowest there (5.6), and the 4-bit DAC on a fixed share of the tail topped out at AMP 15 with
  0.425 Vppd. The DAC was widened (fixed tail of six units plus 1, 2, 4 and 8), so that tt trims near mid-scale
  and the crossing keeps codes in hand.

A narrow-width reference mirror gave about 25% more current than W/L
  The band-weighted reference first used segments of other widths than its diode, and the kit's narrow-width
  effect does not cancel between them. Every segment now has the diode's width (W 1.6, L 1), in multiples.

Band groups of eight swung 20 to 25% apart
  The reference stepped on BAND[4:3] only, so bands 0 to 7 all got band 0's tail. The reference now takes
  BAND[4:2], I = 56 + 8 g uA for g = BAND[4:2], which keeps greatest over least amplitude at 1.26 over the 32
  bands at the trimmed AMP (scratch band sweeps at tt, ss with 85 C, ff with 0 C).

The varactor's C-V slope sat off 0.9 V at the corners
  With its gate at VSS, f(0.3 V) - f(0.9 V) and f(0.9 V) - f(1.5 V) differed by up to two to one at ss_cold and
  ff_hot. The gate now sits at VB, a replica of a PMOS threshold (0.06 V at ss_cold to 0.32 V at ff_hot), through
  res_high_po, so each side of 0.9 V spanned at least 1.77 band steps at tt, ss_cold, ss at 85 C, ff_hot and ff at
  1.71 V (scratch control sweeps of the tank on bands 8 and 9), before the varactor was narrowed (below).

The drawn core loaded the tank with about 0.9 pF a side at band 0
  The first drawn core put each bank bit's switch rows below the MIM arrays, so every bottom-plate net ran a
  long track through the channels, and the pair's tail wiring ran beside its drains. Extracted, band 0 fell from
  2.866 to 2.375 GHz at tt and band 31 from 2.125 to 1.963 GHz (startup_gain bench, f_off, tank alone on the
  coil). The switches now sit under their own MIM columns with their bias resistors just below, the P and N
  plates and tank tracks keep to opposite ends of each channel, and the pair's contacts are covered in metal1
  only where the comb's vias land. The MSB's bottom plate fell from about 250 to 105 fF, TAIL's coupling to each
  tank net from 112 to 59 fF, and band 0 rose to 2.572 GHz.

The fixed MIM across the tank cost 300 MHz at band 0 once the core was drawn
  Two 7.7 um MIMs crossed between OUTP and OUTN had set band 0 near 2.9 GHz on the schematic. Across the tank they
  count twice a side, and with the drawn core's wiring band 0 sat at 2.572 GHz against 2.866 on the schematic.
  Without them the drawn core's band 0 is 2.872 GHz at tt (startup_gain bench, f_off), and C13 and C14 are gone
  from the bank.

EN's edge kicked ENN 0.34 V above the supply
  In the drawn core EN's track ran beside ENN's, the first enable inverter's output, with 30 fF between them, and
  the 100 ps edge of EN lifted ENN to 2.136 V, over the 2.1 V stress limit, in every trimmed run. The first
  inverter now comes last in its rows, so EN's track lies away from ENN's.

The trim landed on the DAC's lowest codes, in steps of 12 to 19%
  Without the fixed MIM the chosen bands sit higher in the bank, and tt and ff_hot trimmed at AMP 2, where one
  code is 14% of the tail current; the trimmed amplitude then reached 0.70 Vppd at 0.9 V and the swing at 0.3 V
  would pass 0.72. The tail unit is now 0.625 of the old one with eight fixed units (the diode M5 went from W 4.88
  to 7.81), so tt trims at AMP 4, ss_cold at 7, ff_hot at 3 and ss at 85 C with R/C high at 13.

The swing grew 9.5% from 0.9 to 0.3 V of control
  The coil's parallel resistance goes with the square of the frequency, and the band's range over the control
  was wider than the trim point needs (each side of 0.9 V spanned 1.75 to 2.8 band steps). With the detector
  reading 6% low at ss with 85 C, the swing at 0.3 V reached 0.745 Vppd there. The varactor went from W 560 to
  450: each side now spans at least 1.42 band steps, and the crossing's swing at 0.3 V is 0.712 Vppd.

Start-up loop gain under 2 at the trimmed code (mended later, below)
  At band 31 and the code that the trim chose, the small-signal loop gain of the drawn core on the coil is 2.01 at
  tt (AMP 4), 2.12 at ss_cold (AMP 7), 2.02 at ff_hot (AMP 4) and 1.79 at ss with 1.71 V, 85 C and R/C high (AMP
  13; 1.94 at AMP 15, ``signoff sim signoff/tank_core.toml startup_gain --corner ss_cold --at temp=85 --at
  amp=13,15``). First attempt: at fixed current a 1.33 times wider pair lowered it at ff_hot from 1.85 to 1.76.
  Second: a 1.67 times wider one, to 1.67, because its capacitance lowers band 31's frequency and the coil's
  parallel resistance with it. Third: a steeper band weighting of the tail, not kept. The reference went from 8 uA
  segments, 7 fixed and 1, 2 and 4 switched by BAND2, BAND3 and BAND4, to 4 uA segments (the turn-around diode M3
  in ten), 12 fixed and 5, 6 and 11, so that bands 28-31 got 2.8 times the tail of bands 0-3 where they had 2.0.
  At ss with 85 C the loop gain at band 31 rose to 2.19 at AMP 12 and 2.29 at AMP 13, and with the segments at 3.6
  uA (eleven) the trimmed bench met every row at the CI corners, trimming AMP 3, 7, 3 and 12 at tt, ss_cold, ff_hot
  and ss with 85 C with loop gains of 2.24, 2.56, 2.23 and 2.05. But the current came from bands 0-3: at tt, AMP 3,
  band 0 swung 0.49 Vppd at 0.3 V and 0.41 at 1.5 V, under the 0.48 Vppd that the buffer is sized for, its loop
  gain was 1.53 at AMP 2 (1.06 at tt with 85 C), and the model bench's mismatch samples trimmed AMP 2 and stopped,
  since the model, fitted over 0.1 to 0.9 Vppd, gave no oscillation at all for bands 1 to 3 at AMP 2 with tt's
  nominal parameters (where the transistors' band 0 still has a loop gain of 1.53). The weighting is a sum of switched segments, so bands 12-19 always get the
  mean of bands 0-3 and 28-31: more tail at band 31 against the trimmed band is taken from band 0. The core went
  back to the first weighting. The row stays in signoff/pending; what remains is more gm for the current at band
  31 without its capacitance, which the pair's width does not give.

The swing fell 1.7 times from 0 to 85 C at a fixed code
  With IBIAS fixed at 20 uA the coil's series R rises 33% over the range and the pair's gm/Id falls with V_T, so
  tt's codes (band 13, AMP 4, schematic core on the coil) swung 0.674, 0.580 and 0.397 Vppd at 0, 27 and 85 C.
  IBIAS now rises with temperature (``benches/bias.cir``). At 0.45 %/K the hot swing stayed 3 to 5% under the cold
  one at the trimmed codes (schematic with 440 fF a side for the extraction); at 0.5 %/K, kept, the extracted core
  at the held codes swings 1.01, 1.01 and 0.96 times as much at 85 C as at 0 C at tt, ss_cold and ff_hot
  (``signoff sim signoff/tank_core.toml swing_temp``).

A linear tail DAC could not span the corners in steps of 7%
  Fifteen fixed units and a binary DAC of 1, 2, 4 and 8 give steps of 6.7% down to 3.4% but only 2.0 times the
  current from code 0 to 15, while a trim at 27 C needs about 1.55 times from ff with R low (1.89 V) to ss with R
  high (1.71 V), and two codes in hand at the top. The MSB now multiplies instead: AMP3 switches off M5b, part of
  the tail diode, so codes 8 to 15 repeat codes 0 to 7 at 1.53 times the unit, which gives 2.3 times in steps of
  at most 6.7%.

The step from code 7 to 8 was 0.3% at first
  With the diode split W 7.2 and 3.84 the diode alone, at a higher current density, multiplied by 1.45, not 1.53.
  M5b went to W 4.44, then with the unit resized to 4.75, which puts the MSB step at 4.0 to 5.4% at tt, ss_cold
  and ff_hot from 0 to 85 C (``signoff sim signoff/tank_core.toml tail_dac --at temp=0,85``). Under mismatch
  (10 samples at tt) the MSB step spreads from 1.3 to 8.1%, since M5 and M5b are single devices.

The MSB step went negative under mismatch at band 0, cold
  The mismatch row first ran at tt and band 16 only, where the least step was 1.27%. Run at every corner and at
  bands 0 and 16, sample 7 stepped back by 0.29% from code 7 to 8 at ss_cold, band 0, since the nominal MSB step is
  least there (4.0%). M5b went from W 4.75 to 4.9, which centres the nominal MSB step at 5.2 to 6.5% over the
  corners and bands 0, 16 and 28 (the largest step stays the 6.64% of code 0 to 1), and the least step over the 90
  samples is 1.21% (``signoff sim signoff/tank_core.toml tail_dac --at band=0,16,28 --samples 10``).

ff trimmed below code 0
  With a unit of 0.72 of the reference, ff with R low at 27 C swung 0.63 Vppd at code 0 (extracted core alone on
  the coil, band 17), where the procedure stops with an error. The unit is now 0.63 of the reference (M5 W 8 with
  M5b W 4.75): ff reads 0.54 Vppd at code 0 and trims at code 1, tt at 8 and ss_cold at 12 in the same runs.

The drawn reference was 20% high
  The PB diode M3 was drawn as one W 8 finger where the schematic has five W 1.6 units, and the narrow-width effect
  of its mirrors' units did not cancel. It is drawn in its five units, spread among the mirror's units. The drawn
  core's supply current at tt, band 10, AMP 6 fell from 1.444 to 1.222 mA, within 1.4% of the schematic's.

A wider pair lowered band 16 by 165 MHz
  A pair of W 640 instead of 480, for more gm/Id at ss, moved band 16 at tt from 2.60 to 2.44 GHz on the
  schematic, and the swing at every code fell with the coil's parallel resistance. Not kept.

Band 0's loop gain fell under 2 at 85 C
  At a constant swing the loop gain still falls with temperature as the pair's gm/Id, about as 1/V_T, so at the
  held codes band 0 read 1.71 to 1.88 at 85 C (schematic with 440 fF a side). Two reference segments are now
  decoded from BAND[4:3]: 16 uA at bands 0 to 7, through a NAND of the band inverters, and 32 uA at bands 24 to
  31, through a NAND of BAND3 and BAND4. No other band gives up current. The drawn core's loop gain at the held
  codes is now 2.09 to 2.79 at bands 0 and 31 from 0 to 85 C (``signoff run signoff/tank_core.toml``), and bands 0
  to 7 swing about 1.3 times the middle bands at one code.

EN's edge lifted AMP3 to 2.12 V
  Found by ``make crossings`` at ff, 1.89 V, 85 C, R/C high: every trimmed run there read 2.1245 V of stress, on the
  AMP3 input 0.13 ns after EN's 100 ps edge. With the AE3 driver gone, AMP3's track became the neighbour of EN's in
  the enable rows' channel, and the pin comes in through the bench's 1 kohm. EN's track now keeps the tank nets'
  spacing of 1.5 um from its neighbours, and the crossing's stress fell to 2.052 V (``signoff sim crossings/vco.toml
  trimmed --corner ff_hot_cap_high``). The band scan there still reaches 2.121 V (scan_stress_v, printed, no row):
  at one code bands 0 to 7 and 24 to 31 swing about 1.3 times the middle bands, which their start-up gain at 85 C
  needs, and the scan code trimmed on band 16 drives band 0 to 1.07 Vppd at 0.3 V.

The chosen band's neighbours lay below 2.5 GHz at 85 C
  Also at ff, 1.89 V, 85 C, R/C high: the band chosen at 27 C (band 11) had drifted 33 MHz by 85 C, more than a band
  step (24 MHz), so bands 10, 11 and 12 read 2.498, 2.473 and 2.449 GHz at 0.9 V and trim_bracket missed by 2.24 MHz,
  while the held band still reached 2.5 GHz with 34.8 MHz to spare (trim_reach). The target's correction puts f(0.9 V)
  in the middle of the 0 to 85 C drift, so at either end of the range the neighbours need not bracket 2.5 GHz; the
  drift there was 0.57 MHz/K against the 0.4 MHz/K of the target. The next ``make crossings`` (on 8dd2268, with
  EN's track moved) read -1.15 MHz there and -9.46 MHz at ff, 1.71 V, 85 C, R/C low, where the trim took band 16 at
  a count of 1020 against 1026.5 (band 15 read 1032), and both held bands reached 2.5 GHz with 36.0 and 31.5 MHz to
  spare. Not mended; listed in signoff/pending.

The reference diode broke the latch-up rule once it was W 16
  In the third attempt above the turn-around diode M3 was W 16, and drawn in one finger its diffusion reached more
  than 15 um from the row's tap along the bottom (Magic, LU.3, two errors at the axis). It was drawn in two
  fingers; the attempt was not kept.

The steeper weighting left the high-Q crossings below the DAC's first code
  Also in the third attempt above: with 4 uA segments the CI corners trimmed at AMP 2 (tt, ff_hot) to 11 (ss with
  85 C), but ``make crossings`` on that tree found ff, 1.89 V, 0 C at AMP 0 with DET at 0.763 Vppd, swinging
  0.795 Vppd, with the model 0.537% off the transistors (its band 31 swung 0.87 Vppd there, near the top of the
  0.1 to 0.9 Vppd over which it is characterised), and ss, 1.71 V, 0 C, R/C low at AMP 1, 0.816 Vppd. With the
  segments at 3.6 uA, AMP 3 carried what AMP 2 had, and the crossings (``signoff sim crossings/vco.toml trimmed
  --corner ff_cold,ss_cold_cap_low,ff_hot_cap_high``) swung 0.729 and 0.745 Vppd with the model 0.474% off.

Detector
--------

Phase margin of 28 degrees at first cut
  The output amplifier rang for about 100 ns. Its Miller capacitor was too small against the pole of the 5 pF
  test-pin load and the pole at the input gate behind a 1 Mohm feedback network. Fixed with 0.5 pF of
  compensation and a 28 kohm nulling resistor, a 30 uA output stage, and a lead capacitor across the feedback
  resistor.

Mismatch sigma of 16.7 mV at DET
  About 6.6% of a 0.4 Vppd reading. Small followers (10/1) and 10 uA sinks (2/1) dominated. Fixed with 40/2 lvt
  followers, 10/8 sinks, a 40/2 input pair and a 4/8 mirror, which brings sigma to about 6 mV.

Slow settling tail of about 100 ns
  After the input pair grew, the lead capacitor no longer matched the gate capacitance behind the 1 Mohm network.
  Fixed by retuning the lead capacitor and halving the network to 100k/400k.

Follower sinks at 0.18 V of headroom at ss_cold
  With standard-threshold followers. Fixed with lvt followers.

Long-channel sinks drew 58% more than W/L suggests
  15.8 uA instead of 10 uA at L = 8 um. Fixed by trimming the width to 10 um.

DET took about 300 ns to settle within 1 mV into 5 pF
  The output stage slewed at about 2.5 V/us and the loop crossed over at 3.7 MHz, with 0.8 pF hold capacitors
  creeping up to the peak and a 40 ns tail, so every AMP reading cost a 400 ns run of the whole circuit. Fixed
  with a 75 uA output source and W 30 output device (15 MHz crossover), 0.2 pF hold capacitors, 12.5 kohm
  divider units (10 kohm at REF and FB) and new compensation (16 kohm, 0.4 pF): DET now settles in 54 to 85 ns
  over 0.4 to 0.9 Vppd at tt, ss_cold and ff_hot, with at least 63 degrees of phase margin.

Settle stuck at 125 to 160 ns after the output current went up
  REF and FB sat behind 20 to 80 kohm against about 0.6 pF of pair gate, so the pair's tail dragged REF during
  slewing, and the lead capacitor formed a slow pole-zero pair with a 16 to 25 ns tail. Fixed by the low-impedance
  divider units and a retuned lead capacitor.

Disabled current rose from 3 to 21 uA with the low-impedance dividers
  The followers kept driving the dividers with test_en low. A PMOS switch in the followers' drains now turns
  them off (DET below 0.1 mV, current below 0.12 uA, disabled).

A W 160 input pair cut the phase margin to 41 to 48 degrees
  Its gate capacitance at FB and REF added a pole. The pair stays at W 80, and the mismatch margin came from
  larger standard-threshold followers (W 80 L 2), a second and third replica and long-channel mirror devices:
  the worst of 10 mismatch samples fell from 8.76% to 4.89% at tt.

The detector's line read the drawn core's tank 1 to 6% low
  The bench drove the tank's 2f common-mode ripple with its peak on top of each side's peak, where the drawn core's
  tank puts about 0.4 of it, and the line was fitted at 27 C only, while the detector reads about 4% lower at
  85 C than at 27 C on the slow corner. In the trimmed bench on the drawn core DET read 2.1 to 2.3% low at tt and
  ss_cold, 4.8% at ff_hot and 6.3% at ss with 85 C. The bench's ripple now has the tank's size and phase, and the
  line is fitted on the typical schematic at 0, 27 and 85 C; the next trimmed runs read 1.1, 1.2, 3.7 and 5.2%
  low (with the DAC and varactor changes of the same step, so the two sets are not a clean comparison).

The phase margin fell to 58 degrees at ss, 0 C, with R and C low
  Found by ``make crossings``. The nulling resistor and the Miller capacitor both sit at their low corner there,
  which moves the left-half-plane zero up and away from the output pole. The resistor went from 16k to 20k (L 16
  to 20): the margin is 61.7 degrees there and 64.8 at ff, 1.71 V, 85 C. A larger lead capacitor at FB (0.24 pF)
  gave 61.9 degrees but slowed DET's settling at ss_cold from 79 to 129 ns. The new resistor costs some settling
  too: 87 ns at ss_cold, and 107 ns at ss, 85 C, which stays listed in signoff/pending.
  Mended with a larger output stage and the resistor lower again: the source M25 went from W 36 to 48 (about 100
  uA) and M24 from W 30 to 40, which moves the output pole up. With the replica change below DET settled in 102 ns
  at ss with 85 C; with the larger stage and 20k, in 111 ns (more margin, slower); with 16k in 100.5 ns; with 14k
  in 95.1 ns, but 59.5 degrees at ss, 0 C, R/C low; with 15k, kept, in 97.8 ns, with 60.6 degrees there and 65.1
  at ff_hot (``signoff sim signoff/vco.toml detector detector_loop`` and ``signoff sim crossings/vco.toml
  detector_loop --corner ss_cold_cap_low``).

DET read 3 to 4% lower at 85 C than at 0 C
  The detector bench at tt, ss_cold and ff_hot, each at 0, 27 and 85 C (``signoff sim signoff/vco.toml detector
  --corner tt,ss_cold,ff_hot --at temp=0,27,85 --samples 0``), read 0.6 Vppd +1.0, -0.3 and -3.2% off at tt,
  -0.2, -1.3 and -4.0% at ss_cold and +1.2, -0.1 and -3.0% at ff_hot through the stated line, and the trimmed
  bench read the drawn core's tank 3.6% low at ff_hot and 5.4% low at ss with 85 C. The rectified voltage's
  slope, about 1 - nV_T/2A for a peak A a side, falls as V_T rises, and the replica's nV_T ln 2 left about half of
  that uncovered at 0.6 Vppd. With the replica at three times the rectifiers' density (four copies on six sinks)
  the hot readings at 0.6 Vppd came to -1.9, -2.9 and -1.9%; at four times (eight sinks), kept, to -1.0, -2.0 and
  -1.2%, with 0 C at -0.7, -2.3 and -0.6%. The line, refitted by lovat/fit_detector.py, is DET = 0.0603 V + 0.4947
  Vppd: the replica's extra current lifts DET by about 86 mV at every swing. The trimmed bench now reads the tank
  1.5% low at tt, 3.0% at ss_cold, 2.0% at ff_hot and 3.3% at ss with 85 C, and the worst of the 10 mismatch
  samples rose from 4.6 to 5.8%.

DET read 5% low at ff, 1.71 V, 85 C
  The crossing row amplitude_high_ff_low_supply. Scratch runs of the detector bench's deck at ff, 85 C, printing
  the inner nodes, put the loss in the follower on the replica side: as the swing goes from 0.4 to 0.9 Vppd the
  feedback string's current into VRF changes by about 4 uA, and VRF moves 16 mV at 1.71 V (14.7 mV at 1.89 V),
  where that follower carries 11.7 to 15.7 uA; the follower on the rectifier side, whose string goes to VSS,
  follows VS within 5%. Attempts at the detector bench (``--corner ff_hot --at vdd=1.71``), each with the line
  refitted: the replica at four times the density (above) read -5.1% at 0.6 Vppd, about as before; the
  followers' body on their sources, in a p-well of their own in deep n-well, read -5.2%, and slowed DET at
  ss_cold, 0 C, to 101 ns; three times the followers' current read -3.3%, but ss_cold read 5.7% low at 0 C and
  settled in 104 to 111 ns. The last two were not kept. With the steeper band weighting in 4 uA segments (Core
  and bank above) the trim at that crossing took band 15 at AMP 3 and swung 0.779 Vppd at 0.3 V; in 3.6 uA
  segments it met the row at 0.707 Vppd, by where the landing fell. On the kept core the trim takes band 15 at AMP
  5 and swings 0.723 Vppd, with DET 5.8% under the tank. Not mended; the row stays in signoff/pending.

The detector settling row ran no amplitude
  Its deck takes the swing from the row's amplitude_vppd, which the row did not give, so every run stopped in
  ngspice. The row now runs at 0.4 and 0.9 Vppd.

The loop bench read false poles
  Its four copies shared the bias line and the tank nodes, so the forward copy's DET swing reached the closed
  copy through gate-drain capacitance (a phase margin of -265 degrees with the new sizes, and 78.5 where the
  true figure was 74.8 degrees on the old circuit). Each copy now has its own bias, tank sources and enable.

DET read 8.6% low with R and C low and 9.9% high with R and C high once IBIAS rose with temperature
  ``signoff sim signoff/vco.toml detector --corner tt,ss_cold,ff_hot --samples 0 --at temp=0,27,85`` (and
  ``--at vdd=1.71``, and the crossings) read 0.6 Vppd -1.9, -0.8 and +0.7% off at tt at 0, 27 and 85 C, -3.2% at
  ss_cold, -6.0% at ff, 1.71 V, 0 C, -8.2% at ss, 1.71 V, 0 C, R/C low and +4.8% at ff, 1.89 V, 85 C, R/C high
  (+9.9% at 0.4 Vppd). Scratch runs of the bench's deck, printing the inner nodes, put VS - VR within about 1% over
  process and supply, and the loss in the followers: each moved by its string's current over its 1/gm (about a
  sixth of the gain, scaled by the R corner and by n V_T / I), the signal follower's body effect gave it a gain of
  0.82 to 0.84 that moved with process and supply, and the amplifier's W/L 0.5 mirror sat 0.25 to 0.42 V above Y,
  so its offset rose 1.2 mV from 0 to 85 C (6 mV at DET). With IBIAS at +0.45 %/K the replica at four times the
  density overcompensated: VS - VR rose 4.1 mV from 0 to 85 C at 0.6 Vppd (1.4 mV at three times, -2.0 mV at
  twice). Fixed with the replica at 2.5 times (four copies on five sinks: 106.8, 106.7 and 106.7 mV at 0, 27 and
  85 C), followers with their body on their source in p-wells of their own (gain 1), strings at gain 3 with two
  balance units from VSF to DET and two from VRF to VSS, so both followers carry the same current at every swing
  and corner and their Vgs cancel, and the mirror at M24's current density (W 20 L 1). 0.6 Vppd now reads within
  -1.0 to +0.4% at every corner and crossing at 0 and 85 C, 0.5 to 0.7 Vppd within 1.1%, 0.4 to 0.9 Vppd within
  4.5%. At tt DET moves -1.1 mV from 0 to 85 C with IBIAS's coefficient and +0.2 mV with IBIAS flat, where the
  old circuit moved +7.7 and -1.1 mV. The detector draws 183 to 301 uA (186 to 281 before). At ff, 1.71 V, 85 C
  (the row amplitude_high_ff_low_supply) DET now reads 0.6 Vppd 0.6% low, where it read 3.3% low. In the trimmed
  bench (``signoff sim -j 1 signoff/vco.toml trimmed --corner ff_hot --at vdd=1.71``, ``--corner ss_cold --at
  temp=85`` and the crossing ss_cold_cap_low) DET reads the tank 1.2, 2.0 and 1.5% low at the trimmed codes, where
  it read 5.8, 3.3 and 6.6% low.

The stated line read 0.6 Vppd about 1% low at every corner
  The rectifiers' transfer bends (its n V_T ln term), so a line over 0.4 to 0.9 Vppd passes under the middle:
  0.5 to 0.7 Vppd read up to -1.6% at ss, 1.71 V, 85 C, R/C low. lovat/fit_detector.py now fits over 0.5 to 0.7
  Vppd, where the trim reads DET against its target: DET = 0.0061 V + 0.5219 Vppd; 0.4 Vppd reads up to 4.5% high.

A super source follower rang at 35 to 50 MHz
  Tried first against the followers' 1/gm: a pmos shunt from VDDF into each follower's source, driven from its
  drain. Its DC output impedance fell to tens of ohm, but its local loop crossed at 15 to 50 MHz: the output
  impedance peaked at 14 kohm (body on source) or 7 kohm (body on VSS) near 35 to 50 MHz with 0.2 pF at the drain,
  4.9 kohm with 2 pF, and DET settled in 100 to 160 ns. A standard-threshold shunt had left the follower in
  triode at ss, 0 C (abs(Vtp) 1.05 V there). Not kept.

Balanced followers with their body on VSS latched DET at 1.6 V
  At ss, 1.71 V, 0 C, R/C low with 6 uA follower sinks: the balance unit from DET lifts VSF, which feeds REF, and
  the body effect left too little of the follower to hold VSF. They also read by process (-1.8 to -2.1% at ss,
  +0.7 to +1.0% at ff, at 0.6 Vppd). With the body on the source, DET forced to 1.4 V for 30 ns comes back (6 and
  17 uA sinks; ss, 0 C with R/C high and low, ff, 85 C at 1.71 and 1.89 V): with both followers off REF equals FB
  to first order, and the replica follower stays on longer, so FB wins.

The loop bench read 10 to 15 dB of loop gain
  With the balance units DET reaches REF through VSF, and the bench, opened at FB alone, measured a loop that
  included that inner path. It now opens both inputs (FB driven, REF held by 1 F) and takes H = (FB - REF)/DET.
  The old circuit reads 72.4 degrees at tt and 57.3 at ss, 0 C, R/C low in it (73.5 and 58.1 before).

DET overshot 15 to 20% and settled in 98 to 104 ns after the balance
  At ss, 1.71 V, 0 C, R/C low and ff, 1.71 V, 0 C, 0.9 Vppd: DET slews at 20 V/us on M25's 100 uA and the
  amplifier comes out of slewing late; VS follows VSF through the follower's gate. Fixed with 0.24 pF from Y to
  M25's gate, fed from PB through 50k, so that M25 pushes as M24 lets go (98 to 88 ns), the lead capacitor from
  9 to 8 um (0.13 pF) and the nulling resistor from 15k to 19k: at most 85 ns at every corner and crossing at 0
  and 85 C, 82.5 ns at ff, 1.89 V, 85 C, R/C high (101 ns before, 106.6 in ``make crossings``), with 63.2 degrees
  at ss, 0 C, R/C low. Attempts: a Miller capacitor of 15 or 16 um (73 degrees, 102 to 118 ns at R/C high), a
  lead capacitor of 11 to 13 um (130 to 172 ns at R/C high), 0.5 pF hold capacitors or 0.3 pF at REF (no gain),
  the nulling resistor at 21k (99 ns).

The worst mismatch sample read 8.2% with the W 20 L 1 mirror
  ``signoff sim signoff/vco.toml detector --corner tt --samples 10``: DET sigma 8.2 mV at 0.4 Vppd. A 1 mV step on
  each gate moved DET 5.6 mV for the mirror (sigma 0.75 mV a device), 4.4 for the pair, 3.0 for the followers,
  1.3 for a rectifier and 0.7 for a replica copy. A W 40 L 2 mirror gave 5.9 mV (5.2%) but settled in 114 ns,
  W 8 L 4 5.4 mV (6.5%) and 94 ns, W 10 L 2 6.8 mV (7.7%). Kept: W 20 L 1 over 3.3k of degeneration, 2.8 mV a mV,
  sigma 5.6 mV, worst 4.9% through the new line (old circuit: 5.1 mV, 5.8%).

Entering test mode lifted the hold nodes above the supply and dragged NBIAS down
  The detector_entry bench on the old circuit (TEST_EN raised 60 ns into a steady swing, ``signoff sim
  signoff/vco.toml detector_entry``): DET came within 1 mV of its final value 371 to 509 ns after the edge, NBIAS
  fell 694 to 716 mV and VS and VR reached 2.61 to 3.11 V. The entry bench at tt (the whole VCO on the drawn core
  through the procedure's entry) read DET 1.383 V, 2.64 Vppd, 300 ns after TEST_EN, and the procedure stopped at
  AMP 0. Cause: M3 joined the discharged sink gates (186 um2) to NBIAS, and with the sinks off the rectifiers had
  left VS and VR near 1.45 V, so when VDDF came on the followers' channel charge lifted them. Fix: the detector's own
  bias leg (M35, always on, mirrored from NBIAS, feeding the NB diode M38 through M37 in test mode), the sinks and
  the amplifier's reference on NB, VS, VR and the replica's gate VCMR held low while disabled, and the rectifiers'
  and replica's drains on VDDF with the followers'. DET now settles in 71 to 121 ns at the three corners and 75 to
  112 ns at the five crossings, NBIAS moves at most 1.2 mV and the hold nodes stay 574 mV under the supply. With
  TEST_EN low the detector now draws the leg's 7.8 to 12.8 uA, where it drew 0.12 uA.

The sinks' gates on NBIAS at all times kicked it 94 mV up
  First attempt at the entry: no switch on NBIAS, the sinks always biased, the rectifiers' and replica's drains on
  VDDF. NBIAS no longer fell, but the sinks' drains, stepping from 0 to about 1 V while in triode, pushed it up
  94 mV for about 10 ns (detector_entry at tt), and on the whole VCO (entry bench, tt) the tank's swing went from
  0.315 to 0.62 Vppd for about 10 ns. The replica's gates, inverted while VDDF rose, lifted VCM to 2.39 V. Hence the
  own leg, and the switch M43 that keeps VCMR low until VDDF is up.

DET took 230 to 440 ns to settle after TEST_EN with the hold nodes held low
  The amplifier came up last: PB fell from VDD on M16's 10 uA, and M25's gate PG came down behind R18's 50k with
  C15 on it, so DET slewed on a weak M25, overshot and settled 233 to 442 ns after the edge. A 40 uA reference
  brought PB down in a few ns (190 to 343 ns); M25's gate on PB itself, without the 50k and the 0.24 pF kick from
  Y, brought DET within 100 ns of the edge at every corner. On the leg below, keeping the kick (R18 50k) left 211 to
  406 ns, and R18 at 25k 140 to 280 ns with DET's settling after a swing step at 114 ns at ss_cold. Without the
  kick, detector_settle at ss_cold_cap_low first read 109 ns (70 ns before); most of that lay in the leg below, and
  with it mended the row reads 85.5 ns there (limit 100).

The leg first set NB 24 to 29 mV under NBIAS at ss, 0 C, R/C low
  The sinks ran about 20% low and DET's settling there slowed to 101 to 120 ns. The W 2 feed switch M39 could not pass
  40 uA from a gate at 1.71 V with NB under it, so M37 sat in triode, and the single W 16 M37 and W 8 M38 did not
  follow the W 4 M36 and W 2 M35 at that corner. M39 is now W 16, and M37 and M38 are four fingers of M36's and
  M35's width (NB 17 mV under NBIAS there, settling 85.5 ns).

The amplifier on the leg's PMOS line read 11.7% in a mismatch sample
  M19 and M25 mirrored from M36 in place of PB, switched at their drains, brought DET within 47 to 96 ns of
  TEST_EN, but sample 8 of the detector_mismatch row read 11.65% at 0.4 Vppd (limit 10). Over 100 samples it read
  sigma 2.16% and the kept circuit 2.19%, so that sample's draw weighs more than the circuit; the row holds the
  specification's 10 samples, and the kept circuit reads 7.94% there in the CI run named in the README. Not kept.

Buffer and divider
------------------

CK_OUT duty of 31% at ss_cold, high level only 1.43 V
  The lvt stages rise and fall unevenly at large signal, and one final inverter was too weak for about 35 fF.
  Fixed with a standard-threshold cross-coupled latch between the two sides, half the size of the stage before it,
  and a two-stage tapered driver whose skews cancel.

An lvt latch at the gain-stage outputs made the duty worse
  Sized 2/2 it gave 25% duty, and at 3/3 it held both sides low, because it fought the gain stage and had the same
  uneven edges. It is kept at the least width (0.42 um).

divider_speed seemed to fail at 4 GHz
  The bench's own clock inverters did not swing rail to rail. Fixed with a stronger first inverter and a check of
  the clock's swing in the bench.

buffer_startup judged good half-cycles as bad, and accepted CK_OUT riding up with the supply
  A peak taken from a mid-rail crossing could sit just above mid-rail, and a long half-cycle that followed the
  ramp counted as good. Each half-cycle is now classed by the side of mid-rail that it moves furthest from, and a
  half-cycle longer than one input period counts as bad.

ck_div_mhz failed at ss_cold
  A 10 ns window cannot always hold two CK_DIV periods. The window is now 34 input periods.

Counter in the chain bench
--------------------------

COUNT read unknown in d_cosim
  The CK_DIV domain never saw its reset. TEST_EN was low from time 0 with no edge, CK_DIV was still stopped, and
  a Verilog asynchronous reset acts only on an edge, so the Gray count stayed unknown while COUNT_VALID toggled.
  In silicon the reset is a level and holds those flops. The chain bench pulsed TEST_EN once before it rose, as a
  stopgap. The CK_DIV domain's reset synchroniser is now cleared by the REFCLK domain's synchronised reset, which
  REFCLK's first edge sets while TEST_EN is low, and is still released on CK_DIV. The reset test
  (``benches/counter_reset.sv``) holds CK_DIV and TEST_EN low from time 0 and reads 0 unknown outputs, against 16
  with the old RTL, and the chain bench now raises TEST_EN once.

The chain bench's reading stopped at ff, 1.89 V, 0 C
  Found by ``make crossings``. At one hard edge ngspice cut its time step far below the 11 digits that wrdata
  prints, so eight rows carried the same printed time, and the waveform reader refused the file as a time that does
  not rise. The reader now keeps the last row of a repeated time and still refuses a time that falls; the count
  there is 0.35 off f/16.

The chain bench counted twice the edges
  The first adc_bridge had a band between its low and high thresholds, inside which its output is unknown. A
  rising edge then went 0, unknown, 1, which Verilog takes as two rising edges, so both REFCLK and CK_DIV counted
  double and the window was 8 cycles long. The bridges now have one threshold at half the supply.

The trim search chose AMP 15 at tt
  The search read DET after 90 ns, when the detector's output was still rising, and the detector's line had been
  fitted with 25 mV of 2f ripple where the tank gives about 5 mV at 0.69 Vppd. DET read 58% of the tank's
  amplitude. The AMP search now runs 400 ns and averages DET over the last 30 ns, and the detector bench drives a
  ripple of 7.5 mV peak per Vppd, as the tank gives, before the line is fitted again. The converted reading is now
  within 2.4 to 3.5% of the tank's amplitude at the trimmed codes (trimmed bench, all three corners).

Counter flow
------------

The Gray decode and the window's subtraction missed 6.4 ns by 0.43 ns at the slow corner
  The REFCLK path ran from the second synchroniser flop through the Gray-to-binary chain and the 16-bit
  subtraction. The decoded value is now a register of its own, so each window is sampled one REFCLK cycle later;
  window lengths, counts and COUNT_VALID's period are unchanged. The chain bench's reader takes three sampler
  cycles for two.

The kit's full adders missed timing by 4.9 ns
  Synthesis mapped the counters onto ripple chains of the kit's full adders. The flow leaves ADDER_MAP_FILE
  empty, so Yosys builds the adders from gates.

The router took 30 passes over output pins on met3 at the right edge
  The pins are now placed on the top and bottom edges only, and detailed routing ends in a few passes.

Model
-----

A sign error in the drive current read C and G negative
  The first parameter file had every capacitance and conductance negative: a source's branch current in ngspice
  flows into its positive node, which here is the drive, so the current into the tank is the branch current
  itself. The admittance now takes it as it is, and a test drives a known capacitor and a negative conductance.

The bank's codes built from bits alone read bands 15 and 31 0.5 to 0.7% low
  Each bit's capacitance measured alone on band 0 added up to 19 fF more than band 31 measured whole at 0.7 Vppd
  (1789 against 1770 fF at tt), and 14 fF more at band 15, so the model's frequency fell 0.52% below the
  transistors at band 15 and 0.69% at band 31. The bits give less together than alone. Each bit is now also taken
  off band 31, which measures the sum of its couplings to the others, and a product form c_i c_j shares that sum
  out among the pairs. The model's largest frequency error at bands 0, 15, 16 and 31 fell to 0.19% at tt, and
  band 3 and band 12, measured whole, agree within 2.7 fF.

A cubic along the swing put the model's swing 2.5% under the transistors at tt's chosen codes
  With the levels 0.2 Vppd apart, straight lines between them read the swing up to 2.3% higher than block runs
  0.05 Vppd apart, and a cubic through the four nearest levels came within 0.3% of them. The model's swing is the
  first harmonic, while the benches read peak to peak, and the straight lines' error had offset most of that: with
  the cubic the model read 2.5% under the transistors at tt's chosen codes (4.9% at band 0, 0.3 V), DET read AMP 4
  under the target where the transistors read 0.605 Vppd, and the trim took AMP 5 with 0.7211 Vppd, over the
  0.72 row. The straight lines were kept: at tt the trim takes band 13 at AMP 4 again, the model's amplitude error
  at the chosen codes is 0.72% (1.10% with the temperature at 85 C, 1.91% at 1.71 V), and its frequency lies
  within 0.12% of the transistors at bands 0, 15, 16 and 31.

The tail current is not quite a product of its group and AMP weights
  Taken from eight operating points as a group weight times an AMP weight, each straight in its bits, the tail
  at the top code (group 7, AMP 15) came 0.42% off at 27 C and 0.66% high at 85 C, where the DAC loses headroom, past
  the 0.5% check. tank_core alone takes all 128 operating points in about a second of analysis (the whole VCO took
  60 s with every block on the tank, the divider needing gmin stepping), so every code is simulated.

A mismatch sample's loads read 3 fF off when tank_core came after them in the deck
  The loads come in as the run with every block less tank_core alone. A sample draws its devices in netlist order,
  so with the detector, buffer and divider before tank_core, tank_core drew differently in the two decks and the
  loads moved 3.2 fF; with tank_core first in every deck they agree with the nominal loads within 0.01 fF.

Block runs of tank_core alone lose the loads' own slope with frequency
  The detector, buffer and divider superpose on tank_core within 0.015 fF at every control and at band 31, but
  their capacitance moves 0.35 fF from 2.5 to 2.2 GHz, which the slope runs of tank_core alone do not see: up to
  0.02% of frequency at the band ends, left as it is. The 10 ps step reads C high by the trapezoidal rule's
  (w h)^2 / 12, 0.2% at 2.5 GHz; the fit divides it out, after which 2 and 5 ps runs agree within 0.01 fF
  and the 10 ps run lies 0.2 fF from them.

The tester's scan at AMP 12 stops the model at tt
  With the model stopping above its top level (1.1 Vppd), the band scan at AMP 12 drives band 0 past it at tt,
  and the model bench stops there. The scan has to run at a code that brings a middle band near the target, inside
  the model's range and below the stress limit.

Trimmed bench
-------------

The touch-up after the AMP trim moved between two bands and back
  At the scan code the band nearest 2.5 GHz was one band, at the trimmed code (lower current, lower amplitude
  and so slightly higher frequency) its neighbour, and a loop of checks went back and forth. The search now makes
  at most one move to a neighbour after the AMP trim, and trims AMP again there.

The trim chose a band two steps from 2.5 GHz where the coil's Q is high
  Found by ``make crossings`` at ss, 1.71 V, 0 C with R and C low. The scan code swings the tank by 1.5 Vppd there
  and the trimmed code by 0.63 Vppd, and frequency moves with amplitude, so the scan's band lay about three band
  steps from the nearest band at the trimmed code. The single move to a neighbour left band 17 at 2.461 GHz, with
  both neighbours below 2.5 GHz (trim_bracket -20.3 MHz). The search now walks to a neighbour as long as one is
  nearer at its trimmed code, and trims AMP again on each band it reaches; a band once left is not taken again,
  which ends the back and forth of the earlier touch-up.

The trimmed amplitude reached 0.722 Vppd at ff, 1.71 V, 85 C
  Found by ``make crossings`` and kept as rows of signoff/vco.toml. The trim stops at AMP 5, where the detector
  reads 6.5% under the tank (its least headroom), AMP 4 reads 0.567 Vppd, a step of 11% at these low codes, and
  the swing rises another 7% from 0.9 to 0.3 V as the frequency rises. Not mended yet; it stays in
  signoff/pending.

  A second look, at the detector alone (``signoff sim signoff/vco.toml detector --corner ff_hot --at vdd=1.71``):
  its reading through the stated line falls 2.5, 5.2, 5.9, 5.8, 5.4 and 4.9% short of 0.4 to 0.9 Vppd, where the
  same corner at 1.89 V is at most 3.0% short, so its slope is 7% under the line's at 1.71 V and the supply, not
  the tank, costs the step. Scratch runs of that bench's deck at 0.4 and 0.9 Vppd, printing the inner nodes, put
  the loss in the followers behind the rectifiers: VS - VR moves 86.5 mV at 1.71 V and 87.0 mV at 1.89 V, but
  VSF - VRF moves 58.3 and 60.3 mV, since the followers' sources sit 0.13 V lower at 1.71 V, where the body effect
  takes more of their gain, and VRF moves 11 mV with DET through the feedback string. With the trim on the model, ``make trim CORNER=ff TEMP=85`` (1.8 V, no wire loads)
  also chose AMP 5 on band 15 and gave 0.742 Vppd at 0.3 V on the transistors. A 4-bit binary DAC on eight fixed
  units cannot step finer than 8 to 12% at the low codes while it keeps the range that ss at 85 C needs (AMP 13
  of 15), so the mends left are a detector whose gain holds at 1.71 V, or a DAC whose steps are a constant ratio.

The trimmed amplitude reached 0.743 Vppd at ff_hot once the tester's count chose the band
  With the search on the model, the tester's count put band 16 at 1020 and band 15 at 1030 at the trimmed code,
  so the trim took band 16, where the search on transistors had taken band 15 (2.5128 and 2.4880 GHz at 0.9 V,
  12.8 MHz above and 12.0 MHz below). On band 16 the model's DET read 0.596 Vppd at AMP 3, so the trim took AMP
  4, a DAC step of 9%; at AMP 4 the model read 0.6615 Vppd where the transistors read 0.6751, 2.0% more, so the
  transistors' own DET at AMP 3 would likely have reached 0.6. The transistors then swung
  0.7005 Vppd at 0.9 V, which DET read 3.6% low, and 0.7428 Vppd at 0.3 V (limit 0.72). The three terms, a step
  of up to 9% at these codes, DET up to 3.6% low at ff_hot and the swing 6 to 12% up from 0.9 to 0.3 V, add to
  more than the window of 20% above 0.6 Vppd, so the row held before only because the trim landed low in a step
  on band 15. A driven run of the drawn core at band 16, AMP 4, 0.6965 Vppd and 2.488 GHz for 60 ns gave a
  steady G of -2.5624 mS against the coil's 2.604 mS, so a balance taken from the drive there lies about 1.4%
  under the oscillator's own swing of 0.6936 Vppd (first harmonic). The model's 0.6797 Vppd lies a further 0.6%
  lower, which we put down to its straight lines between the three tail currents; that was not run apart. The
  trimmed bench now also runs the transistors at the code below the chosen one (det_reading_below_vppd), which at
  ff_hot read 0.6005 Vppd at AMP 3 in the CI run named in the README: a trim on silicon would just take AMP 3.
  A model that chose AMP 3 there would not mend the design: tank_core's start-up loop gain at band 31 is 1.86 at
  AMP 3 and 2.02 at AMP 4 at ff_hot (``signoff sim signoff/tank_core.toml startup_gain --corner ff_hot --at
  amp=3,4``), so at ff_hot one DAC step spans both the start-up margin and the top of the amplitude window. The
  mend needs finer tail steps where ff_hot trims, such as a DAC whose steps are a constant ratio, or a swing that
  varies less with the control voltage. Re-fitting the
  detector's line over the three corners moves the reading at AMP 3 only from 0.596 to 0.598 Vppd. The steeper
  band weighting (Core and bank above) met it, trimming band 16 at AMP 3 with 0.709 Vppd at most, but was not kept.
  A trial of the model with the pair taken at five tail currents in place of three lowered its amplitude error at
  the chosen codes at ff_hot from 4.8 to 3.6% under that weighting, moved its choice to band 15, and the trim took
  band 15 at AMP 2, where the transistors swung 0.729 Vppd; the trial was not kept either. With the detector's
  replica at four times the density (Detector above) DET reads the tank 2.0% low at ff_hot where it read 3.6%, the
  model's count puts band 15 nearest 2.5 GHz, and the trim takes band 15 at AMP 4, 0.693 Vppd at most, as the
  search on transistors did. The row holds by where the landing falls, as the next note shows.

The amplitude window is narrower than a DAC step
  From the trimmed bench's DET at the chosen code and the one below (the runs of the steeper weighting in 4 uA
  segments, Core and bank above), the tail current at which DET reaches 0.6
  Vppd and the one at which the swing at 0.3 V reaches 0.72 Vppd lie 4.7% apart on band 16 at ff_hot, 6% on band
  15 there, about 6% at tt and 2.9% at ss with 85 C (DET 3.3% low there and the swing 8% up from 0.9 to 0.3 V).
  The DAC steps 11% from AMP 1 to 2 and 5% from AMP 10 to 11, and a trim that stops at the first code reaching the
  target lands anywhere in a step, so the upper amplitude row holds where the 0.6 Vppd point falls low in a step
  and misses where it falls high: the run names which. On the kept core, ss at 85 C reads 0.597 Vppd at AMP 12,
  0.003 under the target, and swings 0.713 Vppd at AMP 13; ss, 1.71 V, 0 C, R/C low reads 0.5998 Vppd at AMP 1
  and swings 0.779 Vppd at AMP 2 (``make crossings``). The range that the corners need (ff at 0 C with R low trims
  AMP 0 and still reads 0.643 Vppd; ss at 85 C with R high takes AMP 13 with two codes in hand) is about
  2.9 to 1, and 16 codes over that range cannot step finer than 7.4% even in equal ratios. What would close it is
  a fifth amplitude bit, a tail that follows the coil's loss with temperature (about 2.2 to 1 left for the code),
  or a DAC in equal ratios together with a detector within 1% of the tank.

DET read 15% low at ss with 85 C
  The AMP search ran 150 ns with the old detector, which needed about 300 ns to settle. With the faster detector
  the search runs 120 ns (start-up of about 10 ns, DET within 1 mV in under 100 ns, a 10 ns average).

The extracted core ran about ten times slower than the schematic
  The kit's generators draw the pair as 192 fingers and the bank as 62 MIM units, each a device in Magic's
  netlist, with 1,600 coupling capacitors: a 70 ns band-scan run of the whole VCO took 208 s at tt, against about
  19 s on the schematic. Magic's own merge of parallel devices (ext2spice merge) gave the merged device the
  summed diffusion area and M= as well, which multiplied the area again: the tank's conductance rose 2.6 times
  and the start-up loop gain fell from 2.25 to 0.95. lovat/reduce_extracted.py now joins parallel devices with
  the area shared out per device, and moves couplings under 1 fF to ground. The loop gain agrees with the
  finger-by-finger netlist within 0.3%; joining the transistors alone brought 20 ns of the whole VCO to 12.7 s,
  and joining the MIM units and grounding the small couplings to 6.9 s, with the frequency within 0.1 MHz.

Power counted the bias current twice
  The bench's 20 uA bias source hangs from the supply, so the supply current already held it, and the power at
  the IBIAS pin was added on top (about 0.04 mW high at tt). The bias current is now taken out of the supply's
  share.

Power took out 20 uA of bias at every temperature
  The bias source gained its 0.45 %/K, and the bench still took a fixed 20 uA out of the supply's share: 5.2 uA
  too little at 85 C, 2.4 uA too much at 0 C. It now takes out the source's own current at the run's temperature.

A part tested hot swung above the window when held cold
  The trimmed bench with the tester at 85 C and the transistors at 0 C, on the core with IBIAS rising 0.45 %/K:
  at tt the model trimmed band 13 at AMP 7 and the transistors swung 0.775 to 0.860 Vppd from 1.5 to 0.3 V
  (limit 0.72); at ff, 1.89 V, R/C low, band 16 at AMP 3 swung 0.799 to 0.877 Vppd and the core's stress reached
  2.112 V. The swing at a fixed code still falls more from 0 to 85 C than the tail's 0.45 %/K follows (design
  review T1). Both bands still reached 2.5 GHz (39.6 and 25.9 MHz to spare), but at ff f(0.9 V) lay 31 MHz above
  2.5 GHz at 0 C, with both neighbours above too: the band drifted 0.57 MHz/K there against the procedure's 0.45.
  Not mended in the bench; the rows amplitude_high_hot_test_ss_cold and amplitude_high_hot_test_ff_cold judge it.

Build
-----

make sim TEMP=0 stopped in iverilog
  make puts variables given on its command line into the recipes' environment, and iverilog takes TEMP as its
  folder for temporary files. The Makefile now keeps the make sim settings out of the environment.
