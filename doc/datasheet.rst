lovat-tank datasheet
====================

Written by ``make datasheet`` (``lovat/datasheet.py``) from the whole CI run on commit 3ba4fe7 (2026-12-26); do not edit by hand.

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
     - bias current into the core's reference diode: 20 uA at 27 C, rising 0.5 %/K (17.3 uA at 0 C, 25.8 uA at 85 C), so that the tail follows the coil's loss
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
     - 7.9 (tt, 1.8 V, 27 C); 9.08 (ss, 1.71 V, 0 C, R/C high); 9.93 (ff, 1.89 V, 85 C, R/C low)
     - ns
     - extracted
   * - highest frequency of bands 0 and 31 over the control range 0.3 to 1.5 V
     - at least 2.70
     - 2.979 (tt, 1.8 V, 27 C); 2.965 (ss, 1.71 V, 0 C, R/C high); 2.991 (ff, 1.89 V, 85 C, R/C low)
     - GHz
     - extracted
   * - lowest frequency of bands 0 and 31 over the control range 0.3 to 1.5 V
     - at most 2.30
     - 2.136 (tt, 1.8 V, 27 C); 2.055 (ss, 1.71 V, 0 C, R/C high); 2.214 (ff, 1.89 V, 85 C, R/C low)
     - GHz
     - extracted
   * - overlap of bands 15 and 16 as a share of the larger of their two control ranges
     - at least 30
     - 72.36 (tt, 1.8 V, 27 C); 70.88 (ss, 1.71 V, 0 C, R/C high); 73.2 (ff, 1.89 V, 85 C, R/C low)
     - %
     - extracted
   * - least overlap of any two adjacent bands, as a share of the larger of their two control ranges
     - at least 30
     - 61.82 (tt, 1.8 V, 27 C); 59.14 (ss, 1.71 V, 0 C, R/C high); 63.67 (ff, 1.89 V, 85 C, R/C low)
     - %
     - model
   * - least overlap of any two adjacent bands
     - at least 30
     - 61.62 (tt, 1.8 V, 27 C, worst of 10)
     - %
     - model, bank block simulated with mismatch
   * - least differential peak-to-peak amplitude at the trimmed codes, control 0.3 to 1.5 V
     - at least 0.48
     - 0.5701 (tt, 1.8 V, 27 C); 0.5705 (ss, 1.71 V, 0 C, R/C high); 0.5443 (ff, 1.89 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest differential peak-to-peak amplitude at the trimmed codes, control 0.3 to 1.5 V
     - at most 0.72
     - 0.6404 (tt, 1.8 V, 27 C); 0.6432 (ss, 1.71 V, 0 C, R/C high); 0.6084 (ff, 1.89 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest voltage across any two terminals of any core device, start-up included
     - at most 2.1
     - 2.042 (ff, 1.89 V, 85 C, R/C low)
     - V
     - extracted
   * - all five blocks and the bias input, at the trimmed codes
     - at most 12
     - 4.396 (tt, 1.8 V, 27 C)
     - mW
     - transistors
   * - largest frequency error at bands 0, 15, 16 and 31, control at 0.3 and 1.5 V
     - at most 0.5
     - 0.192 (tt, 1.8 V, 27 C); 0.197 (ss, 1.71 V, 0 C, R/C high); 0.197 (ff, 1.89 V, 85 C, R/C low)
     - %
     - model against extracted transistors
   * - test-pin reading converted by the detector's stated transfer, against the true differential amplitude, 5 pF tester load
     - at most 10
     - 1.916 (tt, 1.8 V, 27 C, worst of 6); 1.699 (ss, 1.71 V, 0 C, R/C high, worst of 6); 4.492 (ff, 1.89 V, 85 C, R/C low, worst of 6)
     - %
     - schematic
   * - detector error at both ends of its range
     - at most 10
     - 4.862 (tt, 1.8 V, 27 C, worst of 20)
     - %
     - schematic with mismatch
   * - counter reading over the shortest window against the tank frequency divided by 16
     - at most 1
     - 0.4677 (tt, 1.8 V, 27 C)
     - counts
     - transistors
   * - counter reading over the shortest window against the tank frequency divided by 16
     - at most 1
     - 0.4677 (tt, 1.8 V, 27 C); 0.05238 (ss, 1.71 V, 0 C, R/C high); 0.04882 (ff, 1.89 V, 85 C, R/C low)
     - counts
     - transistors
   * - phase margin of the detector's output amplifier into the 5 pF tester load
     - at least 60
     - 75.06 (tt, 1.8 V, 27 C); 80.84 (ss, 1.71 V, 0 C, R/C high); 69.18 (ff, 1.89 V, 85 C, R/C low)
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
     - -117.2 (tt, 1.8 V, 27 C)
     - dBc/Hz
     - estimate from .noise and the model at 1 MHz offset; ngspice has no periodic noise analysis
   * - largest over smallest KVCO of the bands centred within 2.30 to 2.70 GHz
     - at most 2.0 (stretch)
     - 1.557 (tt, 1.8 V, 27 C)
     - 
     - model
   * - last time DET is more than 1 mV from its final value, swing applied at 0 ns, 5 pF load
     - at most 100
     - 64.28 (tt, 1.8 V, 27 C, worst of 2); 75.55 (ss, 1.71 V, 0 C, R/C high, worst of 2); 58.07 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - ns
     - schematic
   * - least of f(0.3 V) - f(0.9 V) and f(0.9 V) - f(1.5 V) of the chosen band, as a share of the local band step
     - at least 1.2
     - 2.365 (tt, 1.8 V, 27 C); 1.948 (ss, 1.71 V, 0 C, R/C high); 1.824 (ff, 1.89 V, 85 C, R/C low)
     - 
     - transistors
   * - the chosen band's neighbours at 0.9 V bracket 2.5 GHz
     - at least 0
     - 12.44 (tt, 1.8 V, 27 C); 25.7 (ss, 1.71 V, 0 C, R/C high); 4.05 (ff, 1.89 V, 85 C, R/C low)
     - MHz
     - transistors
   * - the chosen band reaches 2.5 GHz within 0.3 to 1.5 V
     - at least 0
     - 41.04 (tt, 1.8 V, 27 C); 57.65 (ss, 1.71 V, 0 C, R/C high); 37.58 (ff, 1.89 V, 85 C, R/C low)
     - MHz
     - transistors
   * - the AMP code that the trim chooses
     - at most 13
     - 7 (tt, 1.8 V, 27 C); 13 (ss, 1.71 V, 0 C, R/C high); 1 (ff, 1.89 V, 85 C, R/C low)
     - 
     - transistors
   * - least differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ss, 1.71 V, 85 C, R/C high
     - at least 0.48
     - 0.5883 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ss, 1.71 V, 85 C, R/C high
     - at most 0.72
     - 0.6689 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - Vppd
     - extracted
   * - the AMP code that the trim chooses at 27 C for ss, 1.71 V, R/C high, whose transistors the rows above hold at 85 C
     - at most 13
     - 13 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - 
     - model
   * - room on each side of f(0.9 V) of the band trimmed on the model at 27 C, in local band steps, held at ss, 1.71 V, 85 C, R/C high
     - at least 1.2
     - 1.531 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - 
     - extracted
   * - least differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ff, 1.71 V, 85 C, R/C low
     - at least 0.48
     - 0.5534 (ff, 1.71 V, 85 C, R/C low, tested at 27 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ff, 1.71 V, 85 C, R/C low
     - at most 0.72
     - 0.6172 (ff, 1.71 V, 85 C, R/C low, tested at 27 C)
     - Vppd
     - extracted
   * - least differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ss, 1.71 V, 0 C, R/C high
     - at least 0.48
     - 0.5705 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ss, 1.71 V, 0 C, R/C high
     - at most 0.72
     - 0.6432 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - Vppd
     - extracted
   * - the held band reaches 2.5 GHz within 0.3 to 1.5 V, trimmed on the model at 85 C and held at ss, 1.71 V, 0 C, R/C high
     - at least 0
     - 57.65 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - MHz
     - extracted
   * - the AMP code that the trim chooses at ss, 1.71 V, 85 C, R/C high (the run of the rows above)
     - at most 13
     - 13 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - 
     - model
   * - least differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ff, 1.89 V, 0 C, R/C low
     - at least 0.48
     - 0.5933 (ff, 1.89 V, 0 C, R/C low, tested at 85 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ff, 1.89 V, 0 C, R/C low
     - at most 0.72
     - 0.6549 (ff, 1.89 V, 0 C, R/C low, tested at 85 C)
     - Vppd
     - extracted
   * - the held band reaches 2.5 GHz within 0.3 to 1.5 V, trimmed on the model at 85 C and held at ff, 1.89 V, 0 C, R/C low
     - at least 0
     - 38.75 (ff, 1.89 V, 0 C, R/C low, tested at 85 C)
     - MHz
     - extracted
   * - last time DET is more than 1 mV from its final value, 5 pF load, ss, 1.71 V, 85 C, R/C high
     - at most 100
     - 83.83 (ss, 1.71 V, 85 C, R/C high, worst of 2)
     - ns
     - schematic
   * - 1 - G_on / G_off of the tank at bands 0 and 31 at the held AMP code (7 at tt)
     - at least 2
     - 2.425 (tt, 1.8 V, 27 C, worst of 2)
     - 
     - extracted
   * - as startup_gain_tt, at ss_cold's held code 13
     - at least 2
     - 2.561 (ss, 1.71 V, 0 C, R/C high, worst of 2)
     - 
     - extracted
   * - as startup_gain_tt, at ff_hot's held code 1
     - at least 2
     - 2.128 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - 
     - extracted
   * - as startup_gain_tt, at ss with 1.71 V, 85 C and R/C high, which holds ss_cold's code 13 trimmed at 27 C
     - at least 2
     - 2.194 (ss, 1.71 V, 85 C, R/C high, worst of 2)
     - 
     - extracted
   * - swing at 85 C over swing at 0 C of the core on the coil at tt's held codes (band 12, AMP 7)
     - at least 0.85 and at most 1.15
     - 1.005 (tt, 1.8 V, 27 C)
     - 
     - extracted
   * - as swing_ratio_tt with ss_cold's process, supply and R/C, at its held codes (band 10, AMP 13)
     - at least 0.85 and at most 1.15
     - 1.019 (ss, 1.71 V, 0 C, R/C high)
     - 
     - extracted
   * - as swing_ratio_tt with ff_hot's process, supply and R/C, at its held codes (band 16, AMP 1)
     - at least 0.85 and at most 1.15
     - 0.967 (ff, 1.89 V, 85 C, R/C low)
     - 
     - extracted
   * - largest step of the tail current from one AMP code to the next, drains at the supply
     - at most 7
     - 6.64 (tt, 1.8 V, 27 C, worst of 3); 6.636 (ss, 1.71 V, 0 C, R/C high, worst of 3); 6.644 (ff, 1.89 V, 85 C, R/C low, worst of 3)
     - %
     - extracted
   * - least step of the tail current from one AMP code to the next
     - at least 0.5
     - 1.273 (tt, 1.8 V, 27 C, worst of 10)
     - %
     - extracted with mismatch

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
     - 2.978 to 2.809
     - -141
   * - 1
     - 2.940 to 2.777
     - -136
   * - 2
     - 2.896 to 2.739
     - -130
   * - 3
     - 2.862 to 2.710
     - -126
   * - 4
     - 2.826 to 2.681
     - -122
   * - 5
     - 2.795 to 2.654
     - -118
   * - 6
     - 2.759 to 2.622
     - -114
   * - 7
     - 2.731 to 2.598
     - -111
   * - 8
     - 2.680 to 2.553
     - -106
   * - 9
     - 2.654 to 2.530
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
     - 2.553 to 2.442
     - -92
   * - 14
     - 2.528 to 2.420
     - -90
   * - 15
     - 2.507 to 2.402
     - -88
   * - 16
     - 2.475 to 2.374
     - -85
   * - 17
     - 2.454 to 2.355
     - -83
   * - 18
     - 2.428 to 2.332
     - -80
   * - 19
     - 2.408 to 2.314
     - -79
   * - 20
     - 2.387 to 2.296
     - -76
   * - 21
     - 2.369 to 2.279
     - -75
   * - 22
     - 2.347 to 2.259
     - -73
   * - 23
     - 2.329 to 2.243
     - -72
   * - 24
     - 2.324 to 2.240
     - -70
   * - 25
     - 2.307 to 2.225
     - -68
   * - 26
     - 2.289 to 2.208
     - -67
   * - 27
     - 2.273 to 2.194
     - -65
   * - 28
     - 2.254 to 2.178
     - -64
   * - 29
     - 2.240 to 2.164
     - -63
   * - 30
     - 2.224 to 2.150
     - -61
   * - 31
     - 2.210 to 2.138
     - -60

Trim
----

The tester sets TEST_EN and EN, holds VCTRL at 0.9 V and sets WIN to 2 (1024 REFCLK cycles, 2.44 MHz a count). It steps AMP up from 0 on band 16 until DET, through the stated line DET = 0.0061 V + 0.5219 Vppd, reads 0.6 Vppd, and keeps whichever of that code and the one below reads nearer 0.6 Vppd: the scan code. It reads COUNT for every band at the scan code, discarding the first window after each change, and takes the band whose count lies nearest the target, 2.5 GHz + 0.4 MHz/K x (42.5 C - test temperature), so that the band's f(0.9 V) sits in the middle of its 0 to 85 C drift; a band reading 0 is not oscillating. It then trims AMP on that band by the same rule and moves to a neighbouring band if that one lies nearer the target at the trimmed code, trimming AMP again. No band reaching the target, or DET above 0.6 Vppd at AMP 0, stops the trim with an error.

.. image:: datasheet_amplitude.png

.. image:: datasheet_detector.png

Layout
------

.. image:: tank_core_layout.png
