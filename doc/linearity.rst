.. Written by benches/linearity/linearity.py (make linearity). Do not edit.

Trim linearity
==============

Every one of the 128 codes was run on the extracted core at tt, 1.2 V and 27 C, one ngspice run a code, and measured from tap rise 4 to 10 as in trim_steps. The model is the one that the model bench fits at tt, evaluated at the same point.

- Commit: c1934f5b16e0
- Transistors: ``signoff sim benches/linearity/linearity.toml linearity --corner tt --at code=0,...,127 -j 3``, 2943 s CPU time
- Model: ``signoff sim signoff/ring_monitor.toml model --corner tt``, 220 s CPU time

A step is the drop in frequency from one code to the next, in percent of the lower code's frequency.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - Largest step
     - 0.846% (code 0 to 1)
     - 0.849%
   * - Smallest step
     - 0.292% (code 125 to 126)
     - 0.289%
   * - Reversals
     - 0
     - 0
   * - Code 0, code 127
     - 269.68, 143.34 MHz
     - 269.75, 143.34 MHz

.. list-table::
   :header-rows: 1

   * - Aim
     - Reached
     - Codes that miss
   * - Model within 0.3% of the transistors
     - -0.135% at code 55
     - none
   * - Model step within 0.1 percentage point
     - +0.057 at code 15 to 16
     - none

Coarse boundaries
-----------------

.. list-table::
   :header-rows: 1

   * - Step
     - Transistors
     - Model
   * - 15 to 16
     - 0.672%
     - 0.729%
   * - 31 to 32
     - 0.566%
     - 0.623%
   * - 47 to 48
     - 0.606%
     - 0.658%
   * - 63 to 64
     - 0.642%
     - 0.653%
   * - 79 to 80
     - 0.671%
     - 0.683%
   * - 95 to 96
     - 0.701%
     - 0.712%
   * - 111 to 112
     - 0.706%
     - 0.709%

Every code
----------

.. list-table::
   :header-rows: 1

   * - Code
     - Transistors (MHz)
     - Step (%)
     - Model (MHz)
     - Error (%)
     - Model step (%)
     - Step difference (pp)
   * - 0
     - 269.684
     - 
     - 269.748
     - +0.024
     - 
     - 
   * - 1
     - 267.401
     - 0.846
     - 267.519
     - +0.044
     - 0.826
     - -0.020
   * - 2
     - 265.156
     - 0.840
     - 265.247
     - +0.035
     - 0.849
     - +0.010
   * - 3
     - 262.997
     - 0.814
     - 263.014
     - +0.006
     - 0.842
     - +0.028
   * - 4
     - 260.847
     - 0.818
     - 260.826
     - -0.008
     - 0.832
     - +0.014
   * - 5
     - 258.768
     - 0.797
     - 258.683
     - -0.033
     - 0.822
     - +0.025
   * - 6
     - 256.664
     - 0.813
     - 256.574
     - -0.035
     - 0.815
     - +0.002
   * - 7
     - 254.674
     - 0.775
     - 254.500
     - -0.068
     - 0.809
     - +0.033
   * - 8
     - 253.099
     - 0.619
     - 252.967
     - -0.052
     - 0.602
     - -0.016
   * - 9
     - 251.550
     - 0.612
     - 251.452
     - -0.039
     - 0.599
     - -0.013
   * - 10
     - 250.045
     - 0.598
     - 249.955
     - -0.036
     - 0.595
     - -0.003
   * - 11
     - 248.506
     - 0.616
     - 248.478
     - -0.012
     - 0.591
     - -0.024
   * - 12
     - 247.054
     - 0.584
     - 247.016
     - -0.016
     - 0.588
     - +0.004
   * - 13
     - 245.574
     - 0.599
     - 245.571
     - -0.001
     - 0.585
     - -0.014
   * - 14
     - 244.139
     - 0.585
     - 244.143
     - +0.002
     - 0.581
     - -0.003
   * - 15
     - 242.241
     - 0.777
     - 242.299
     - +0.024
     - 0.755
     - -0.022
   * - 16
     - 240.613
     - 0.672
     - 240.532
     - -0.034
     - 0.729
     - +0.057
   * - 17
     - 238.980
     - 0.679
     - 238.930
     - -0.021
     - 0.666
     - -0.013
   * - 18
     - 237.462
     - 0.635
     - 237.390
     - -0.030
     - 0.644
     - +0.009
   * - 19
     - 235.853
     - 0.678
     - 235.744
     - -0.046
     - 0.694
     - +0.016
   * - 20
     - 234.261
     - 0.675
     - 234.127
     - -0.057
     - 0.686
     - +0.011
   * - 21
     - 232.711
     - 0.662
     - 232.537
     - -0.075
     - 0.679
     - +0.017
   * - 22
     - 231.144
     - 0.673
     - 230.970
     - -0.075
     - 0.674
     - +0.001
   * - 23
     - 229.645
     - 0.649
     - 229.427
     - -0.095
     - 0.668
     - +0.019
   * - 24
     - 228.567
     - 0.470
     - 228.376
     - -0.083
     - 0.458
     - -0.012
   * - 25
     - 227.420
     - 0.502
     - 227.250
     - -0.075
     - 0.493
     - -0.008
   * - 26
     - 226.277
     - 0.503
     - 226.123
     - -0.068
     - 0.496
     - -0.007
   * - 27
     - 225.118
     - 0.512
     - 225.010
     - -0.048
     - 0.492
     - -0.020
   * - 28
     - 224.016
     - 0.489
     - 223.906
     - -0.049
     - 0.491
     - +0.002
   * - 29
     - 222.893
     - 0.502
     - 222.812
     - -0.036
     - 0.489
     - -0.013
   * - 30
     - 221.795
     - 0.492
     - 221.730
     - -0.030
     - 0.485
     - -0.007
   * - 31
     - 220.238
     - 0.702
     - 220.208
     - -0.014
     - 0.687
     - -0.016
   * - 32
     - 218.990
     - 0.566
     - 218.837
     - -0.070
     - 0.623
     - +0.056
   * - 33
     - 217.631
     - 0.621
     - 217.510
     - -0.055
     - 0.606
     - -0.015
   * - 34
     - 216.384
     - 0.573
     - 216.244
     - -0.065
     - 0.582
     - +0.009
   * - 35
     - 215.157
     - 0.567
     - 214.982
     - -0.081
     - 0.584
     - +0.016
   * - 36
     - 213.826
     - 0.618
     - 213.636
     - -0.089
     - 0.626
     - +0.007
   * - 37
     - 212.532
     - 0.605
     - 212.312
     - -0.103
     - 0.620
     - +0.014
   * - 38
     - 211.225
     - 0.615
     - 211.008
     - -0.102
     - 0.614
     - -0.001
   * - 39
     - 209.971
     - 0.594
     - 209.720
     - -0.119
     - 0.611
     - +0.017
   * - 40
     - 209.066
     - 0.431
     - 208.842
     - -0.107
     - 0.419
     - -0.012
   * - 41
     - 208.181
     - 0.424
     - 207.971
     - -0.101
     - 0.417
     - -0.007
   * - 42
     - 207.237
     - 0.453
     - 207.036
     - -0.097
     - 0.449
     - -0.004
   * - 43
     - 206.261
     - 0.471
     - 206.103
     - -0.077
     - 0.451
     - -0.020
   * - 44
     - 205.334
     - 0.449
     - 205.176
     - -0.077
     - 0.450
     - +0.000
   * - 45
     - 204.391
     - 0.460
     - 204.258
     - -0.065
     - 0.447
     - -0.012
   * - 46
     - 203.468
     - 0.451
     - 203.349
     - -0.059
     - 0.445
     - -0.006
   * - 47
     - 202.151
     - 0.647
     - 202.068
     - -0.041
     - 0.630
     - -0.017
   * - 48
     - 200.925
     - 0.606
     - 200.738
     - -0.093
     - 0.658
     - +0.052
   * - 49
     - 199.781
     - 0.570
     - 199.621
     - -0.080
     - 0.556
     - -0.013
   * - 50
     - 198.725
     - 0.528
     - 198.554
     - -0.086
     - 0.534
     - +0.006
   * - 51
     - 197.700
     - 0.516
     - 197.498
     - -0.102
     - 0.532
     - +0.016
   * - 52
     - 196.670
     - 0.521
     - 196.449
     - -0.112
     - 0.531
     - +0.010
   * - 53
     - 195.567
     - 0.561
     - 195.332
     - -0.120
     - 0.569
     - +0.008
   * - 54
     - 194.461
     - 0.566
     - 194.228
     - -0.120
     - 0.565
     - -0.000
   * - 55
     - 193.397
     - 0.547
     - 193.136
     - -0.135
     - 0.562
     - +0.016
   * - 56
     - 192.631
     - 0.396
     - 192.390
     - -0.125
     - 0.386
     - -0.011
   * - 57
     - 191.875
     - 0.392
     - 191.651
     - -0.117
     - 0.384
     - -0.008
   * - 58
     - 191.134
     - 0.386
     - 190.917
     - -0.114
     - 0.383
     - -0.003
   * - 59
     - 190.319
     - 0.427
     - 190.131
     - -0.098
     - 0.412
     - -0.015
   * - 60
     - 189.524
     - 0.417
     - 189.343
     - -0.095
     - 0.415
     - -0.003
   * - 61
     - 188.720
     - 0.424
     - 188.561
     - -0.084
     - 0.413
     - -0.011
   * - 62
     - 187.933
     - 0.417
     - 187.786
     - -0.078
     - 0.411
     - -0.006
   * - 63
     - 186.808
     - 0.598
     - 186.693
     - -0.062
     - 0.582
     - -0.016
   * - 64
     - 185.608
     - 0.642
     - 185.474
     - -0.072
     - 0.653
     - +0.011
   * - 65
     - 184.631
     - 0.526
     - 184.520
     - -0.060
     - 0.514
     - -0.012
   * - 66
     - 183.729
     - 0.489
     - 183.608
     - -0.066
     - 0.494
     - +0.006
   * - 67
     - 182.848
     - 0.480
     - 182.706
     - -0.078
     - 0.492
     - +0.012
   * - 68
     - 181.978
     - 0.476
     - 181.815
     - -0.090
     - 0.487
     - +0.012
   * - 69
     - 181.109
     - 0.477
     - 180.930
     - -0.099
     - 0.487
     - +0.009
   * - 70
     - 180.156
     - 0.527
     - 179.982
     - -0.096
     - 0.524
     - -0.003
   * - 71
     - 179.243
     - 0.507
     - 179.044
     - -0.111
     - 0.521
     - +0.014
   * - 72
     - 178.584
     - 0.367
     - 178.404
     - -0.101
     - 0.358
     - -0.010
   * - 73
     - 177.934
     - 0.364
     - 177.768
     - -0.094
     - 0.357
     - -0.007
   * - 74
     - 177.294
     - 0.360
     - 177.136
     - -0.089
     - 0.355
     - -0.005
   * - 75
     - 176.647
     - 0.365
     - 176.510
     - -0.078
     - 0.354
     - -0.011
   * - 76
     - 175.973
     - 0.382
     - 175.837
     - -0.077
     - 0.381
     - -0.001
   * - 77
     - 175.277
     - 0.395
     - 175.163
     - -0.065
     - 0.383
     - -0.012
   * - 78
     - 174.597
     - 0.388
     - 174.494
     - -0.059
     - 0.382
     - -0.006
   * - 79
     - 173.627
     - 0.556
     - 173.550
     - -0.044
     - 0.541
     - -0.015
   * - 80
     - 172.462
     - 0.671
     - 172.364
     - -0.057
     - 0.683
     - +0.012
   * - 81
     - 171.618
     - 0.489
     - 171.540
     - -0.046
     - 0.478
     - -0.011
   * - 82
     - 170.838
     - 0.455
     - 170.752
     - -0.051
     - 0.460
     - +0.005
   * - 83
     - 170.075
     - 0.447
     - 169.971
     - -0.061
     - 0.457
     - +0.010
   * - 84
     - 169.320
     - 0.444
     - 169.201
     - -0.070
     - 0.453
     - +0.009
   * - 85
     - 168.575
     - 0.440
     - 168.441
     - -0.080
     - 0.449
     - +0.009
   * - 86
     - 167.816
     - 0.450
     - 167.681
     - -0.081
     - 0.451
     - +0.001
   * - 87
     - 167.020
     - 0.474
     - 166.866
     - -0.092
     - 0.486
     - +0.012
   * - 88
     - 166.449
     - 0.342
     - 166.310
     - -0.083
     - 0.334
     - -0.009
   * - 89
     - 165.884
     - 0.339
     - 165.757
     - -0.076
     - 0.332
     - -0.007
   * - 90
     - 165.327
     - 0.336
     - 165.208
     - -0.072
     - 0.331
     - -0.004
   * - 91
     - 164.763
     - 0.341
     - 164.663
     - -0.060
     - 0.330
     - -0.011
   * - 92
     - 164.220
     - 0.329
     - 164.121
     - -0.060
     - 0.329
     - -0.000
   * - 93
     - 163.624
     - 0.363
     - 163.539
     - -0.052
     - 0.354
     - -0.008
   * - 94
     - 163.029
     - 0.364
     - 162.956
     - -0.045
     - 0.357
     - -0.007
   * - 95
     - 162.182
     - 0.519
     - 162.132
     - -0.031
     - 0.505
     - -0.014
   * - 96
     - 161.046
     - 0.701
     - 160.978
     - -0.042
     - 0.712
     - +0.011
   * - 97
     - 160.308
     - 0.458
     - 160.259
     - -0.030
     - 0.447
     - -0.012
   * - 98
     - 159.627
     - 0.425
     - 159.571
     - -0.035
     - 0.429
     - +0.004
   * - 99
     - 158.960
     - 0.418
     - 158.890
     - -0.044
     - 0.427
     - +0.009
   * - 100
     - 158.300
     - 0.415
     - 158.217
     - -0.053
     - 0.424
     - +0.009
   * - 101
     - 157.646
     - 0.413
     - 157.552
     - -0.060
     - 0.420
     - +0.007
   * - 102
     - 156.989
     - 0.416
     - 156.892
     - -0.062
     - 0.418
     - +0.002
   * - 103
     - 156.350
     - 0.407
     - 156.233
     - -0.075
     - 0.420
     - +0.013
   * - 104
     - 155.847
     - 0.322
     - 155.745
     - -0.065
     - 0.312
     - -0.009
   * - 105
     - 155.352
     - 0.318
     - 155.260
     - -0.059
     - 0.311
     - -0.006
   * - 106
     - 154.863
     - 0.315
     - 154.778
     - -0.055
     - 0.310
     - -0.004
   * - 107
     - 154.368
     - 0.320
     - 154.300
     - -0.044
     - 0.309
     - -0.011
   * - 108
     - 153.890
     - 0.310
     - 153.824
     - -0.043
     - 0.308
     - -0.001
   * - 109
     - 153.406
     - 0.314
     - 153.351
     - -0.036
     - 0.308
     - -0.007
   * - 110
     - 152.891
     - 0.336
     - 152.843
     - -0.031
     - 0.331
     - -0.005
   * - 111
     - 152.146
     - 0.487
     - 152.120
     - -0.017
     - 0.473
     - -0.014
   * - 112
     - 151.072
     - 0.706
     - 151.042
     - -0.020
     - 0.709
     - +0.003
   * - 113
     - 150.468
     - 0.400
     - 150.452
     - -0.011
     - 0.391
     - -0.009
   * - 114
     - 149.866
     - 0.400
     - 149.846
     - -0.014
     - 0.403
     - +0.003
   * - 115
     - 149.278
     - 0.393
     - 149.245
     - -0.022
     - 0.401
     - +0.008
   * - 116
     - 148.696
     - 0.389
     - 148.651
     - -0.031
     - 0.398
     - +0.009
   * - 117
     - 148.118
     - 0.389
     - 148.064
     - -0.037
     - 0.395
     - +0.006
   * - 118
     - 147.537
     - 0.392
     - 147.481
     - -0.038
     - 0.393
     - +0.001
   * - 119
     - 146.979
     - 0.379
     - 146.903
     - -0.051
     - 0.392
     - +0.013
   * - 120
     - 146.536
     - 0.301
     - 146.472
     - -0.044
     - 0.294
     - -0.007
   * - 121
     - 146.097
     - 0.300
     - 146.043
     - -0.037
     - 0.293
     - -0.007
   * - 122
     - 145.664
     - 0.296
     - 145.616
     - -0.033
     - 0.292
     - -0.004
   * - 123
     - 145.227
     - 0.300
     - 145.193
     - -0.023
     - 0.291
     - -0.010
   * - 124
     - 144.803
     - 0.292
     - 144.771
     - -0.022
     - 0.290
     - -0.001
   * - 125
     - 144.373
     - 0.297
     - 144.352
     - -0.015
     - 0.289
     - -0.007
   * - 126
     - 143.952
     - 0.292
     - 143.935
     - -0.012
     - 0.289
     - -0.003
   * - 127
     - 143.338
     - 0.426
     - 143.338
     - -0.000
     - 0.415
     - -0.011
