Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the kit's model
files. Each finding below is a failing case that the review worked through, with what the design does about it and
the test or run that shows it closed. Where that test does not run yet, the row says so and why.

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
     - BAND[4:3] steps the tail's reference mirror in the core.
     - The trimmed bench prints the amplitude of bands 0, 15, 16 and 31 at the trimmed AMP. ``make bands`` (all
       32 bands at ff_hot and ss_cold) is not written yet and is listed in signoff/pending. A scratch sweep of
       bands 0, 14, 15, 16, 30 and 31 at AMP 8 with the tank bench, outside the repository, gave a greatest over
       least amplitude of 1.27 at tt, 1.25 at ff_hot and 1.43 at ss_cold, against the plan's 1.3, so the case is
       still open at ss_cold.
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
     - Replica at about twice the rectifiers' current density, its gate on the drains' DC through a res_high_po
       midpoint.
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
     - It is one of the five crossings.
     - ``make crossings`` is not written yet (listed in signoff/pending).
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
