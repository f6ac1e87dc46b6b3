Bands
=====

Every band of the whole VCO at the tester's scan code and at the code that the trim chose, each run from EN for 70 ns. The table is written by ``python3 -m lovat.bands table`` from the run of ``make bands`` (``signoff sim crossings/vco.toml bands``) and is not edited by hand. ss_hot is ss, 1.71 V, 85 C with R/C high. Amplitudes are differential peak-to-peak, averaged over the last 30 ns.

Run: make bands on the tree of commit c06f2ac for ss_cold and ss_hot (three corners at once on 6 cores, 31 minutes of wall time), and ff_hot again on the tree of commit 9948c8d (signoff sim crossings/vco.toml bands --corner ff_hot, 2 ngspice jobs, 33 minutes), after the trim's band walk moved ff_hot's trimmed codes; 2026-12-25.

ff_hot
------

ff_hot (band 15, AMP 4 trimmed, AMP 12 scan, 85 C)

At the scan code 32 of 32 bands oscillate, the least swing is 1.068 Vppd. At the trimmed code the swing runs from 0.551 to 0.754 Vppd, a ratio of 1.368 over every band and control voltage, and the drains peak at 2.246 V. Across the bands at one control voltage the greatest over least swing at the trimmed code is 1.181 at 0.3 V (band 28 over band 3), 1.224 at 0.9 V (band 28 over band 3), 1.259 at 1.5 V (band 28 over band 3).

.. list-table::
   :header-rows: 1

   * - AMP
     - band
     - f at 0.3 V (GHz)
     - f at 0.9 V (GHz)
     - f at 1.5 V (GHz)
     - least Vppd
     - greatest Vppd
     - peak drain (V)
   * - 12
     - 0
     - 3.0168
     - 2.9271
     - 2.8604
     - 1.165
     - 1.316
     - 2.241
   * - 12
     - 1
     - 2.9848
     - 2.8975
     - 2.8327
     - 1.133
     - 1.278
     - 2.231
   * - 12
     - 2
     - 2.9431
     - 2.8586
     - 2.7965
     - 1.091
     - 1.228
     - 2.218
   * - 12
     - 3
     - 2.9180
     - 2.8353
     - 2.7747
     - 1.068
     - 1.201
     - 2.210
   * - 12
     - 4
     - 2.8817
     - 2.8038
     - 2.7454
     - 1.185
     - 1.322
     - 2.241
   * - 12
     - 5
     - 2.8543
     - 2.7781
     - 2.7213
     - 1.157
     - 1.289
     - 2.232
   * - 12
     - 6
     - 2.8241
     - 2.7499
     - 2.6947
     - 1.127
     - 1.254
     - 2.223
   * - 12
     - 7
     - 2.8021
     - 2.7293
     - 2.6753
     - 1.105
     - 1.229
     - 2.217
   * - 12
     - 8
     - 2.7651
     - 2.6963
     - 2.6443
     - 1.198
     - 1.323
     - 2.242
   * - 12
     - 9
     - 2.7407
     - 2.6733
     - 2.6227
     - 1.172
     - 1.293
     - 2.234
   * - 12
     - 10
     - 2.7088
     - 2.6433
     - 2.5943
     - 1.138
     - 1.254
     - 2.224
   * - 12
     - 11
     - 2.6894
     - 2.6250
     - 2.5770
     - 1.118
     - 1.231
     - 2.218
   * - 12
     - 12
     - 2.6674
     - 2.6056
     - 2.5587
     - 1.216
     - 1.333
     - 2.246
   * - 12
     - 13
     - 2.6457
     - 2.5851
     - 2.5393
     - 1.192
     - 1.306
     - 2.238
   * - 12
     - 14
     - 2.6218
     - 2.5624
     - 2.5177
     - 1.166
     - 1.277
     - 2.231
   * - 12
     - 15
     - 2.6042
     - 2.5458
     - 2.5019
     - 1.148
     - 1.256
     - 2.225
   * - 12
     - 16
     - 2.5761
     - 2.5202
     - 2.4777
     - 1.217
     - 1.326
     - 2.244
   * - 12
     - 17
     - 2.5558
     - 2.5009
     - 2.4592
     - 1.194
     - 1.300
     - 2.238
   * - 12
     - 18
     - 2.5303
     - 2.4766
     - 2.4361
     - 1.165
     - 1.267
     - 2.229
   * - 12
     - 19
     - 2.5139
     - 2.4611
     - 2.4213
     - 1.147
     - 1.247
     - 2.224
   * - 12
     - 20
     - 2.4910
     - 2.4401
     - 2.4013
     - 1.219
     - 1.321
     - 2.244
   * - 12
     - 21
     - 2.4727
     - 2.4226
     - 2.3846
     - 1.198
     - 1.297
     - 2.238
   * - 12
     - 22
     - 2.4535
     - 2.4043
     - 2.3670
     - 1.175
     - 1.273
     - 2.232
   * - 12
     - 23
     - 2.4385
     - 2.3900
     - 2.3534
     - 1.159
     - 1.254
     - 2.227
   * - 12
     - 24
     - 2.4199
     - 2.3729
     - 2.3370
     - 1.225
     - 1.322
     - 2.246
   * - 12
     - 25
     - 2.4029
     - 2.3567
     - 2.3214
     - 1.205
     - 1.299
     - 2.240
   * - 12
     - 26
     - 2.3816
     - 2.3362
     - 2.3018
     - 1.179
     - 1.271
     - 2.232
   * - 12
     - 27
     - 2.3678
     - 2.3231
     - 2.2892
     - 1.164
     - 1.254
     - 2.228
   * - 12
     - 28
     - 2.3524
     - 2.3089
     - 2.2756
     - 1.229
     - 1.321
     - 2.246
   * - 12
     - 29
     - 2.3368
     - 2.2939
     - 2.2612
     - 1.211
     - 1.300
     - 2.241
   * - 12
     - 30
     - 2.3203
     - 2.2782
     - 2.2461
     - 1.191
     - 1.278
     - 2.235
   * - 12
     - 31
     - 2.3076
     - 2.2659
     - 2.2343
     - 1.176
     - 1.262
     - 2.230
   * - 4
     - 0
     - 2.9838
     - 2.8897
     - 2.8252
     - 0.613
     - 0.713
     - 2.075
   * - 4
     - 1
     - 2.9516
     - 2.8603
     - 2.7977
     - 0.593
     - 0.689
     - 2.068
   * - 4
     - 2
     - 2.9095
     - 2.8218
     - 2.7617
     - 0.566
     - 0.657
     - 2.059
   * - 4
     - 3
     - 2.8844
     - 2.7987
     - 2.7401
     - 0.551
     - 0.639
     - 2.054
   * - 4
     - 4
     - 2.8499
     - 2.7680
     - 2.7113
     - 0.633
     - 0.723
     - 2.077
   * - 4
     - 5
     - 2.8222
     - 2.7424
     - 2.6873
     - 0.615
     - 0.702
     - 2.071
   * - 4
     - 6
     - 2.7918
     - 2.7144
     - 2.6609
     - 0.596
     - 0.679
     - 2.065
   * - 4
     - 7
     - 2.7697
     - 2.6939
     - 2.6416
     - 0.582
     - 0.663
     - 2.061
   * - 4
     - 8
     - 2.7341
     - 2.6617
     - 2.6113
     - 0.647
     - 0.730
     - 2.079
   * - 4
     - 9
     - 2.7095
     - 2.6388
     - 2.5897
     - 0.631
     - 0.710
     - 2.074
   * - 4
     - 10
     - 2.6774
     - 2.6089
     - 2.5614
     - 0.609
     - 0.685
     - 2.067
   * - 4
     - 11
     - 2.6579
     - 2.5908
     - 2.5442
     - 0.597
     - 0.671
     - 2.063
   * - 4
     - 12
     - 2.6374
     - 2.5723
     - 2.5268
     - 0.665
     - 0.742
     - 2.082
   * - 4
     - 13
     - 2.6155
     - 2.5519
     - 2.5074
     - 0.650
     - 0.725
     - 2.078
   * - 4
     - 14
     - 2.5914
     - 2.5293
     - 2.4859
     - 0.633
     - 0.706
     - 2.072
   * - 4
     - 15
     - 2.5738
     - 2.5128
     - 2.4702
     - 0.622
     - 0.693
     - 2.069
   * - 4
     - 16
     - 2.5468
     - 2.4880
     - 2.4467
     - 0.671
     - 0.743
     - 2.083
   * - 4
     - 17
     - 2.5264
     - 2.4688
     - 2.4284
     - 0.657
     - 0.726
     - 2.078
   * - 4
     - 18
     - 2.5006
     - 2.4446
     - 2.4054
     - 0.638
     - 0.705
     - 2.073
   * - 4
     - 19
     - 2.4843
     - 2.4292
     - 2.3906
     - 0.627
     - 0.692
     - 2.069
   * - 4
     - 20
     - 2.4627
     - 2.4093
     - 2.3717
     - 0.678
     - 0.745
     - 2.084
   * - 4
     - 21
     - 2.4443
     - 2.3920
     - 2.3551
     - 0.664
     - 0.730
     - 2.080
   * - 4
     - 22
     - 2.4250
     - 2.3738
     - 2.3377
     - 0.651
     - 0.714
     - 2.075
   * - 4
     - 23
     - 2.4101
     - 2.3597
     - 2.3242
     - 0.640
     - 0.702
     - 2.072
   * - 4
     - 24
     - 2.3928
     - 2.3437
     - 2.3089
     - 0.687
     - 0.751
     - 2.086
   * - 4
     - 25
     - 2.3758
     - 2.3276
     - 2.2935
     - 0.674
     - 0.736
     - 2.082
   * - 4
     - 26
     - 2.3544
     - 2.3073
     - 2.2740
     - 0.658
     - 0.718
     - 2.077
   * - 4
     - 27
     - 2.3407
     - 2.2943
     - 2.2616
     - 0.648
     - 0.707
     - 2.074
   * - 4
     - 28
     - 2.3267
     - 2.2813
     - 2.2491
     - 0.694
     - 0.754
     - 2.087
   * - 4
     - 29
     - 2.3111
     - 2.2665
     - 2.2349
     - 0.682
     - 0.741
     - 2.083
   * - 4
     - 30
     - 2.2947
     - 2.2509
     - 2.2200
     - 0.669
     - 0.727
     - 2.080
   * - 4
     - 31
     - 2.2820
     - 2.2388
     - 2.2083
     - 0.660
     - 0.717
     - 2.077

ss_cold
-------

ss_cold (band 10, AMP 7 trimmed, AMP 12 scan, 0 C)

At the scan code 32 of 32 bands oscillate, the least swing is 0.809 Vppd. At the trimmed code the swing runs from 0.578 to 0.773 Vppd, a ratio of 1.338 over every band and control voltage, and the drains peak at 2.006 V. Across the bands at one control voltage the greatest over least swing at the trimmed code is 1.230 at 0.3 V (band 0 over band 31), 1.184 at 0.9 V (band 0 over band 27), 1.141 at 1.5 V (band 0 over band 27).

.. list-table::
   :header-rows: 1

   * - AMP
     - band
     - f at 0.3 V (GHz)
     - f at 0.9 V (GHz)
     - f at 1.5 V (GHz)
     - least Vppd
     - greatest Vppd
     - peak drain (V)
   * - 12
     - 0
     - 2.9718
     - 2.8772
     - 2.7922
     - 0.947
     - 1.100
     - 2.006
   * - 12
     - 1
     - 2.9282
     - 2.8373
     - 2.7560
     - 0.910
     - 1.052
     - 1.992
   * - 12
     - 2
     - 2.8741
     - 2.7877
     - 2.7107
     - 0.866
     - 0.996
     - 1.976
   * - 12
     - 3
     - 2.8398
     - 2.7561
     - 2.6818
     - 0.839
     - 0.962
     - 1.965
   * - 12
     - 4
     - 2.7988
     - 2.7199
     - 2.6487
     - 0.930
     - 1.059
     - 1.990
   * - 12
     - 5
     - 2.7631
     - 2.6869
     - 2.6182
     - 0.899
     - 1.020
     - 1.978
   * - 12
     - 6
     - 2.7243
     - 2.6509
     - 2.5850
     - 0.867
     - 0.982
     - 1.967
   * - 12
     - 7
     - 2.6954
     - 2.6240
     - 2.5602
     - 0.844
     - 0.953
     - 1.959
   * - 12
     - 8
     - 2.6552
     - 2.5877
     - 2.5266
     - 0.914
     - 1.026
     - 1.979
   * - 12
     - 9
     - 2.6247
     - 2.5592
     - 2.5001
     - 0.887
     - 0.994
     - 1.970
   * - 12
     - 10
     - 2.5865
     - 2.5235
     - 2.4667
     - 0.853
     - 0.954
     - 1.959
   * - 12
     - 11
     - 2.5619
     - 2.5004
     - 2.4452
     - 0.833
     - 0.929
     - 1.952
   * - 12
     - 12
     - 2.5381
     - 2.4790
     - 2.4252
     - 0.907
     - 1.009
     - 1.973
   * - 12
     - 13
     - 2.5117
     - 2.4542
     - 2.4019
     - 0.883
     - 0.980
     - 1.965
   * - 12
     - 14
     - 2.4828
     - 2.4269
     - 2.3763
     - 0.858
     - 0.950
     - 1.957
   * - 12
     - 15
     - 2.4610
     - 2.4064
     - 2.3571
     - 0.839
     - 0.928
     - 1.951
   * - 12
     - 16
     - 2.4314
     - 2.3790
     - 2.3313
     - 0.888
     - 0.979
     - 1.966
   * - 12
     - 17
     - 2.4075
     - 2.3564
     - 2.3100
     - 0.866
     - 0.953
     - 1.958
   * - 12
     - 18
     - 2.3783
     - 2.3287
     - 2.2838
     - 0.839
     - 0.922
     - 1.950
   * - 12
     - 19
     - 2.3586
     - 2.3100
     - 2.2662
     - 0.822
     - 0.902
     - 1.945
   * - 12
     - 20
     - 2.3356
     - 2.2887
     - 2.2459
     - 0.874
     - 0.958
     - 1.960
   * - 12
     - 21
     - 2.3144
     - 2.2685
     - 2.2268
     - 0.854
     - 0.934
     - 1.954
   * - 12
     - 22
     - 2.2919
     - 2.2471
     - 2.2065
     - 0.834
     - 0.911
     - 1.947
   * - 12
     - 23
     - 2.2742
     - 2.2302
     - 2.1904
     - 0.818
     - 0.893
     - 1.942
   * - 12
     - 24
     - 2.2552
     - 2.2125
     - 2.1735
     - 0.865
     - 0.943
     - 1.956
   * - 12
     - 25
     - 2.2358
     - 2.1939
     - 2.1559
     - 0.847
     - 0.921
     - 1.950
   * - 12
     - 26
     - 2.2121
     - 2.1713
     - 2.1343
     - 0.825
     - 0.896
     - 1.943
   * - 12
     - 27
     - 2.1961
     - 2.1559
     - 2.1197
     - 0.810
     - 0.879
     - 1.939
   * - 12
     - 28
     - 2.1806
     - 2.1414
     - 2.1058
     - 0.857
     - 0.928
     - 1.952
   * - 12
     - 29
     - 2.1630
     - 2.1246
     - 2.0897
     - 0.840
     - 0.909
     - 1.947
   * - 12
     - 30
     - 2.1444
     - 2.1067
     - 2.0726
     - 0.822
     - 0.889
     - 1.942
   * - 12
     - 31
     - 2.1296
     - 2.0925
     - 2.0591
     - 0.809
     - 0.874
     - 1.937
   * - 7
     - 0
     - 2.9431
     - 2.8474
     - 2.7653
     - 0.659
     - 0.773
     - 1.902
   * - 7
     - 1
     - 2.9000
     - 2.8083
     - 2.7297
     - 0.632
     - 0.738
     - 1.893
   * - 7
     - 2
     - 2.8466
     - 2.7595
     - 2.6851
     - 0.599
     - 0.696
     - 1.883
   * - 7
     - 3
     - 2.8128
     - 2.7286
     - 2.6567
     - 0.579
     - 0.671
     - 1.876
   * - 7
     - 4
     - 2.7723
     - 2.6925
     - 2.6234
     - 0.650
     - 0.746
     - 1.895
   * - 7
     - 5
     - 2.7370
     - 2.6599
     - 2.5933
     - 0.627
     - 0.718
     - 1.888
   * - 7
     - 6
     - 2.6986
     - 2.6245
     - 2.5605
     - 0.604
     - 0.689
     - 1.881
   * - 7
     - 7
     - 2.6701
     - 2.5980
     - 2.5360
     - 0.586
     - 0.668
     - 1.876
   * - 7
     - 8
     - 2.6302
     - 2.5618
     - 2.5024
     - 0.642
     - 0.726
     - 1.890
   * - 7
     - 9
     - 2.6000
     - 2.5337
     - 2.4762
     - 0.622
     - 0.702
     - 1.884
   * - 7
     - 10
     - 2.5621
     - 2.4984
     - 2.4432
     - 0.597
     - 0.672
     - 1.877
   * - 7
     - 11
     - 2.5377
     - 2.4756
     - 2.4218
     - 0.582
     - 0.654
     - 1.873
   * - 7
     - 12
     - 2.5142
     - 2.4543
     - 2.4019
     - 0.641
     - 0.717
     - 1.889
   * - 7
     - 13
     - 2.4880
     - 2.4297
     - 2.3789
     - 0.623
     - 0.695
     - 1.883
   * - 7
     - 14
     - 2.4593
     - 2.4028
     - 2.3535
     - 0.604
     - 0.673
     - 1.878
   * - 7
     - 15
     - 2.4377
     - 2.3825
     - 2.3345
     - 0.590
     - 0.657
     - 1.874
   * - 7
     - 16
     - 2.4084
     - 2.3554
     - 2.3089
     - 0.629
     - 0.698
     - 1.885
   * - 7
     - 17
     - 2.3846
     - 2.3329
     - 2.2877
     - 0.613
     - 0.679
     - 1.880
   * - 7
     - 18
     - 2.3556
     - 2.3056
     - 2.2619
     - 0.593
     - 0.655
     - 1.874
   * - 7
     - 19
     - 2.3362
     - 2.2872
     - 2.2444
     - 0.580
     - 0.641
     - 1.870
   * - 7
     - 20
     - 2.3135
     - 2.2661
     - 2.2245
     - 0.623
     - 0.685
     - 1.882
   * - 7
     - 21
     - 2.2924
     - 2.2462
     - 2.2056
     - 0.608
     - 0.668
     - 1.878
   * - 7
     - 22
     - 2.2702
     - 2.2251
     - 2.1855
     - 0.592
     - 0.650
     - 1.873
   * - 7
     - 23
     - 2.2527
     - 2.2085
     - 2.1697
     - 0.581
     - 0.637
     - 1.870
   * - 7
     - 24
     - 2.2341
     - 2.1910
     - 2.1532
     - 0.619
     - 0.677
     - 1.881
   * - 7
     - 25
     - 2.2149
     - 2.1728
     - 2.1358
     - 0.605
     - 0.661
     - 1.877
   * - 7
     - 26
     - 2.1915
     - 2.1505
     - 2.1146
     - 0.588
     - 0.642
     - 1.872
   * - 7
     - 27
     - 2.1757
     - 2.1354
     - 2.1002
     - 0.578
     - 0.630
     - 1.869
   * - 7
     - 28
     - 2.1607
     - 2.1214
     - 2.0868
     - 0.615
     - 0.669
     - 1.879
   * - 7
     - 29
     - 2.1433
     - 2.1048
     - 2.0709
     - 0.602
     - 0.654
     - 1.876
   * - 7
     - 30
     - 2.1249
     - 2.0872
     - 2.0541
     - 0.589
     - 0.640
     - 1.872
   * - 7
     - 31
     - 2.1104
     - 2.0733
     - 2.0408
     - 0.579
     - 0.628
     - 1.869

ss_hot
------

ss_hot (band 9, AMP 13 trimmed, AMP 12 scan, 85 C)

At the scan code 32 of 32 bands oscillate, the least swing is 0.540 Vppd. At the trimmed code the swing runs from 0.577 to 0.795 Vppd, a ratio of 1.379 over every band and control voltage, and the drains peak at 1.907 V. Across the bands at one control voltage the greatest over least swing at the trimmed code is 1.262 at 0.3 V (band 0 over band 31), 1.205 at 0.9 V (band 0 over band 27), 1.167 at 1.5 V (band 0 over band 27).

.. list-table::
   :header-rows: 1

   * - AMP
     - band
     - f at 0.3 V (GHz)
     - f at 0.9 V (GHz)
     - f at 1.5 V (GHz)
     - least Vppd
     - greatest Vppd
     - peak drain (V)
   * - 13
     - 0
     - 2.9163
     - 2.8108
     - 2.7472
     - 0.673
     - 0.795
     - 1.907
   * - 13
     - 1
     - 2.8739
     - 2.7724
     - 2.7114
     - 0.642
     - 0.756
     - 1.897
   * - 13
     - 2
     - 2.8211
     - 2.7244
     - 2.6664
     - 0.604
     - 0.710
     - 1.885
   * - 13
     - 3
     - 2.7876
     - 2.6939
     - 2.6377
     - 0.581
     - 0.682
     - 1.877
   * - 13
     - 4
     - 2.7489
     - 2.6599
     - 2.6059
     - 0.661
     - 0.764
     - 1.898
   * - 13
     - 5
     - 2.7136
     - 2.6275
     - 2.5754
     - 0.634
     - 0.732
     - 1.890
   * - 13
     - 6
     - 2.6753
     - 2.5923
     - 2.5421
     - 0.607
     - 0.700
     - 1.882
   * - 13
     - 7
     - 2.6467
     - 2.5659
     - 2.5171
     - 0.587
     - 0.676
     - 1.876
   * - 13
     - 8
     - 2.6083
     - 2.5314
     - 2.4846
     - 0.650
     - 0.740
     - 1.893
   * - 13
     - 9
     - 2.5779
     - 2.5033
     - 2.4579
     - 0.627
     - 0.713
     - 1.886
   * - 13
     - 10
     - 2.5397
     - 2.4677
     - 2.4242
     - 0.599
     - 0.680
     - 1.877
   * - 13
     - 11
     - 2.5150
     - 2.4448
     - 2.4024
     - 0.581
     - 0.660
     - 1.872
   * - 13
     - 12
     - 2.4927
     - 2.4248
     - 2.3834
     - 0.646
     - 0.727
     - 1.890
   * - 13
     - 13
     - 2.4661
     - 2.4000
     - 2.3598
     - 0.626
     - 0.704
     - 1.884
   * - 13
     - 14
     - 2.4370
     - 2.3728
     - 2.3338
     - 0.605
     - 0.679
     - 1.878
   * - 13
     - 15
     - 2.4151
     - 2.3523
     - 2.3142
     - 0.589
     - 0.661
     - 1.873
   * - 13
     - 16
     - 2.3864
     - 2.3260
     - 2.2891
     - 0.634
     - 0.707
     - 1.885
   * - 13
     - 17
     - 2.3622
     - 2.3032
     - 2.2673
     - 0.616
     - 0.685
     - 1.880
   * - 13
     - 18
     - 2.3326
     - 2.2755
     - 2.2407
     - 0.593
     - 0.660
     - 1.873
   * - 13
     - 19
     - 2.3127
     - 2.2568
     - 2.2228
     - 0.579
     - 0.643
     - 1.869
   * - 13
     - 20
     - 2.2904
     - 2.2362
     - 2.2031
     - 0.626
     - 0.691
     - 1.881
   * - 13
     - 21
     - 2.2689
     - 2.2160
     - 2.1837
     - 0.609
     - 0.673
     - 1.877
   * - 13
     - 22
     - 2.2462
     - 2.1945
     - 2.1631
     - 0.593
     - 0.653
     - 1.872
   * - 13
     - 23
     - 2.2282
     - 2.1776
     - 2.1468
     - 0.579
     - 0.638
     - 1.868
   * - 13
     - 24
     - 2.2098
     - 2.1606
     - 2.1305
     - 0.622
     - 0.682
     - 1.879
   * - 13
     - 25
     - 2.1902
     - 2.1420
     - 2.1126
     - 0.607
     - 0.665
     - 1.875
   * - 13
     - 26
     - 2.1662
     - 2.1193
     - 2.0908
     - 0.589
     - 0.645
     - 1.870
   * - 13
     - 27
     - 2.1500
     - 2.1040
     - 2.0760
     - 0.577
     - 0.631
     - 1.866
   * - 13
     - 28
     - 2.1351
     - 2.0901
     - 2.0627
     - 0.619
     - 0.674
     - 1.877
   * - 13
     - 29
     - 2.1174
     - 2.0733
     - 2.0464
     - 0.605
     - 0.658
     - 1.873
   * - 13
     - 30
     - 2.0985
     - 2.0554
     - 2.0292
     - 0.591
     - 0.643
     - 1.869
   * - 13
     - 31
     - 2.0836
     - 2.0413
     - 2.0156
     - 0.579
     - 0.630
     - 1.866
   * - 12
     - 0
     - 2.9114
     - 2.8058
     - 2.7424
     - 0.628
     - 0.746
     - 1.903
   * - 12
     - 1
     - 2.8691
     - 2.7675
     - 2.7067
     - 0.598
     - 0.708
     - 1.893
   * - 12
     - 2
     - 2.8163
     - 2.7195
     - 2.6618
     - 0.562
     - 0.664
     - 1.880
   * - 12
     - 3
     - 2.7829
     - 2.6891
     - 2.6332
     - 0.540
     - 0.637
     - 1.872
   * - 12
     - 4
     - 2.7441
     - 2.6549
     - 2.6012
     - 0.617
     - 0.716
     - 1.893
   * - 12
     - 5
     - 2.7089
     - 2.6227
     - 2.5708
     - 0.592
     - 0.686
     - 1.885
   * - 12
     - 6
     - 2.6707
     - 2.5875
     - 2.5375
     - 0.566
     - 0.655
     - 1.876
   * - 12
     - 7
     - 2.6421
     - 2.5612
     - 2.5126
     - 0.546
     - 0.632
     - 1.870
   * - 12
     - 8
     - 2.6036
     - 2.5266
     - 2.4800
     - 0.608
     - 0.694
     - 1.887
   * - 12
     - 9
     - 2.5732
     - 2.4985
     - 2.4534
     - 0.586
     - 0.668
     - 1.880
   * - 12
     - 10
     - 2.5351
     - 2.4631
     - 2.4197
     - 0.558
     - 0.637
     - 1.871
   * - 12
     - 11
     - 2.5105
     - 2.4402
     - 2.3979
     - 0.541
     - 0.617
     - 1.866
   * - 12
     - 12
     - 2.4881
     - 2.4202
     - 2.3789
     - 0.605
     - 0.683
     - 1.883
   * - 12
     - 13
     - 2.4616
     - 2.3954
     - 2.3554
     - 0.585
     - 0.660
     - 1.877
   * - 12
     - 14
     - 2.4325
     - 2.3683
     - 2.3294
     - 0.565
     - 0.636
     - 1.871
   * - 12
     - 15
     - 2.4106
     - 2.3478
     - 2.3099
     - 0.549
     - 0.619
     - 1.866
   * - 12
     - 16
     - 2.3819
     - 2.3215
     - 2.2848
     - 0.594
     - 0.664
     - 1.878
   * - 12
     - 17
     - 2.3578
     - 2.2988
     - 2.2631
     - 0.576
     - 0.643
     - 1.873
   * - 12
     - 18
     - 2.3283
     - 2.2711
     - 2.2365
     - 0.554
     - 0.619
     - 1.866
   * - 12
     - 19
     - 2.3084
     - 2.2525
     - 2.2187
     - 0.540
     - 0.603
     - 1.862
   * - 12
     - 20
     - 2.2862
     - 2.2320
     - 2.1991
     - 0.587
     - 0.650
     - 1.874
   * - 12
     - 21
     - 2.2647
     - 2.2118
     - 2.1797
     - 0.571
     - 0.632
     - 1.869
   * - 12
     - 22
     - 2.2420
     - 2.1904
     - 2.1592
     - 0.554
     - 0.613
     - 1.864
   * - 12
     - 23
     - 2.2241
     - 2.1736
     - 2.1429
     - 0.542
     - 0.599
     - 1.861
   * - 12
     - 24
     - 2.2058
     - 2.1566
     - 2.1266
     - 0.584
     - 0.642
     - 1.872
   * - 12
     - 25
     - 2.1863
     - 2.1381
     - 2.1088
     - 0.569
     - 0.625
     - 1.867
   * - 12
     - 26
     - 2.1623
     - 2.1155
     - 2.0871
     - 0.551
     - 0.606
     - 1.862
   * - 12
     - 27
     - 2.1461
     - 2.1002
     - 2.0723
     - 0.540
     - 0.592
     - 1.859
   * - 12
     - 28
     - 2.1314
     - 2.0864
     - 2.0591
     - 0.581
     - 0.634
     - 1.869
   * - 12
     - 29
     - 2.1137
     - 2.0697
     - 2.0429
     - 0.567
     - 0.619
     - 1.865
   * - 12
     - 30
     - 2.0949
     - 2.0518
     - 2.0257
     - 0.553
     - 0.604
     - 1.861
   * - 12
     - 31
     - 2.0801
     - 2.0378
     - 2.0122
     - 0.543
     - 0.592
     - 1.858
