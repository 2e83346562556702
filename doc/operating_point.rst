Amplifier operating point
=========================

The amplifier's drain voltages are set by the bias block's diodes (vpb, vpc and vnc) and by
Mout's gate, so its margins move with process, temperature and supply. Every device of the
signal path must keep 100 mV or more between Vds and Vdsat, both taken from the device's own
operating point. One finger a side (M1a and M2a) stands for the input pair, whose gm is eight
times the finger's. The offset budget in the amplifier's netlist takes its gm from the tt case.

Each case is an operating point of the whole reference at code 32, with the drawn core's
extraction and the other blocks as schematics, run through ``signoff sim`` on the crossings
configuration by ``python3 scripts/operating_point.py`` on commit 816aca2.

The least margin is 112 mV (M8c, fast, 3.6 V, 125 C).

tt, 3.3 V, 27 C
---------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.790    0.108      682          5.33     5945
M2a     0.792    0.108      683          5.33     5955
M7      0.376    0.205      172          6.35     1221
M8      0.376    0.205      171          6.35     1219
M7c     1.858    0.141      1718         11.36    2824
M8c     0.531    0.141      390          11.33    1131
M5      0.521    0.124      397          16.28    351
M6      1.324    0.124      1200         16.41    587
M6b     0.524    0.125      398          16.86    316
M3      0.544    0.382      161          12.46    506
M4      0.545    0.382      163          12.46    514
Mout    2.040    0.206      1833         55.83    2257
Mt      0.380    0.206      174          29.13    525
Mtc     1.584    0.144      1440         50.69    880
======  =======  =========  ===========  =======  ======

slow, 2.7 V, -40 C
------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.099    0.084      1016         4.83     10412
M2a     1.100    0.084      1016         4.83     10417
M7      0.279    0.155      124          5.81     1202
M8      0.279    0.155      124          5.81     1201
M7c     1.364    0.107      1256         10.23    2864
M8c     0.684    0.107      577          10.22    1801
M5      0.617    0.098      520          13.96    388
M6      0.942    0.098      845          14.02    494
M6b     0.354    0.098      256          14.32    253
M3      0.440    0.308      132          10.98    713
M4      0.440    0.308      132          10.98    717
Mout    1.487    0.158      1329         51.93    2188
Mt      0.282    0.156      126          26.85    510
Mtc     0.877    0.111      767          45.59    822
======  =======  =========  ===========  =======  ======

fast, 3.6 V, 125 C
------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.294    0.145      149          5.79     1503
M2a     0.295    0.145      151          5.79     1513
M7      0.540    0.284      255          6.77     1220
M8      0.539    0.284      254          6.77     1216
M7c     1.935    0.193      1742         12.42    2266
M8c     0.305    0.193      112          12.35    244
M5      0.382    0.166      216          18.54    263
M6      1.327    0.165      1162         18.69    567
M6b     0.684    0.167      517          19.20    355
M3      0.743    0.517      226          13.20    365
M4      0.745    0.517      227          13.20    371
Mout    2.270    0.282      1988         58.33    1862
Mt      0.542    0.284      258          30.87    536
Mtc     2.020    0.196      1823         55.48    795
======  =======  =========  ===========  =======  ======

slow at 3.6 V
-------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.098    0.084      1014         4.83     10399
M2a     1.100    0.084      1016         4.83     10413
M7      0.281    0.155      126          5.82     1215
M8      0.280    0.155      125          5.82     1212
M7c     2.262    0.107      2155         10.24    3681
M8c     0.682    0.107      574          10.22    1796
M5      0.617    0.098      519          13.96    387
M6      1.690    0.098      1592         14.10    649
M6b     0.506    0.098      408          14.58    301
M3      0.440    0.308      132          10.98    716
M4      0.442    0.308      134          10.98    727
Mout    2.387    0.158      2229         51.98    3050
Mt      0.285    0.156      128          26.86    519
Mtc     1.775    0.111      1664         45.68    1023
======  =======  =========  ===========  =======  ======

fast at 2.7 V
-------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.296    0.145      151          5.79     1516
M2a     0.296    0.145      152          5.79     1519
M7      0.537    0.284      253          6.77     1210
M8      0.536    0.284      252          6.77     1208
M7c     1.038    0.193      845          12.40    1469
M8c     0.308    0.193      115          12.34    254
M5      0.383    0.166      217          18.53    263
M6      0.583    0.166      417          18.58    362
M6b     0.530    0.166      364          18.91    323
M3      0.742    0.517      225          13.20    362
M4      0.742    0.517      225          13.20    364
Mout    1.370    0.282      1088         58.26    1174
Mt      0.539    0.284      255          30.86    529
Mtc     1.123    0.196      927          55.37    636
======  =======  =========  ===========  =======  ======

ss with bcs passives, 2.7 V, -40 C
----------------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.073    0.085      988          5.79     9825
M2a     1.073    0.085      988          5.79     9829
M7      0.307    0.167      140          6.60     1191
M8      0.307    0.167      140          6.60     1190
M7c     1.292    0.113      1180         11.80    2621
M8c     0.678    0.113      565          11.79    1667
M5      0.621    0.102      519          16.32    366
M6      0.872    0.101      770          16.37    449
M6b     0.364    0.102      262          16.68    241
M3      0.479    0.335      144          12.53    868
M4      0.480    0.335      144          12.53    871
Mout    1.483    0.169      1314         58.06    2034
Mt      0.311    0.168      142          30.40    510
Mtc     0.837    0.117      720          52.39    768
======  =======  =========  ===========  =======  ======

ss with bcs passives at 3.6 V
-----------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     1.071    0.085      986          5.79     9811
M2a     1.073    0.085      988          5.79     9825
M7      0.309    0.167      142          6.60     1204
M8      0.309    0.167      142          6.60     1201
M7c     2.190    0.113      2078         11.81    3465
M8c     0.675    0.113      563          11.79    1662
M5      0.621    0.102      519          16.32    366
M6      1.618    0.101      1517         16.47    612
M6b     0.516    0.102      414          16.97    289
M3      0.479    0.335      144          12.53    871
M4      0.481    0.335      146          12.53    881
Mout    2.383    0.169      2214         58.12    2877
Mt      0.313    0.168      145          30.40    518
Mtc     1.734    0.116      1618         52.50    982
======  =======  =========  ===========  =======  ======

ff with wcs passives, 3.6 V, 125 C
----------------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.338    0.143      195          4.86     1807
M2a     0.340    0.143      197          4.86     1817
M7      0.490    0.264      225          6.01     1222
M8      0.489    0.264      224          6.01     1219
M7c     2.054    0.184      1870         10.84    2486
M8c     0.317    0.184      133          10.79    351
M5      0.379    0.161      219          15.88    285
M6      1.447    0.160      1287         16.02    618
M6b     0.668    0.162      506          16.55    368
M3      0.677    0.475      202          11.76    348
M4      0.679    0.475      204          11.76    356
Mout    2.277    0.264      2013         52.16    2007
Mt      0.492    0.264      228          27.41    533
Mtc     2.090    0.187      1904         48.48    840
======  =======  =========  ===========  =======  ======

ff with wcs passives at 2.7 V
-----------------------------

======  =======  =========  ===========  =======  ======
Device  Vds (V)  Vdsat (V)  Margin (mV)  gm (uS)  gm/gds
======  =======  =========  ===========  =======  ======
M1a     0.340    0.143      197          4.86     1818
M2a     0.341    0.143      198          4.86     1822
M7      0.487    0.264      223          6.01     1213
M8      0.486    0.264      222          6.01     1211
M7c     1.156    0.184      972          10.82    1710
M8c     0.320    0.184      135          10.78    361
M5      0.380    0.161      219          15.87    285
M6      0.701    0.161      540          15.94    433
M6b     0.516    0.161      354          16.28    337
M3      0.676    0.475      201          11.75    346
M4      0.677    0.475      202          11.75    349
Mout    1.377    0.264      1113         52.10    1287
Mt      0.489    0.264      225          27.39    526
Mtc     1.193    0.187      1007         48.38    691
======  =======  =========  ===========  =======  ======
