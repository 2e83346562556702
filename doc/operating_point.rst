Amplifier operating point
=========================

The amplifier's drain voltages are set by the bias block's diodes (vpb, vpc and vnc) and by
Mout's gate, so its margins move with process, temperature and supply. Every device of the
signal path must keep 100 mV or more between Vds and Vdsat, both taken from the device's own
operating point. One finger a side (M1a and M2a) stands for the input pair, whose gm is eight
times the finger's. The offset budget in the amplifier's netlist takes its gm from the tt case.

Each case is an operating point of the whole reference at code 32, with the drawn core's
extraction and the other blocks as schematics, run through ``signoff sim`` on the crossings
configuration by ``python3 scripts/operating_point.py`` on commit 3f09417.

The least margin is 104 mV (M8c, fast, 3.6 V, 125 C).

tt, 3.3 V, 27 C
---------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.777    0.108      669          5.13     5893
M2a     0.778    0.108      670          5.13     5903
M7      0.385    0.208      177          6.54     1219
M8      0.385    0.208      176          6.54     1217
M7c     1.853    0.142      1711         11.73    2784
M8c     0.522    0.142      380          11.70    1093
M5      0.506    0.125      381          16.88    339
M6      1.304    0.125      1179         17.01    576
M6b     0.533    0.126      407          17.46    316
M3      0.555    0.380      175          12.35    593
M4      0.556    0.380      176          12.35    602
Mout    2.040    0.206      1833         55.83    2258
Mt      0.394    0.209      185          27.26    541
Mtc     1.573    0.143      1430         49.24    876
======  =======  =========  ===========  =======  ======

slow, 2.7 V, -40 C
------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.087    0.084      1003         4.72     10344
M2a     1.087    0.084      1003         4.72     10349
M7      0.287    0.159      129          6.05     1199
M8      0.287    0.159      129          6.05     1197
M7c     1.355    0.109      1246         10.70    2805
M8c     0.675    0.109      566          10.69    1746
M5      0.606    0.099      507          14.66    376
M6      0.921    0.099      822          14.71    480
M6b     0.364    0.100      264          15.02    252
M3      0.452    0.308      143          10.99    793
M4      0.452    0.308      144          10.99    797
Mout    1.487    0.158      1329         51.93    2188
Mt      0.295    0.160      135          25.39    527
Mtc     0.866    0.110      756          44.80    816
======  =======  =========  ===========  =======  ======

fast, 3.6 V, 125 C
------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.280    0.144      136          5.47     1443
M2a     0.282    0.144      138          5.47     1455
M7      0.546    0.287      259          6.87     1219
M8      0.545    0.287      258          6.87     1216
M7c     1.942    0.194      1748         12.62    2254
M8c     0.299    0.195      104          12.54    217
M5      0.360    0.166      194          18.87    245
M6      1.312    0.166      1146         19.03    561
M6b     0.691    0.168      523          19.55    355
M3      0.751    0.509      242          12.93    449
M4      0.753    0.509      244          12.93    457
Mout    2.270    0.282      1988         58.33    1862
Mt      0.556    0.287      269          28.48    551
Mtc     2.010    0.193      1817         53.10    795
======  =======  =========  ===========  =======  ======

slow at 3.6 V
-------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.085    0.084      1001         4.73     10331
M2a     1.087    0.084      1003         4.73     10345
M7      0.289    0.159      131          6.05     1211
M8      0.289    0.159      130          6.05     1209
M7c     2.253    0.109      2144         10.71    3623
M8c     0.673    0.109      564          10.69    1741
M5      0.606    0.099      507          14.66    376
M6      1.668    0.099      1569         14.80    637
M6b     0.516    0.100      416          15.30    300
M3      0.452    0.309      144          11.00    796
M4      0.454    0.309      145          11.00    807
Mout    2.387    0.158      2229         51.98    3051
Mt      0.298    0.160      138          25.40    535
Mtc     1.763    0.110      1653         44.89    1016
======  =======  =========  ===========  =======  ======

fast at 2.7 V
-------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.283    0.144      139          5.46     1458
M2a     0.283    0.144      139          5.46     1461
M7      0.543    0.287      257          6.87     1210
M8      0.543    0.287      256          6.87     1208
M7c     1.045    0.194      851          12.60    1464
M8c     0.302    0.195      107          12.54    226
M5      0.361    0.166      194          18.86    246
M6      0.567    0.166      401          18.92    353
M6b     0.537    0.167      370          19.25    324
M3      0.750    0.509      241          12.92    445
M4      0.751    0.509      242          12.92    448
Mout    1.370    0.282      1088         58.26    1174
Mt      0.553    0.286      266          28.47    545
Mtc     1.114    0.193      920          52.99    638
======  =======  =========  ===========  =======  ======

ss with bcs passives, 2.7 V, -40 C
----------------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.062    0.085      977          5.56     9820
M2a     1.063    0.085      978          5.56     9824
M7      0.314    0.170      144          6.77     1189
M8      0.314    0.170      144          6.77     1188
M7c     1.290    0.114      1176         12.15    2586
M8c     0.671    0.114      557          12.14    1629
M5      0.608    0.102      506          16.85    357
M6      0.856    0.102      754          16.90    440
M6b     0.371    0.103      268          17.21    241
M3      0.488    0.333      155          12.38    930
M4      0.488    0.333      155          12.38    933
Mout    1.483    0.169      1314         58.06    2034
Mt      0.322    0.171      151          28.37    526
Mtc     0.828    0.115      713          50.77    767
======  =======  =========  ===========  =======  ======

ss with bcs passives at 3.6 V
-----------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.061    0.085      976          5.56     9805
M2a     1.062    0.085      977          5.56     9819
M7      0.316    0.170      146          6.77     1202
M8      0.315    0.170      146          6.77     1199
M7c     2.188    0.114      2074         12.16    3428
M8c     0.669    0.114      555          12.14    1624
M5      0.608    0.102      506          16.85    357
M6      1.602    0.102      1500         17.00    604
M6b     0.523    0.103      420          17.51    288
M3      0.488    0.333      155          12.38    933
M4      0.490    0.333      157          12.38    943
Mout    2.383    0.169      2214         58.12    2877
Mt      0.324    0.171      153          28.38    534
Mtc     1.725    0.115      1610         50.89    979
======  =======  =========  ===========  =======  ======

ff with wcs passives, 3.6 V, 125 C
----------------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.323    0.142      180          4.63     1737
M2a     0.325    0.142      182          4.63     1747
M7      0.498    0.268      231          6.15     1222
M8      0.497    0.268      230          6.15     1218
M7c     2.053    0.185      1867         11.12    2460
M8c     0.308    0.186      122          11.06    307
M5      0.360    0.162      198          16.35    266
M6      1.426    0.161      1265         16.49    609
M6b     0.678    0.163      515          17.02    367
M3      0.689    0.470      219          11.60    428
M4      0.691    0.470      220          11.60    436
Mout    2.277    0.264      2013         52.16    2007
Mt      0.508    0.268      240          25.49    549
Mtc     2.078    0.185      1893         46.77    837
======  =======  =========  ===========  =======  ======

ff with wcs passives at 2.7 V
-----------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.325    0.142      182          4.63     1748
M2a     0.326    0.142      183          4.63     1752
M7      0.496    0.268      228          6.14     1213
M8      0.495    0.268      227          6.14     1210
M7c     1.156    0.186      970          11.10    1689
M8c     0.311    0.186      125          11.06    317
M5      0.360    0.162      199          16.33    267
M6      0.680    0.161      519          16.40    420
M6b     0.525    0.162      363          16.75    337
M3      0.688    0.470      218          11.59    425
M4      0.689    0.470      219          11.59    428
Mout    1.377    0.264      1113         52.10    1287
Mt      0.505    0.268      237          25.48    543
Mtc     1.181    0.185      997          46.67    690
======  =======  =========  ===========  =======  ======
