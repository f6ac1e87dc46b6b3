Bands
=====

Every band of the whole VCO at the tester's scan code and at the code that the trim chose, each run from EN for 70 ns. The table is written by ``python3 -m lovat.bands table`` from the run of ``make bands`` (``signoff sim crossings/vco.toml bands``) and is not edited by hand. ss_hot is ss, 1.71 V, 85 C with R/C high. Amplitudes are differential peak-to-peak, averaged over the last 30 ns.

Run: make bands on ead7ebd, 2026-12-26 (the same circuit and benches as the README's run).

ff_hot
------

ff_hot (band 16, AMP 1 trimmed, AMP 1 scan, 85 C)

At the scan code 32 of 32 bands oscillate, the least swing is 0.475 Vppd. At the trimmed code the swing runs from 0.475 to 0.853 Vppd, a ratio of 1.794 over every band and control voltage, and the drains peak at 2.107 V. Across the bands at one control voltage the greatest over least swing at the trimmed code is 1.571 at 0.3 V (band 24 over band 11), 1.615 at 0.9 V (band 24 over band 11), 1.648 at 1.5 V (band 24 over band 11).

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
   * - 1
     - 0
     - 2.9911
     - 2.8972
     - 2.8323
     - 0.700
     - 0.808
     - 2.092
   * - 1
     - 1
     - 2.9583
     - 2.8673
     - 2.8043
     - 0.678
     - 0.781
     - 2.085
   * - 1
     - 2
     - 2.9182
     - 2.8305
     - 2.7699
     - 0.650
     - 0.747
     - 2.077
   * - 1
     - 3
     - 2.8925
     - 2.8069
     - 2.7478
     - 0.634
     - 0.728
     - 2.072
   * - 1
     - 4
     - 2.8554
     - 2.7736
     - 2.7166
     - 0.694
     - 0.789
     - 2.087
   * - 1
     - 5
     - 2.8272
     - 2.7476
     - 2.6922
     - 0.675
     - 0.766
     - 2.082
   * - 1
     - 6
     - 2.7984
     - 2.7210
     - 2.6671
     - 0.655
     - 0.743
     - 2.076
   * - 1
     - 7
     - 2.7758
     - 2.7000
     - 2.6474
     - 0.640
     - 0.726
     - 2.071
   * - 1
     - 8
     - 2.7247
     - 2.6519
     - 2.6019
     - 0.521
     - 0.595
     - 2.038
   * - 1
     - 9
     - 2.6997
     - 2.6288
     - 2.5800
     - 0.506
     - 0.578
     - 2.034
   * - 1
     - 10
     - 2.6692
     - 2.6004
     - 2.5531
     - 0.486
     - 0.555
     - 2.028
   * - 1
     - 11
     - 2.6494
     - 2.5820
     - 2.5356
     - 0.475
     - 0.543
     - 2.025
   * - 1
     - 12
     - 2.6282
     - 2.5628
     - 2.5176
     - 0.538
     - 0.607
     - 2.042
   * - 1
     - 13
     - 2.6061
     - 2.5421
     - 2.4980
     - 0.524
     - 0.591
     - 2.038
   * - 1
     - 14
     - 2.5833
     - 2.5208
     - 2.4777
     - 0.510
     - 0.575
     - 2.033
   * - 1
     - 15
     - 2.5653
     - 2.5040
     - 2.4618
     - 0.499
     - 0.563
     - 2.030
   * - 1
     - 16
     - 2.5376
     - 2.4785
     - 2.4375
     - 0.544
     - 0.608
     - 2.042
   * - 1
     - 17
     - 2.5169
     - 2.4591
     - 2.4190
     - 0.531
     - 0.594
     - 2.038
   * - 1
     - 18
     - 2.4925
     - 2.4362
     - 2.3971
     - 0.515
     - 0.575
     - 2.034
   * - 1
     - 19
     - 2.4758
     - 2.4205
     - 2.3822
     - 0.505
     - 0.564
     - 2.031
   * - 1
     - 20
     - 2.4538
     - 2.4002
     - 2.3628
     - 0.552
     - 0.611
     - 2.043
   * - 1
     - 21
     - 2.4352
     - 2.3826
     - 2.3460
     - 0.540
     - 0.598
     - 2.040
   * - 1
     - 22
     - 2.4170
     - 2.3655
     - 2.3296
     - 0.528
     - 0.585
     - 2.036
   * - 1
     - 23
     - 2.4018
     - 2.3511
     - 2.3159
     - 0.518
     - 0.574
     - 2.034
   * - 1
     - 24
     - 2.3999
     - 2.3509
     - 2.3159
     - 0.783
     - 0.853
     - 2.107
   * - 1
     - 25
     - 2.3826
     - 2.3345
     - 2.3001
     - 0.769
     - 0.837
     - 2.103
   * - 1
     - 26
     - 2.3622
     - 2.3152
     - 2.2816
     - 0.752
     - 0.817
     - 2.098
   * - 1
     - 27
     - 2.3482
     - 2.3019
     - 2.2689
     - 0.741
     - 0.805
     - 2.094
   * - 1
     - 28
     - 2.3326
     - 2.2873
     - 2.2549
     - 0.774
     - 0.839
     - 2.104
   * - 1
     - 29
     - 2.3168
     - 2.2723
     - 2.2405
     - 0.761
     - 0.825
     - 2.100
   * - 1
     - 30
     - 2.3013
     - 2.2575
     - 2.2263
     - 0.748
     - 0.810
     - 2.096
   * - 1
     - 31
     - 2.2882
     - 2.2451
     - 2.2144
     - 0.738
     - 0.798
     - 2.093

ss_cold
-------

ss_cold (band 10, AMP 13 trimmed, AMP 12 scan, 0 C)

At the scan code 32 of 32 bands oscillate, the least swing is 0.518 Vppd. At the trimmed code the swing runs from 0.555 to 1.001 Vppd, a ratio of 1.802 over every band and control voltage, and the drains peak at 1.959 V. Across the bands at one control voltage the greatest over least swing at the trimmed code is 1.638 at 0.3 V (band 0 over band 23), 1.596 at 0.9 V (band 0 over band 23), 1.547 at 1.5 V (band 0 over band 11).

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
     - 2.9650
     - 2.8699
     - 2.7856
     - 0.860
     - 1.001
     - 1.959
   * - 13
     - 1
     - 2.9207
     - 2.8294
     - 2.7488
     - 0.825
     - 0.957
     - 1.948
   * - 13
     - 2
     - 2.8696
     - 2.7826
     - 2.7062
     - 0.785
     - 0.906
     - 1.935
   * - 13
     - 3
     - 2.8346
     - 2.7505
     - 2.6767
     - 0.760
     - 0.875
     - 1.928
   * - 13
     - 4
     - 2.7904
     - 2.7109
     - 2.6404
     - 0.818
     - 0.933
     - 1.943
   * - 13
     - 5
     - 2.7541
     - 2.6773
     - 2.6094
     - 0.789
     - 0.899
     - 1.934
   * - 13
     - 6
     - 2.7177
     - 2.6437
     - 2.5783
     - 0.762
     - 0.865
     - 1.926
   * - 13
     - 7
     - 2.6882
     - 2.6163
     - 2.5530
     - 0.741
     - 0.839
     - 1.919
   * - 13
     - 8
     - 2.6280
     - 2.5596
     - 2.5002
     - 0.613
     - 0.694
     - 1.883
   * - 13
     - 9
     - 2.5973
     - 2.5309
     - 2.4735
     - 0.594
     - 0.671
     - 1.877
   * - 13
     - 10
     - 2.5615
     - 2.4976
     - 2.4423
     - 0.571
     - 0.643
     - 1.870
   * - 13
     - 11
     - 2.5365
     - 2.4743
     - 2.4205
     - 0.555
     - 0.625
     - 1.865
   * - 13
     - 12
     - 2.5123
     - 2.4523
     - 2.4000
     - 0.612
     - 0.686
     - 1.881
   * - 13
     - 13
     - 2.4856
     - 2.4272
     - 2.3765
     - 0.595
     - 0.665
     - 1.876
   * - 13
     - 14
     - 2.4586
     - 2.4019
     - 2.3526
     - 0.577
     - 0.645
     - 1.871
   * - 13
     - 15
     - 2.4365
     - 2.3812
     - 2.3331
     - 0.563
     - 0.629
     - 1.867
   * - 13
     - 16
     - 2.4064
     - 2.3533
     - 2.3068
     - 0.603
     - 0.669
     - 1.877
   * - 13
     - 17
     - 2.3822
     - 2.3304
     - 2.2853
     - 0.587
     - 0.650
     - 1.873
   * - 13
     - 18
     - 2.3548
     - 2.3046
     - 2.2609
     - 0.568
     - 0.629
     - 1.867
   * - 13
     - 19
     - 2.3349
     - 2.2858
     - 2.2430
     - 0.555
     - 0.614
     - 1.864
   * - 13
     - 20
     - 2.3116
     - 2.2641
     - 2.2226
     - 0.597
     - 0.657
     - 1.875
   * - 13
     - 21
     - 2.2902
     - 2.2438
     - 2.2033
     - 0.582
     - 0.640
     - 1.871
   * - 13
     - 22
     - 2.2693
     - 2.2240
     - 2.1845
     - 0.568
     - 0.624
     - 1.867
   * - 13
     - 23
     - 2.2514
     - 2.2070
     - 2.1683
     - 0.556
     - 0.611
     - 1.863
   * - 13
     - 24
     - 2.2515
     - 2.2085
     - 2.1697
     - 0.807
     - 0.879
     - 1.935
   * - 13
     - 25
     - 2.2317
     - 2.1896
     - 2.1517
     - 0.789
     - 0.859
     - 1.929
   * - 13
     - 26
     - 2.2094
     - 2.1683
     - 2.1314
     - 0.769
     - 0.836
     - 1.924
   * - 13
     - 27
     - 2.1929
     - 2.1526
     - 2.1164
     - 0.755
     - 0.820
     - 1.920
   * - 13
     - 28
     - 2.1759
     - 2.1366
     - 2.1011
     - 0.785
     - 0.851
     - 1.928
   * - 13
     - 29
     - 2.1580
     - 2.1194
     - 2.0848
     - 0.769
     - 0.833
     - 1.923
   * - 13
     - 30
     - 2.1405
     - 2.1027
     - 2.0688
     - 0.754
     - 0.816
     - 1.919
   * - 13
     - 31
     - 2.1254
     - 2.0882
     - 2.0550
     - 0.741
     - 0.801
     - 1.915
   * - 12
     - 0
     - 2.9599
     - 2.8645
     - 2.7808
     - 0.807
     - 0.941
     - 1.944
   * - 12
     - 1
     - 2.9156
     - 2.8241
     - 2.7441
     - 0.774
     - 0.899
     - 1.933
   * - 12
     - 2
     - 2.8647
     - 2.7775
     - 2.7015
     - 0.737
     - 0.851
     - 1.922
   * - 12
     - 3
     - 2.8298
     - 2.7455
     - 2.6721
     - 0.713
     - 0.821
     - 1.914
   * - 12
     - 4
     - 2.7857
     - 2.7060
     - 2.6358
     - 0.768
     - 0.878
     - 1.929
   * - 12
     - 5
     - 2.7494
     - 2.6725
     - 2.6050
     - 0.741
     - 0.845
     - 1.920
   * - 12
     - 6
     - 2.7131
     - 2.6389
     - 2.5739
     - 0.715
     - 0.813
     - 1.912
   * - 12
     - 7
     - 2.6837
     - 2.6116
     - 2.5486
     - 0.695
     - 0.788
     - 1.906
   * - 12
     - 8
     - 2.6237
     - 2.5551
     - 2.4961
     - 0.573
     - 0.650
     - 1.871
   * - 12
     - 9
     - 2.5930
     - 2.5266
     - 2.4694
     - 0.554
     - 0.628
     - 1.866
   * - 12
     - 10
     - 2.5572
     - 2.4933
     - 2.4383
     - 0.532
     - 0.602
     - 1.859
   * - 12
     - 11
     - 2.5323
     - 2.4701
     - 2.4165
     - 0.518
     - 0.585
     - 1.855
   * - 12
     - 12
     - 2.5081
     - 2.4480
     - 2.3959
     - 0.573
     - 0.643
     - 1.870
   * - 12
     - 13
     - 2.4814
     - 2.4230
     - 2.3725
     - 0.556
     - 0.623
     - 1.865
   * - 12
     - 14
     - 2.4545
     - 2.3977
     - 2.3487
     - 0.539
     - 0.604
     - 1.860
   * - 12
     - 15
     - 2.4324
     - 2.3771
     - 2.3292
     - 0.526
     - 0.588
     - 1.856
   * - 12
     - 16
     - 2.4023
     - 2.3491
     - 2.3029
     - 0.565
     - 0.628
     - 1.867
   * - 12
     - 17
     - 2.3781
     - 2.3264
     - 2.2814
     - 0.549
     - 0.610
     - 1.862
   * - 12
     - 18
     - 2.3508
     - 2.3006
     - 2.2570
     - 0.531
     - 0.589
     - 1.857
   * - 12
     - 19
     - 2.3309
     - 2.2818
     - 2.2392
     - 0.519
     - 0.575
     - 1.854
   * - 12
     - 20
     - 2.3077
     - 2.2602
     - 2.2188
     - 0.559
     - 0.617
     - 1.865
   * - 12
     - 21
     - 2.2863
     - 2.2399
     - 2.1995
     - 0.545
     - 0.601
     - 1.861
   * - 12
     - 22
     - 2.2655
     - 2.2202
     - 2.1808
     - 0.532
     - 0.586
     - 1.857
   * - 12
     - 23
     - 2.2476
     - 2.2032
     - 2.1647
     - 0.521
     - 0.573
     - 1.853
   * - 12
     - 24
     - 2.2477
     - 2.2047
     - 2.1661
     - 0.761
     - 0.830
     - 1.922
   * - 12
     - 25
     - 2.2280
     - 2.1859
     - 2.1482
     - 0.745
     - 0.811
     - 1.917
   * - 12
     - 26
     - 2.2057
     - 2.1646
     - 2.1280
     - 0.726
     - 0.789
     - 1.911
   * - 12
     - 27
     - 2.1893
     - 2.1490
     - 2.1130
     - 0.713
     - 0.774
     - 1.907
   * - 12
     - 28
     - 2.1724
     - 2.1330
     - 2.0978
     - 0.741
     - 0.803
     - 1.915
   * - 12
     - 29
     - 2.1545
     - 2.1159
     - 2.0815
     - 0.726
     - 0.786
     - 1.911
   * - 12
     - 30
     - 2.1371
     - 2.0993
     - 2.0656
     - 0.711
     - 0.770
     - 1.907
   * - 12
     - 31
     - 2.1220
     - 2.0848
     - 2.0518
     - 0.699
     - 0.756
     - 1.903

ss_hot
------

ss_hot (band 10, AMP 13 trimmed, AMP 12 scan, 85 C)

At the scan code 32 of 32 bands oscillate, the least swing is 0.526 Vppd. At the trimmed code the swing runs from 0.567 to 1.073 Vppd, a ratio of 1.890 over every band and control voltage, and the drains peak at 1.975 V. Across the bands at one control voltage the greatest over least swing at the trimmed code is 1.712 at 0.3 V (band 0 over band 23), 1.662 at 0.9 V (band 0 over band 23), 1.620 at 1.5 V (band 0 over band 19).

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
     - 2.9420
     - 2.8379
     - 2.7724
     - 0.919
     - 1.073
     - 1.975
   * - 13
     - 1
     - 2.8985
     - 2.7982
     - 2.7355
     - 0.880
     - 1.022
     - 1.962
   * - 13
     - 2
     - 2.8483
     - 2.7523
     - 2.6927
     - 0.835
     - 0.966
     - 1.948
   * - 13
     - 3
     - 2.8137
     - 2.7206
     - 2.6630
     - 0.805
     - 0.929
     - 1.940
   * - 13
     - 4
     - 2.7712
     - 2.6831
     - 2.6278
     - 0.868
     - 0.993
     - 1.956
   * - 13
     - 5
     - 2.7351
     - 2.6497
     - 2.5964
     - 0.835
     - 0.954
     - 1.946
   * - 13
     - 6
     - 2.6989
     - 2.6163
     - 2.5649
     - 0.804
     - 0.916
     - 1.937
   * - 13
     - 7
     - 2.6694
     - 2.5890
     - 2.5391
     - 0.779
     - 0.886
     - 1.929
   * - 13
     - 8
     - 2.6077
     - 2.5307
     - 2.4839
     - 0.638
     - 0.727
     - 1.889
   * - 13
     - 9
     - 2.5767
     - 2.5020
     - 2.4567
     - 0.615
     - 0.700
     - 1.882
   * - 13
     - 10
     - 2.5406
     - 2.4684
     - 2.4248
     - 0.588
     - 0.669
     - 1.875
   * - 13
     - 11
     - 2.5154
     - 2.4450
     - 2.4025
     - 0.571
     - 0.648
     - 1.869
   * - 13
     - 12
     - 2.4923
     - 2.4242
     - 2.3828
     - 0.634
     - 0.715
     - 1.886
   * - 13
     - 13
     - 2.4651
     - 2.3990
     - 2.3587
     - 0.614
     - 0.691
     - 1.881
   * - 13
     - 14
     - 2.4378
     - 2.3734
     - 2.3343
     - 0.594
     - 0.668
     - 1.875
   * - 13
     - 15
     - 2.4153
     - 2.3524
     - 2.3142
     - 0.578
     - 0.649
     - 1.870
   * - 13
     - 16
     - 2.3856
     - 2.3251
     - 2.2882
     - 0.622
     - 0.693
     - 1.881
   * - 13
     - 17
     - 2.3609
     - 2.3019
     - 2.2660
     - 0.603
     - 0.672
     - 1.876
   * - 13
     - 18
     - 2.3330
     - 2.2757
     - 2.2409
     - 0.582
     - 0.648
     - 1.870
   * - 13
     - 19
     - 2.3126
     - 2.2565
     - 2.2226
     - 0.567
     - 0.631
     - 1.866
   * - 13
     - 20
     - 2.2897
     - 2.2354
     - 2.2023
     - 0.613
     - 0.678
     - 1.878
   * - 13
     - 21
     - 2.2677
     - 2.2147
     - 2.1825
     - 0.597
     - 0.659
     - 1.873
   * - 13
     - 22
     - 2.2464
     - 2.1947
     - 2.1632
     - 0.581
     - 0.641
     - 1.868
   * - 13
     - 23
     - 2.2280
     - 2.1773
     - 2.1465
     - 0.568
     - 0.626
     - 1.865
   * - 13
     - 24
     - 2.2300
     - 2.1807
     - 2.1496
     - 0.838
     - 0.912
     - 1.939
   * - 13
     - 25
     - 2.2096
     - 2.1614
     - 2.1311
     - 0.819
     - 0.890
     - 1.934
   * - 13
     - 26
     - 2.1867
     - 2.1396
     - 2.1102
     - 0.797
     - 0.866
     - 1.927
   * - 13
     - 27
     - 2.1698
     - 2.1235
     - 2.0947
     - 0.783
     - 0.849
     - 1.923
   * - 13
     - 28
     - 2.1524
     - 2.1073
     - 2.0791
     - 0.814
     - 0.880
     - 1.931
   * - 13
     - 29
     - 2.1340
     - 2.0898
     - 2.0622
     - 0.797
     - 0.861
     - 1.926
   * - 13
     - 30
     - 2.1161
     - 2.0728
     - 2.0458
     - 0.781
     - 0.843
     - 1.921
   * - 13
     - 31
     - 2.1006
     - 2.0581
     - 2.0316
     - 0.767
     - 0.828
     - 1.917
   * - 12
     - 0
     - 2.9365
     - 2.8319
     - 2.7668
     - 0.861
     - 1.006
     - 1.958
   * - 12
     - 1
     - 2.8930
     - 2.7923
     - 2.7300
     - 0.823
     - 0.958
     - 1.946
   * - 12
     - 2
     - 2.8428
     - 2.7466
     - 2.6873
     - 0.780
     - 0.905
     - 1.933
   * - 12
     - 3
     - 2.8083
     - 2.7149
     - 2.6576
     - 0.752
     - 0.871
     - 1.925
   * - 12
     - 4
     - 2.7658
     - 2.6774
     - 2.6224
     - 0.812
     - 0.932
     - 1.940
   * - 12
     - 5
     - 2.7298
     - 2.6441
     - 2.5912
     - 0.782
     - 0.894
     - 1.931
   * - 12
     - 6
     - 2.6936
     - 2.6108
     - 2.5597
     - 0.752
     - 0.859
     - 1.922
   * - 12
     - 7
     - 2.6641
     - 2.5835
     - 2.5339
     - 0.729
     - 0.830
     - 1.915
   * - 12
     - 8
     - 2.6026
     - 2.5255
     - 2.4790
     - 0.593
     - 0.678
     - 1.877
   * - 12
     - 9
     - 2.5717
     - 2.4968
     - 2.4517
     - 0.571
     - 0.652
     - 1.870
   * - 12
     - 10
     - 2.5356
     - 2.4634
     - 2.4199
     - 0.545
     - 0.622
     - 1.863
   * - 12
     - 11
     - 2.5104
     - 2.4400
     - 2.3977
     - 0.528
     - 0.603
     - 1.858
   * - 12
     - 12
     - 2.4872
     - 2.4192
     - 2.3780
     - 0.590
     - 0.667
     - 1.874
   * - 12
     - 13
     - 2.4602
     - 2.3940
     - 2.3539
     - 0.571
     - 0.644
     - 1.869
   * - 12
     - 14
     - 2.4329
     - 2.3685
     - 2.3295
     - 0.551
     - 0.622
     - 1.863
   * - 12
     - 15
     - 2.4105
     - 2.3475
     - 2.3095
     - 0.536
     - 0.604
     - 1.859
   * - 12
     - 16
     - 2.3808
     - 2.3203
     - 2.2835
     - 0.578
     - 0.647
     - 1.870
   * - 12
     - 17
     - 2.3561
     - 2.2971
     - 2.2614
     - 0.560
     - 0.627
     - 1.864
   * - 12
     - 18
     - 2.3283
     - 2.2710
     - 2.2364
     - 0.540
     - 0.604
     - 1.859
   * - 12
     - 19
     - 2.3079
     - 2.2519
     - 2.2181
     - 0.526
     - 0.588
     - 1.855
   * - 12
     - 20
     - 2.2851
     - 2.2309
     - 2.1979
     - 0.571
     - 0.633
     - 1.866
   * - 12
     - 21
     - 2.2632
     - 2.2102
     - 2.1782
     - 0.555
     - 0.615
     - 1.862
   * - 12
     - 22
     - 2.2420
     - 2.1902
     - 2.1589
     - 0.540
     - 0.598
     - 1.857
   * - 12
     - 23
     - 2.2237
     - 2.1730
     - 2.1423
     - 0.527
     - 0.584
     - 1.854
   * - 12
     - 24
     - 2.2259
     - 2.1765
     - 2.1457
     - 0.789
     - 0.859
     - 1.925
   * - 12
     - 25
     - 2.2056
     - 2.1573
     - 2.1273
     - 0.771
     - 0.839
     - 1.920
   * - 12
     - 26
     - 2.1827
     - 2.1356
     - 2.1064
     - 0.750
     - 0.816
     - 1.914
   * - 12
     - 27
     - 2.1659
     - 2.1197
     - 2.0910
     - 0.736
     - 0.799
     - 1.910
   * - 12
     - 28
     - 2.1487
     - 2.1035
     - 2.0755
     - 0.766
     - 0.830
     - 1.918
   * - 12
     - 29
     - 2.1303
     - 2.0861
     - 2.0587
     - 0.750
     - 0.812
     - 1.913
   * - 12
     - 30
     - 2.1124
     - 2.0692
     - 2.0424
     - 0.735
     - 0.794
     - 1.909
   * - 12
     - 31
     - 2.0970
     - 2.0545
     - 2.0282
     - 0.722
     - 0.780
     - 1.905
