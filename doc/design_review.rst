Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the kit's model files.
Each finding below is a failing case that the review worked through, with what the design does about it and the test
or run that shows it closed. Where that test does not run yet, the row says so and why. Rows S1 to S5 come from a
second review, of the first circuit, made by reading the netlists and a whole CI run's figures, with held-out runs
of the trimmed bench at two crossings. Rows T1 to T14 come from a third review, of the drawn core, the model and the
trim as a product; this table holds those closed so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - R1
     - The 16-cycle window reads 156 MHz a count, so about seven bands read the same count and the chosen band can
       miss 2.5 GHz.
     - high
     - The transistor search chooses the band by the tank frequency taken from the waveform by the measurement
       module. The tester's procedure will count over the 1024-cycle window once the model lands.
     - ``tests/test_measure.py`` tells two tones 0.3% apart. The trimmed bench prints ``bracket_margin_mhz``
       (row trim_bracket: the chosen band's neighbours at 0.9 V bracket 2.5 GHz) at every corner. The procedure
       test on a band table is not written yet, because the procedure is not built (listed in signoff/pending).
   * - R2
     - Amplitude and stress were taken at 0.9 V only, or from bands 0 and 31 instead of the chosen codes.
     - medium
     - The trimmed bench runs the chosen codes from EN at 0.3, 0.9 and 1.5 V and takes amplitude and stress from
       those three. Every other run prints its own amplitude and stress.
     - Trimmed bench at every corner. ``tests/test_measure.py`` gives three unequal amplitudes in three orders.
   * - R3
     - With a fixed tail, band 0 swings near twice band 31.
     - high
     - BAND[4:2] steps the tail's reference mirror in the core (56 + 8 g uA for g = BAND[4:2]), and two segments
       decoded from BAND[4:3] add 16 uA at bands 0 to 7 and 32 uA at bands 24 to 31 for their start-up loop gain at
       85 C (T14). That gain needs more current than an equal swing: at the held codes bands 0 to 7 and 24 to 31
       swing more than the middle bands.
     - Partly open. ``make bands`` (on ead7ebd) runs all 32 bands at the band-scan and the trimmed AMP code at
       ff_hot, ss_cold and ss with 1.71 V, 85 C and R/C high (``doc/bands.rst``). Across the bands at one control
       voltage, greatest over least amplitude at the held code is 1.57 to 1.71 (band 24 over band 11 at ff_hot, band
       0 over band 23 at ss), against the plan's 1.3; before the decoded segments it was at most 1.262. Only the
       chosen band's swing is a row of the specification; it is met at the three corners and at every crossing.
       The trimmed bench prints bands 0, 15, 16 and 31 at every corner of each CI run.
   * - R4
     - The varactor's knee sits near the 0.9 V trim point, so the nearest band may not reach 2.5 GHz.
     - high
     - Varactor gate at VSS through res_high_po, L = 0.15 um. A band's range is the least and greatest frequency
       over 0.3, 0.9 and 1.5 V, never its two ends alone.
     - Rows trim_control_share, trim_reach and trim_bracket of the trimmed bench, at every corner.
   * - R5
     - Standard-threshold devices in the self-biased buffer have about 0.13 V of overdrive at ss, 0 C, 1.71 V.
     - high
     - nfet_01v8_lvt and pfet_01v8_lvt in the self-biased stage.
     - buffer_startup at ss_cold (0.48 Vppd at 3.0 GHz, loaded by the divider). The planted fault
       ``buffer_standard_vt`` puts standard-threshold devices back and must fail that row.
   * - R6
     - One 27 C line for the detector drifts with n V_T, and the tank's 2f ripple moves the rectifiers only.
     - high
     - Replica at 2.5 times the rectifiers' current density (four copies on five sinks), its gate on the drains'
       DC through a res_high_po midpoint. At twice the density, as planned, DET still read 3 to 4% lower at 85 C than
       at 0 C at 0.6 Vppd; four times suited a fixed IBIAS, and with IBIAS rising 0.45 %/K 2.5 times held the
       rectified difference within 0.1 mV from 0 to 85 C (scratch runs of the detector's deck). Followers with body on source and balance resistors keep
       the reading within 1.1% of 0.6 Vppd at every corner and crossing (``doc/failures.rst``).
     - Detector bench at every corner, with the 2f common-mode ripple through the tank's source impedance, and
       its mismatch row.
   * - R7
     - The counter's handshake stalls on a stopped clock, and a level COUNT_VALID marks no new window.
     - high
     - Free-running Gray count sampled into REFCLK, reset of both domains by TEST_EN with a synchronised
       release, WIN change restarts the window, COUNT_VALID toggles.
     - The chain bench reads the second window through d_cosim. The counter's own bench and Icarus reset test are
       not written yet (listed in signoff/pending).
   * - R8
     - The crossings left out the detector's least headroom (ff, 85 C, 1.71 V).
     - medium
     - It is one of the five crossings, and the trimmed bench at ff_hot with 1.71 V is a row of signoff/vco.toml.
     - ``make crossings`` (outside CI) runs each block's bench at the five crossings; ``doc/crossings.rst``
       records every figure. There the detector reads 6.5% under the tank at the trimmed code and its error stays
       within 5.9% over 0.4 to 0.9 Vppd, but the trimmed amplitude reaches 0.722 Vppd against 0.72 (row
       amplitude_high_ff_low_supply, listed in signoff/pending).
   * - R9
     - A transistor trim search at every corner overruns CI.
     - medium
     - Search runs simulate the tank core and detector alone, by three-way search, two ngspice jobs at once; the
       whole circuit runs only in the chain and the power run.
     - The README's table of CPU time per bench.
   * - R10
     - The MIM unit moves by about 15% between cap corners.
     - medium
     - Design for about 2.12 to 2.90 GHz at typical with units of at least 5 um.
     - The passives bench prints the unit and LSB capacitance at each corner; the coverage rows print their
       margin.
   * - R11
     - The model's amplitude error was missing from the amplitude budget.
     - low
     - Budgeted at 3%.
     - Not run yet: the model is not built (listed in signoff/pending).
   * - R12
     - The coil's coupling was unstated.
     - medium
     - The coil writer states k = 0.6 in the file.
     - ``tests/test_coil.py``: L and Q at 2.5 GHz from an ngspice AC run, swapped TAP, swapped PLUS and MINUS,
       and a missing node.
   * - R13
     - The coil's resistance ignored the kit's resistance corner.
     - medium
     - The coil's series R scales with the corner's met5 sheet resistance as well as temperature.
     - The passives bench prints the coil's Q at each corner; ``tests/test_coil.py`` checks R at 0 and 85 C.
   * - P1
     - At ss_cold, with the knee at the 0.9 V trim point, the chosen band can stop a few MHz short of 2.5 GHz
       while its neighbours still bracket it and coverage, overlap and amplitude pass.
     - high
     - The varactor is sized so that f(0.3 V) - f(0.9 V) and f(0.9 V) - f(1.5 V) of the chosen band are each at
       least 0.6 of the local band step.
     - Row trim_control_share (and trim_reach) of the trimmed bench, at every corner.
   * - S1
     - The amplitude trim runs out of range where the coil's Q is lowest (ss, 1.71 V, 85 C, R/C high: AMP 15
       gave 0.425 Vppd).
     - high
     - The tail is 15 fixed units plus a DAC whose MSB multiplies the unit (T3), with a band-weighted reference
       (56 + 8 g uA for g = BAND[4:2], and the decoded segments of T14); the tester trims at 27 C, and IBIAS
       rises with temperature (T1), so the crossing holds the code trimmed at 27 C. The band scan runs at the code
       trimmed on band 16 (T8).
     - Rows amplitude_low_ss_hot, amplitude_high_ss_hot, amp_code_in_hand_ss_hot and trim_control_share_ss_hot of
       signoff/vco.toml (the trimmed bench at ss_cold with 85 C) and amp_code_in_hand at every corner, on the drawn
       core; ``make bands`` at the crossing for the scan code's least swing.
   * - S2
     - The chosen band left too little control range on one side of 0.9 V for the model's error at ff_hot.
     - high
     - The varactor's gate sits at VB, a replica of a PMOS threshold, through res_high_po, which centres its C-V
       slope on 0.9 V at every corner; the varactor is W 450. After the AMP trim the search walks to the band
       nearest 2.5 GHz at the trimmed code, since the scan code's larger swing moves the frequency by up to three
       band steps where the coil's Q is high.
     - Row trim_control_share (at least 1.2 local band steps each side) at every corner and at the crossing, with
       trim_reach and trim_bracket. The tester's procedure (``lovat/tester.py``) is tested on band tables typed from
       ``doc/bands.rst`` at ff_hot, ss_cold and ss with 85 C, with the model 0.2% high and 0.2% low and the count
       rounded down and up (``tests/test_tester.py``, 12 cases): every chosen band reaches 2.5 GHz within 0.3 to
       1.5 V, so no case is a listed miss.
   * - S3
     - A model characterised at one amplitude misses 0.5%.
     - high
     - The model (``model/lovat_vco.sv``) takes the tank's capacitance and conductance at 0.1 to 0.9 Vppd from
       driven runs of the drawn core with the detector, buffer and divider on it, at each control voltage, bank bit
       and three tail currents, with the capacitance's slope over frequency from a second drive frequency, and
       solves frequency and amplitude together. Below the start-up code it gives no oscillation.
     - Row model_agreement at every corner: the trimmed bench prints model_error_pct at bands 0, 15, 16 and 31 at
       0.3 and 1.5 V and model_amp_error_pct at the chosen codes. The whole CI run named in the README gave
       0.126, 0.082 and 0.115% at tt, ss_cold and ff_hot, and 0.201 and 0.075% at ss, 85 C and ff, 1.71 V; the
       amplitude at the chosen codes within 0.80, 1.49, 1.97, 1.74 and 2.40%. ``tests/test_model.py`` checks the
       first-harmonic fit on a known capacitor and conductance.
   * - S4
     - CI would not finish on a 2-core machine once the core was extracted; DET needed 300 ns to settle.
     - high
     - DET settles within 100 ns into 5 pF; the extracted core's parallel devices are joined and its small
       couplings grounded (``lovat/reduce_extracted.py``), which halves its run time; the tester's search runs on
       the model, whose bank is built from per-bit runs.
     - Row detector_settle at every corner; the README's CPU line from the whole CI run. The trimmed bench's search
       runs on the model, the transistors only at the chosen codes and the rows' points. Each bench that needs the
       model makes its own block runs (T9), most of them on tank_core alone, about 0.6 CPU-minutes a set; a mismatch
       sample makes a whole set of its own.
   * - S5
     - The tank runs put a 10 fF capacitor where the buffer should be.
     - medium
     - Every run of the trimmed bench is the whole VCO: the drawn core, the buffer loaded by the divider, the
       detector into 5 pF and the counter's loads.
     - The trimmed bench (``lovat/trimmed.py``) at every corner; its amplitude figures are the whole circuit's.
   * - T1
     - A part trimmed at one temperature leaves the amplitude window at the other end: at a fixed code the swing
       fell 1.7 times from 0 to 85 C, more than the window's 1.5.
     - high
     - IBIAS rises 0.5 %/K from 20 uA at 27 C (``benches/bias.cir``, stated in the pin table), so the tail follows
       the coil's series resistance. The trimmed bench plays the tester at 27 C (or the row's test_temp) on the
       model and holds those codes at the corner's own temperature.
     - Rows swing_ratio_tt, swing_ratio_ss_cold and swing_ratio_ff_hot of signoff/tank_core.toml (0.85 to 1.15,
       extracted core at the held codes, ``benches/swing_temp.sp``); every amplitude row of signoff/vco.toml now
       judges held codes, with the hot test held at 0 C at ss_cold and ff_hot.
   * - T2
     - A band chosen hot cannot reach 2.5 GHz cold.
     - high
     - The procedure aims at 2.5 GHz + 0.4 MHz/K x (42.5 C - test temperature), so the chosen band's f(0.9 V) sits
       in the middle of its 0 to 85 C drift (29 to 35 MHz in scratch runs of the drawn core alone on the coil at
       the held codes; 33 MHz at ff, 1.89 V, R/C high in ``make crossings``). The control room on each side of 0.9 V
       is 1.82 to 2.36 local band steps at the three corners and 1.53 at ss with 85 C in the CI run named in the
       README.
     - Rows trim_reach and trim_control_share at every corner and trim_reach of the hot test held at 0 C
       (trim_reach_hot_test_ss_cold, trim_reach_hot_test_ff_cold); ``tests/test_tester.py`` checks the target at
       27 and 85 C.
   * - T3
     - The amplitude window is narrower than one DAC step.
     - high
     - The procedure keeps the nearer of the first code that reaches 0.6 Vppd and the one below. The tail is 15
       fixed units and a DAC whose MSB multiplies (M5b, part of the tail diode, switched off by AMP3): nominal
       steps of 4.7 to 6.6% at every code at the three corners and bands 0, 16 and 28, over 2.3 times the current.
     - Rows tail_dac_step (at most 7% at every corner, bands 0, 16 and 28) and tail_dac_step_mismatch (every step
       at least 0.5% in 10 mismatch samples at every corner, bands 0 and 16) of signoff/tank_core.toml; the amplitude rows; ``tests/test_tester.py`` with the nearer code
       below and above the target.
   * - T4
     - Entering test mode dragged NBIAS down and lifted the hold nodes above the supply.
     - high
     - An own bias leg from NBIAS; test mode switches the detector's supply, sinks and clamps.
     - Rows detector_entry_settle, detector_entry_bias, detector_entry_headroom, entry_settle and entry_trim_completes.
   * - T8
     - The band scan ran the model outside its characterised range and the drains above 2.1 V.
     - high
     - The scan code is trimmed on band 16 as the trimmed code is, so the scan runs near 0.6 Vppd. The model is
       characterised from 0.1 to 1.1 Vppd and over the tail currents of every group and code, and stops with an
       error outside them.
     - The trimmed bench prints scan_stress_v and includes the scan-code points in model_error_pct (row
       model_agreement); ``tests/test_model.py`` checks the stop outside the swing, current and control axes.
   * - T9
     - Benches shared the model's block runs through a cache whose key missed options and included files.
     - high
     - No cache: each bench that needs the model makes its own block runs in its own run folder; the runs whose
       figure is a difference simulate tank_core alone.
     - ``lovat/characterise.py`` writes only under the calling bench's folder; the planted bank fault
       (``tests/faults/bank_bit_units.patch``) still fails overlap_every_pair.
   * - T10
     - The procedure returned a band and code with no band reaching 2.5 GHz, or with DET above the target at AMP 0.
     - medium
     - Both stop the trim with an error naming the band, the count or the reading.
     - ``tests/test_tester.py``, one case each way.
   * - T11
     - Three checks could not fail: the counter's bench with a dead model, the model's swing and coil loss, the
       Gray bus's crossing.
     - medium
     - The counter's bench requires a count above 0 wherever CK_DIV runs; a known-answer test of the model on a
       typed parameter file (``tests/cases/model/known.params``, written by ``write_known.py`` beside it). The
       Gray bus's set_max_delay is not written yet, so the flow's slack rows still do not cover its skew.
     - ``tests/test_model.py``: the known frequency, swing and DET, and the counter's bench failing with the coil
       at 100 ohm.
   * - T14
     - More start-up gain at band 31 was taken from band 0.
     - high
     - Two reference segments decoded from BAND[4:3] with two NAND gates: 16 uA at bands 0 to 7 and 32 uA at
       bands 24 to 31; no band gives up current.
     - Rows startup_gain_tt, startup_gain_ss_cold, startup_gain_ff_hot and startup_gain_ss_hot of
       signoff/tank_core.toml at bands 0 and 31 at the held codes.
