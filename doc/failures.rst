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
  In silicon the reset is a level and holds those flops. The chain bench now pulses TEST_EN once before it rises,
  as a tester toggles test mode. The counter's own Icarus reset test, which holds CK_DIV low, is still to come.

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

Trimmed bench
-------------

Power counted the bias current twice
  The bench's 20 uA bias source hangs from the supply, so the supply current already held it, and the power at
  the IBIAS pin was added on top (about 0.04 mW high at tt). The bias current is now taken out of the supply's
  share.

Build
-----

make sim TEMP=0 stopped in iverilog
  make puts variables given on its command line into the recipes' environment, and iverilog takes TEMP as its
  folder for temporary files. The Makefile now keeps the make sim settings out of the environment.
