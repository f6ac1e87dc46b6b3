lovat-tank datasheet
====================

Written by ``make datasheet`` (``lovat/datasheet.py``) from the whole CI run on commit 49bf403 (2026-12-26); do not edit by hand.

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
     - test mode: enables the detector and the counter; with it low the detector draws only its bias leg, about half of IBIAS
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
     - 7.65 (tt, 1.8 V, 27 C); 9.08 (ss, 1.71 V, 0 C, R/C high); 9.93 (ff, 1.89 V, 85 C, R/C low)
     - ns
     - extracted
   * - highest frequency of bands 0 and 31 over the control range 0.3 to 1.5 V
     - at least 2.70
     - 2.978 (tt, 1.8 V, 27 C); 2.965 (ss, 1.71 V, 0 C, R/C high); 2.99 (ff, 1.89 V, 85 C, R/C low)
     - GHz
     - extracted
   * - lowest frequency of bands 0 and 31 over the control range 0.3 to 1.5 V
     - at most 2.30
     - 2.135 (tt, 1.8 V, 27 C); 2.055 (ss, 1.71 V, 0 C, R/C high); 2.214 (ff, 1.89 V, 85 C, R/C low)
     - GHz
     - extracted
   * - overlap of bands 15 and 16 as a share of the larger of their two control ranges
     - at least 30
     - 72.35 (tt, 1.8 V, 27 C); 70.87 (ss, 1.71 V, 0 C, R/C high); 73.19 (ff, 1.89 V, 85 C, R/C low)
     - %
     - extracted
   * - least overlap of any two adjacent bands, as a share of the larger of their two control ranges
     - at least 30
     - 61.83 (tt, 1.8 V, 27 C); 59.14 (ss, 1.71 V, 0 C, R/C high); 63.69 (ff, 1.89 V, 85 C, R/C low)
     - %
     - model
   * - least overlap of any two adjacent bands
     - at least 30
     - 61.23 (tt, 1.8 V, 27 C, worst of 10)
     - %
     - model, bank block simulated with mismatch
   * - least differential peak-to-peak amplitude at the trimmed codes, control 0.3 to 1.5 V
     - at least 0.48
     - 0.5614 (tt, 1.8 V, 27 C); 0.5698 (ss, 1.71 V, 0 C, R/C high); 0.5356 (ff, 1.89 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest differential peak-to-peak amplitude at the trimmed codes, control 0.3 to 1.5 V
     - at most 0.72
     - 0.631 (tt, 1.8 V, 27 C); 0.6425 (ss, 1.71 V, 0 C, R/C high); 0.5992 (ff, 1.89 V, 85 C, R/C low)
     - Vppd
     - extracted
   * - largest voltage across any two terminals of any core device, start-up included
     - at most 2.1
     - 2.039 (ff, 1.89 V, 85 C, R/C low)
     - V
     - extracted
   * - all five blocks and the bias input, at the trimmed codes
     - at most 12
     - 4.565 (tt, 1.8 V, 27 C)
     - mW
     - transistors
   * - largest frequency error at bands 0, 15, 16 and 31, control at 0.3 and 1.5 V
     - at most 0.5
     - 0.193 (tt, 1.8 V, 27 C); 0.199 (ss, 1.71 V, 0 C, R/C high); 0.2 (ff, 1.89 V, 85 C, R/C low)
     - %
     - model against extracted transistors
   * - test-pin reading converted by the detector's stated transfer, against the true differential amplitude, 5 pF tester load
     - at most 10
     - 1.917 (tt, 1.8 V, 27 C, worst of 6); 1.741 (ss, 1.71 V, 0 C, R/C high, worst of 6); 4.496 (ff, 1.89 V, 85 C, R/C low, worst of 6)
     - %
     - schematic
   * - detector error at both ends of its range
     - at most 10
     - 7.94 (tt, 1.8 V, 27 C, worst of 20)
     - %
     - schematic with mismatch
   * - counter reading over the shortest window against the tank frequency divided by 16
     - at most 1
     - 0.4978 (tt, 1.8 V, 27 C)
     - counts
     - transistors
   * - counter reading over the shortest window against the tank frequency divided by 16
     - at most 1
     - 0.4978 (tt, 1.8 V, 27 C); 0.08269 (ss, 1.71 V, 0 C, R/C high); 0.02223 (ff, 1.89 V, 85 C, R/C low)
     - counts
     - transistors
   * - phase margin of the detector's output amplifier into the 5 pF tester load
     - at least 60
     - 77.81 (tt, 1.8 V, 27 C); 83.66 (ss, 1.71 V, 0 C, R/C high); 72.11 (ff, 1.89 V, 85 C, R/C low)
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
     - -117.1 (tt, 1.8 V, 27 C)
     - dBc/Hz
     - estimate from .noise and the model at 1 MHz offset; ngspice has no periodic noise analysis
   * - largest over smallest KVCO of the bands centred within 2.30 to 2.70 GHz
     - at most 2.0 (stretch)
     - 1.557 (tt, 1.8 V, 27 C)
     - 
     - model
   * - last time DET is more than 1 mV from its final value, swing applied at 0 ns, 5 pF load
     - at most 100
     - 52.2 (tt, 1.8 V, 27 C, worst of 2); 65.68 (ss, 1.71 V, 0 C, R/C high, worst of 2); 50.81 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - ns
     - schematic
   * - TEST_EN raised into a steady swing; last time DET is more than 1 mV from its value 700 ns after the edge, from the edge, 5 pF load
     - at most 300
     - 98.34 (tt, 1.8 V, 27 C, worst of 4); 121.3 (ss, 1.71 V, 0 C, R/C high, worst of 4); 82.75 (ff, 1.89 V, 85 C, R/C low, worst of 4)
     - ns
     - schematic
   * - largest excursion of NBIAS, the core's tail reference, after TEST_EN rises; 2 mV moves the core's reference current about 2% (3.1 mV for 3% at tt)
     - at most 2
     - 0.9177 (tt, 1.8 V, 27 C, worst of 2); 0.8907 (ss, 1.71 V, 0 C, R/C high, worst of 2); 1.057 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - mV
     - schematic
   * - the supply less the highest of the hold nodes VS and VR after TEST_EN rises
     - at least 0
     - 627.2 (tt, 1.8 V, 27 C, worst of 2); 642.1 (ss, 1.71 V, 0 C, R/C high, worst of 2); 599.1 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - mV
     - schematic
   * - least of f(0.3 V) - f(0.9 V) and f(0.9 V) - f(1.5 V) of the chosen band, as a share of the local band step
     - at least 1.2
     - 2.363 (tt, 1.8 V, 27 C); 1.95 (ss, 1.71 V, 0 C, R/C high); 1.823 (ff, 1.89 V, 85 C, R/C low)
     - 
     - transistors
   * - the chosen band's neighbours at 0.9 V bracket 2.5 GHz
     - at least 0
     - 13.27 (tt, 1.8 V, 27 C); 25.72 (ss, 1.71 V, 0 C, R/C high); 3.32 (ff, 1.89 V, 85 C, R/C low)
     - MHz
     - transistors
   * - the chosen band reaches 2.5 GHz within 0.3 to 1.5 V
     - at least 0
     - 41.84 (tt, 1.8 V, 27 C); 57.67 (ss, 1.71 V, 0 C, R/C high); 36.86 (ff, 1.89 V, 85 C, R/C low)
     - MHz
     - transistors
   * - the AMP code that the trim chooses
     - at most 13
     - 7 (tt, 1.8 V, 27 C); 13 (ss, 1.71 V, 0 C, R/C high); 1 (ff, 1.89 V, 85 C, R/C low)
     - 
     - transistors
   * - whole VCO, EN then TEST_EN four REFCLK cycles later, band 16, AMP 0; last time DET is more than 1 mV from its value 600 ns after TEST_EN, from TEST_EN
     - at most 300
     - 87.11 (tt, 1.8 V, 27 C); 120.6 (ss, 1.71 V, 0 C, R/C high); 68.55 (ff, 1.89 V, 85 C, R/C low)
     - ns
     - extracted
   * - the tester's procedure trims the part (1) rather than stopping (0), at the corner's temperature
     - at least 1
     - 1 (tt, 1.8 V, 27 C); 1 (ss, 1.71 V, 0 C, R/C high); 1 (ff, 1.89 V, 85 C, R/C low)
     - 
     - model, first reading from the extracted run above
   * - least differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ss, 1.71 V, 85 C, R/C high
     - at least 0.48
     - 0.5879 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ss, 1.71 V, 85 C, R/C high
     - at most 0.72
     - 0.6684 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - Vppd
     - extracted
   * - the AMP code that the trim chooses at 27 C for ss, 1.71 V, R/C high, whose transistors the rows above hold at 85 C
     - at most 13
     - 13 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - 
     - model
   * - room on each side of f(0.9 V) of the band trimmed on the model at 27 C, in local band steps, held at ss, 1.71 V, 85 C, R/C high
     - at least 1.2
     - 1.533 (ss, 1.71 V, 85 C, R/C high, tested at 27 C)
     - 
     - extracted
   * - least differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ff, 1.71 V, 85 C, R/C low
     - at least 0.48
     - 0.5454 (ff, 1.71 V, 85 C, R/C low, tested at 27 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the codes trimmed on the model at 27 C, control 0.3 to 1.5 V, held at ff, 1.71 V, 85 C, R/C low
     - at most 0.72
     - 0.6109 (ff, 1.71 V, 85 C, R/C low, tested at 27 C)
     - Vppd
     - extracted
   * - least differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ss, 1.71 V, 0 C, R/C high
     - at least 0.48
     - 0.5698 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ss, 1.71 V, 0 C, R/C high
     - at most 0.72
     - 0.6425 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - Vppd
     - extracted
   * - the held band reaches 2.5 GHz within 0.3 to 1.5 V, trimmed on the model at 85 C and held at ss, 1.71 V, 0 C, R/C high
     - at least 0
     - 57.67 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - MHz
     - extracted
   * - the AMP code that the trim chooses at ss, 1.71 V, 85 C, R/C high (the run of the rows above)
     - at most 13
     - 13 (ss, 1.71 V, 0 C, R/C high, tested at 85 C)
     - 
     - model
   * - least differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ff, 1.89 V, 0 C, R/C low
     - at least 0.48
     - 0.5855 (ff, 1.89 V, 0 C, R/C low, tested at 85 C)
     - Vppd
     - extracted
   * - largest differential amplitude at the held codes, control 0.3 to 1.5 V, trimmed on the model at 85 C and held at ff, 1.89 V, 0 C, R/C low
     - at most 0.72
     - 0.6465 (ff, 1.89 V, 0 C, R/C low, tested at 85 C)
     - Vppd
     - extracted
   * - the held band reaches 2.5 GHz within 0.3 to 1.5 V, trimmed on the model at 85 C and held at ff, 1.89 V, 0 C, R/C low
     - at least 0
     - 39.35 (ff, 1.89 V, 0 C, R/C low, tested at 85 C)
     - MHz
     - extracted
   * - last time DET is more than 1 mV from its final value, 5 pF load, ss, 1.71 V, 85 C, R/C high
     - at most 100
     - 77.34 (ss, 1.71 V, 85 C, R/C high, worst of 2)
     - ns
     - schematic
   * - 1 - G_on / G_off of the tank at bands 0 and 31 at the held AMP code (7 at tt)
     - at least 2
     - 2.402 (tt, 1.8 V, 27 C, worst of 2)
     - 
     - extracted
   * - as startup_gain_tt, at ss_cold's held code 13
     - at least 2
     - 2.561 (ss, 1.71 V, 0 C, R/C high, worst of 2)
     - 
     - extracted
   * - as startup_gain_tt, at ff_hot's held code 1
     - at least 2
     - 2.106 (ff, 1.89 V, 85 C, R/C low, worst of 2)
     - 
     - extracted
   * - as startup_gain_tt, at ss with 1.71 V, 85 C and R/C high, which holds ss_cold's code 13 trimmed at 27 C
     - at least 2
     - 2.194 (ss, 1.71 V, 85 C, R/C high, worst of 2)
     - 
     - extracted
   * - swing at 85 C over swing at 0 C of the core on the coil at tt's held codes (band 12, AMP 7)
     - at least 0.85 and at most 1.15
     - 1.003 (tt, 1.8 V, 27 C)
     - 
     - extracted
   * - as swing_ratio_tt with ss_cold's process, supply and R/C, at its held codes (band 10, AMP 13)
     - at least 0.85 and at most 1.15
     - 1.015 (ss, 1.71 V, 0 C, R/C high)
     - 
     - extracted
   * - as swing_ratio_tt with ff_hot's process, supply and R/C, at its held codes (band 16, AMP 1)
     - at least 0.85 and at most 1.15
     - 0.9647 (ff, 1.89 V, 85 C, R/C low)
     - 
     - extracted
   * - largest step of the tail current from one AMP code to the next, drains at the supply
     - at most 7
     - 6.64 (tt, 1.8 V, 27 C, worst of 3); 6.636 (ss, 1.71 V, 0 C, R/C high, worst of 3); 6.644 (ff, 1.89 V, 85 C, R/C low, worst of 3)
     - %
     - extracted
   * - least step of the tail current from one AMP code to the next, bands 0 and 16
     - at least 0.5
     - 2.131 (tt, 1.8 V, 27 C, worst of 20); 1.208 (ss, 1.71 V, 0 C, R/C high, worst of 20); 3.429 (ff, 1.89 V, 85 C, R/C low, worst of 20)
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
     - 2.977 to 2.808
     - -141
   * - 1
     - 2.939 to 2.776
     - -136
   * - 2
     - 2.895 to 2.738
     - -130
   * - 3
     - 2.861 to 2.709
     - -126
   * - 4
     - 2.825 to 2.680
     - -122
   * - 5
     - 2.794 to 2.653
     - -118
   * - 6
     - 2.758 to 2.622
     - -114
   * - 7
     - 2.730 to 2.597
     - -111
   * - 8
     - 2.679 to 2.552
     - -106
   * - 9
     - 2.653 to 2.529
     - -103
   * - 10
     - 2.623 to 2.504
     - -100
   * - 11
     - 2.599 to 2.483
     - -97
   * - 12
     - 2.574 to 2.461
     - -94
   * - 13
     - 2.552 to 2.441
     - -92
   * - 14
     - 2.527 to 2.420
     - -90
   * - 15
     - 2.507 to 2.401
     - -88
   * - 16
     - 2.475 to 2.373
     - -85
   * - 17
     - 2.453 to 2.354
     - -83
   * - 18
     - 2.427 to 2.331
     - -80
   * - 19
     - 2.407 to 2.313
     - -79
   * - 20
     - 2.387 to 2.295
     - -76
   * - 21
     - 2.368 to 2.278
     - -75
   * - 22
     - 2.346 to 2.258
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
     - 2.288 to 2.208
     - -67
   * - 27
     - 2.272 to 2.194
     - -65
   * - 28
     - 2.254 to 2.177
     - -64
   * - 29
     - 2.239 to 2.164
     - -63
   * - 30
     - 2.223 to 2.150
     - -61
   * - 31
     - 2.209 to 2.137
     - -60

Trim
----

The tester raises EN, then TEST_EN four REFCLK cycles later, holds VCTRL at 0.9 V and sets WIN to 2 (1024 REFCLK cycles, 2.44 MHz a count). It reads DET 300 ns after each change of code. It steps AMP up from 0 on band 16 until DET, through the stated line DET = 0.0059 V + 0.5214 Vppd, reads 0.6 Vppd, and keeps whichever of that code and the one below reads nearer 0.6 Vppd: the scan code. It reads COUNT for every band at the scan code, discarding the first window after each change, and takes the band whose count lies nearest the target, 2.5 GHz + 0.4 MHz/K x (42.5 C - test temperature), so that the band's f(0.9 V) sits in the middle of its 0 to 85 C drift; a band reading 0 is not oscillating. It then trims AMP on that band by the same rule and moves to a neighbouring band if that one lies nearer the target at the trimmed code, trimming AMP again. No band reaching the target, or DET above 0.6 Vppd at AMP 0, stops the trim with an error.

.. image:: datasheet_amplitude.png

.. image:: datasheet_detector.png

Layout
------

.. image:: tank_core_layout.png
