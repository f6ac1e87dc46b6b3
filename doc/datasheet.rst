lovat-tank datasheet
====================

Written by ``make datasheet`` (``lovat/datasheet.py``) from the whole signoff run of .ci/run on a fresh clone of commit 61d10c5, two cores, 2026-12-25; do not edit by hand.

lovat-tank is a 2.5 GHz LC VCO for the clock multiplier of a 2.5 Gb/s optical transceiver, on SKY130 at 1.71 to 1.89 V and 0 to 85 C. A 3 nH centre-tapped coil resonates with a 5-bit switched MIM bank and an inversion-mode PMOS varactor. An NMOS cross-coupled pair with a trimmed tail keeps it oscillating. A self-biased buffer and a TSPC divide-by-16 give CK_OUT and CK_DIV. In test mode a counter reads CK_DIV against the tester's reference and a peak detector drives the DET pin, so that the tester can choose the band and amplitude codes.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - VDD
     - supply
     - 1.71 to 1.89 V; the coil's centre tap
   * - VSS
     - ground
     - 
   * - IBIAS
     - input
     - 20 uA bias current into the core's reference diode
   * - EN
     - input
     - oscillator enable, active high
   * - VCTRL
     - analog input
     - control voltage from the PLL's loop filter, 0.3 to 1.5 V
   * - BAND[4:0]
     - input
     - bank code; frequency falls as the code rises
   * - AMP[3:0]
     - input
     - tail current code; amplitude rises with the code
   * - TEST_EN
     - input
     - test mode: enables the detector and the counter
   * - CK_OUT
     - output
     - CMOS clock at the tank frequency
   * - CK_DIV
     - output
     - CK_OUT divided by 16, to the PLL and the counter
   * - DET
     - analog output
     - detector output on the test pin, into the tester's 5 pF
   * - REFCLK
     - input
     - counter reference from the tester, 156.25 MHz
   * - WIN[1:0]
     - input
     - counter window, 2^(4 + 3 WIN) REFCLK cycles
   * - COUNT[15:0]
     - output
     - CK_DIV edges in the last whole window
   * - COUNT_VALID
     - output
     - toggles each time COUNT is written

Electrical characteristics
--------------------------

Each figure is the worst case that the named run measured at each corner (over the swings, control voltages or mismatch samples where a row has several), and says whether it comes from the extracted core (with the other blocks as schematics), from a schematic bench or from the real-number model. The crossings ss, 1.71 V, 85 C and ff, 1.71 V, 85 C are rows of their own.

.. list-table::
   :header-rows: 1

   * - characteristic
     - limit
     - figures
     - unit
     - from
   * - amplitude reaches 90% of its final value after enable, bands 0 and 31, control at 0.3 and 1.5 V
     - at most 100
     - 11.18 (tt, 1.8 V, 27 C); 11.18 (ss, 1.71 V, 0 C, R/C high); 11.66 (ff, 1.89 V, 85 C, R/C low)
     - ns
     - extracted
   * - highest frequency of bands 0 and 31 over the control range 0.3 to 1.5 V
     - at least 2.70
     - 2.96 (tt, 1.8 V, 27 C); 2.943 (ss, 1.71 V, 0 C, R/C high); 2.984 (ff, 1.89 V, 85 C, R/C low)
     - GHz
     - extracted
   * - lowest frequency of bands 0 and 31 over the control range 0.3 to 1.5 V
     - at most 2.30
     - 2.122 (tt, 1.8 V, 27 C); 2.041 (ss, 1.71 V, 0 C, R/C high); 2.208 (ff, 1.89 V, 85 C, R/C low)
     - GHz
     - extracted
   * - overlap of bands 15 and 16 as a share of the larger of their two control ranges
     - at least 30
     - 73.15 (tt, 1.8 V, 27 C); 71.58 (ss, 1.71 V, 0 C, R/C high); 73.97 (ff, 1.89 V, 85 C, R/C low)
     - %
     - extracted
   * - least overlap of any two adjacent bands, as a share of the larger of their two control ranges
     - at least 30
     - 71.18 (tt, 1.8 V, 27 C); 68.75 (ss, 1.71 V, 0 C, R/C high); 72.82 (ff, 1.89 V, 85 C, R/C low)
     - %
     - model
   * - least overlap of any two adjacent bands
     - at least 30
     - 71.12 (tt, 1.8 V, 27 C, worst of 10)
     - %
     - model, bank block simulated with mismatch
   * - least differential peak-to-peak amplitude at the trimmed codes, control 0.3 to 1.5 V
     - at least 0.48
     - 0.5819 (tt, 1.8 V, 27 C); 0.5967 (ss, 1.71 V, 0 C, R/C high); 0.6227 (ff, 1.89 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest differential peak-to-peak amplitude at the trimmed codes, control 0.3 to 1.5 V
     - at most 0.72
     - 0.6517 (tt, 1.8 V, 27 C); 0.6717 (ss, 1.71 V, 0 C, R/C high); 0.6934 (ff, 1.89 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest voltage across any two terminals of any core device, start-up included
     - at most 2.1
     - 2.068 (ff, 1.89 V, 85 C, R/C low)
     - V
     - extracted
   * - all five blocks and the bias input, at the trimmed codes
     - at most 12
     - 4.463 (tt, 1.8 V, 27 C)
     - mW
     - transistors
   * - largest frequency error at bands 0, 15, 16 and 31, control at 0.3 and 1.5 V
     - at most 0.5
     - 0.126 (tt, 1.8 V, 27 C); 0.082 (ss, 1.71 V, 0 C, R/C high); 0.115 (ff, 1.89 V, 85 C, R/C low)
     - %
     - model against extracted transistors
   * - test-pin reading converted by the detector's stated transfer, against the true differential amplitude, 5 pF tester load
     - at most 10
     - 1.208 (tt, 1.8 V, 27 C, worst of 6); 2.745 (ss, 1.71 V, 0 C, R/C high, worst of 6); 3.233 (ff, 1.89 V, 85 C, R/C low, worst of 6)
     - %
     - schematic
   * - detector error at both ends of its range
     - at most 10
     - 5.807 (tt, 1.8 V, 27 C, worst of 20)
     - %
     - schematic with mismatch
   * - counter reading over the shortest window against the tank frequency divided by 16
     - at most 1
     - 0.3513 (tt, 1.8 V, 27 C)
     - counts
     - transistors
   * - counter reading over the shortest window against the tank frequency divided by 16
     - at most 1
     - 0.3513 (tt, 1.8 V, 27 C); 0.1217 (ss, 1.71 V, 0 C, R/C high); 0.06757 (ff, 1.89 V, 85 C, R/C low)
     - counts
     - transistors
   * - phase margin of the detector's output amplifier into the 5 pF tester load
     - at least 60
     - 74.02 (tt, 1.8 V, 27 C); 81.39 (ss, 1.71 V, 0 C, R/C high); 65.08 (ff, 1.89 V, 85 C, R/C low)
     - deg
     - schematic
   * - the self-biased buffer reaches its bias and switches rail to rail after the supply ramps
     - at most 100
     - 0 (tt, 1.8 V, 27 C); 0.6849 (ss, 1.71 V, 0 C, R/C high); 0 (ff, 1.89 V, 85 C, R/C low)
     - ns
     - schematic
   * - self-checking bench of the counter around the model
     - at most 0
     - 0 (tt, 1.8 V, 27 C)
     - 
     - self-checking bench of the counter around the model
   * - outputs still unknown after reset in Icarus
     - at most 0
     - 0 (tt, 1.8 V, 27 C)
     - 
     - outputs still unknown after reset in Icarus
   * - worst setup slack of the routed counter at its slow and fast corners, 5% derate
     - at least 0
     - 0.4298 (tt, 1.8 V, 27 C)
     - ns
     - worst setup slack of the routed counter at its slow and fast corners, 5% derate
   * - worst hold slack of the routed counter at its slow and fast corners, 5% derate
     - at least 0
     - 0.098 (tt, 1.8 V, 27 C)
     - ns
     - worst hold slack of the routed counter at its slow and fast corners, 5% derate
   * - detailed-route violations of the counter
     - at most 0
     - 0 (tt, 1.8 V, 27 C)
     - 
     - detailed-route violations of the counter
   * - estimate from .noise and the model at 1 MHz offset; ngspice has no periodic noise analysis
     - at most -102 (stretch)
     - -117.5 (tt, 1.8 V, 27 C)
     - dBc/Hz
     - estimate from .noise and the model at 1 MHz offset; ngspice has no periodic noise analysis
   * - largest over smallest KVCO of the bands centred within 2.30 to 2.70 GHz
     - at most 2.0 (stretch)
     - 1.545 (tt, 1.8 V, 27 C)
     - 
     - model
   * - last time DET is more than 1 mV from its final value, swing applied at 0 ns, 5 pF load
     - at most 100
     - 59.11 (tt, 1.8 V, 27 C, worst of 2); 87.93 (ss, 1.71 V, 0 C, R/C high, worst of 2); 60.55 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - ns
     - schematic
   * - least of f(0.3 V) - f(0.9 V) and f(0.9 V) - f(1.5 V) of the chosen band, as a share of the local band step
     - at least 1.2
     - 2.123 (tt, 1.8 V, 27 C); 1.902 (ss, 1.71 V, 0 C, R/C high); 2.058 (ff, 1.89 V, 85 C, R/C low)
     - 
     - transistors
   * - the chosen band's neighbours at 0.9 V bracket 2.5 GHz
     - at least 0
     - 12.39 (tt, 1.8 V, 27 C); 24.35 (ss, 1.71 V, 0 C, R/C high); 11.89 (ff, 1.89 V, 85 C, R/C low)
     - MHz
     - transistors
   * - the chosen band reaches 2.5 GHz within 0.3 to 1.5 V
     - at least 0
     - 49.68 (tt, 1.8 V, 27 C); 56.86 (ss, 1.71 V, 0 C, R/C high); 29.71 (ff, 1.89 V, 85 C, R/C low)
     - MHz
     - transistors
   * - the AMP code that the trim chooses
     - at most 13
     - 4 (tt, 1.8 V, 27 C); 7 (ss, 1.71 V, 0 C, R/C high); 4 (ff, 1.89 V, 85 C, R/C low)
     - 
     - transistors
   * - least differential amplitude at the trimmed codes, control 0.3 to 1.5 V, ss, 1.71 V, 85 C, R/C high
     - at least 0.48
     - 0.6266 (ss, 1.71 V, 85 C, R/C high)
     - Vppd
     - extracted
   * - largest differential amplitude at the trimmed codes, control 0.3 to 1.5 V, ss, 1.71 V, 85 C, R/C high
     - at most 0.72
     - 0.7125 (ss, 1.71 V, 85 C, R/C high)
     - Vppd
     - extracted
   * - the AMP code that the trim chooses at ss, 1.71 V, 85 C, R/C high
     - at most 13
     - 13 (ss, 1.71 V, 85 C, R/C high)
     - 
     - transistors
   * - room on each side of f(0.9 V) of the chosen band in local band steps, at ss, 1.71 V, 85 C, R/C high
     - at least 1.2
     - 1.425 (ss, 1.71 V, 85 C, R/C high)
     - 
     - transistors
   * - least differential amplitude at the trimmed codes, control 0.3 to 1.5 V, ff, 1.71 V, 85 C, R/C low
     - at least 0.48
     - 0.6511 (ff, 1.71 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest differential amplitude at the trimmed codes, control 0.3 to 1.5 V, ff, 1.71 V, 85 C, R/C low
     - at most 0.72
     - 0.7229 (ff, 1.71 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - last time DET is more than 1 mV from its final value, 5 pF load, ss, 1.71 V, 85 C, R/C high
     - at most 100
     - 97.78 (ss, 1.71 V, 85 C, R/C high, worst of 2)
     - ns
     - schematic

Bands and KVCO
--------------

Every band at the AMP code trimmed at tt, from the model of tt. KVCO is negative in every band: the frequency falls as VCTRL rises. It is the mean slope from 0.3 to 1.5 V.

.. image:: datasheet_bands.png

.. list-table::
   :header-rows: 1

   * - band
     - range, 1.5 to 0.3 V (GHz)
     - KVCO (MHz/V)
   * - 0
     - 2.957 to 2.790
     - -139
   * - 1
     - 2.921 to 2.759
     - -135
   * - 2
     - 2.874 to 2.720
     - -129
   * - 3
     - 2.842 to 2.692
     - -125
   * - 4
     - 2.810 to 2.665
     - -120
   * - 5
     - 2.779 to 2.639
     - -117
   * - 6
     - 2.742 to 2.606
     - -113
   * - 7
     - 2.714 to 2.583
     - -110
   * - 8
     - 2.682 to 2.555
     - -106
   * - 9
     - 2.656 to 2.532
     - -103
   * - 10
     - 2.624 to 2.504
     - -100
   * - 11
     - 2.600 to 2.483
     - -97
   * - 12
     - 2.575 to 2.462
     - -94
   * - 13
     - 2.552 to 2.442
     - -92
   * - 14
     - 2.526 to 2.418
     - -90
   * - 15
     - 2.505 to 2.400
     - -88
   * - 16
     - 2.476 to 2.375
     - -85
   * - 17
     - 2.455 to 2.356
     - -83
   * - 18
     - 2.428 to 2.331
     - -80
   * - 19
     - 2.408 to 2.314
     - -79
   * - 20
     - 2.388 to 2.296
     - -76
   * - 21
     - 2.369 to 2.279
     - -75
   * - 22
     - 2.346 to 2.258
     - -73
   * - 23
     - 2.329 to 2.243
     - -72
   * - 24
     - 2.307 to 2.224
     - -70
   * - 25
     - 2.290 to 2.209
     - -68
   * - 26
     - 2.270 to 2.190
     - -67
   * - 27
     - 2.254 to 2.176
     - -65
   * - 28
     - 2.238 to 2.161
     - -64
   * - 29
     - 2.223 to 2.148
     - -63
   * - 30
     - 2.205 to 2.132
     - -62
   * - 31
     - 2.192 to 2.119
     - -60

Trim
----

The tester sets TEST_EN and EN, holds VCTRL at 0.9 V and sets WIN to 2 (1024 REFCLK cycles, 2.44 MHz a count). It steps AMP up from 0 on band 16 until DET, through the stated line DET = 0.0603 V + 0.4947 Vppd, reads 0.6 Vppd, and keeps whichever of that code and the one below reads nearer 0.6 Vppd: the scan code. It reads COUNT for every band at the scan code, discarding the first window after each change, and takes the band whose count lies nearest the target, 2.5 GHz + 0.45 MHz/K x (42.5 C - test temperature), so that the band's f(0.9 V) sits in the middle of its 0 to 85 C drift; a band reading 0 is not oscillating. It then trims AMP on that band by the same rule and moves to a neighbouring band if that one lies nearer the target at the trimmed code, trimming AMP again. No band reaching the target, or DET above 0.6 Vppd at AMP 0, stops the trim with an error.

.. image:: datasheet_amplitude.png

.. image:: datasheet_detector.png

Layout
------

.. image:: tank_core_layout.png
