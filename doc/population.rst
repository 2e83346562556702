Model population
================

The model was fitted at each corner as the model bench fits it, on the extracted core beside the
other blocks' schematics. Then 1,000 model parts per corner were trimmed by the production trim at
27 C and 3.3 V, and swept from -40 to 125 C at the corner's supply. Every figure below comes from
the model. The trim reads the model's VREF without meter error. The record was written by ``make
population`` (``scripts/population.py``) on commit b8a5674, with the calibration of ``make magic`` on
commit 62c5ef8 (Vmagic 1.04148 V), and has not been run with the present calibration.

Spread
------

Each part draws Q1's relative area and an amplifier offset. The offset sigma is the 0.161 mV that
``signoff sim signoff/anira.toml offset --corner tt --samples 100`` measured on the extracted core
on commit b4bd0f4, the second amplifier beside the first bias copy. The area sigma is set so that
the model's V0 spread at code 32 equals that of 30 fixed-seed mismatch readings of the transistors
(seeds 1 to 30, the kit's mismatch sections) at the same corner's process, 27 C and 3.3 V.

======  =============  =================  =================
Corner  V0 sigma (mV)  offset share (mV)  Q1 area sigma (%)
======  =============  =================  =================
tt      19.76          1.23               9.65
slow    19.79          1.23               9.65
fast    19.73          1.23               9.65
======  =============  =================  =================

Results
-------

The trimmed error is the last reading less the magic voltage. The drift is the box drift of the
part's own sweep.

======  ==================  ======  =====  ======  ======  ======  ======  ======
Corner  Figure              mean    sigma  min     1 %     median  99 %    max
======  ==================  ======  =====  ======  ======  ======  ======  ======
tt      trimmed error (mV)  -0.055  0.999  -1.845  -1.728  -0.094  1.730   1.856
tt      drift (ppm/C)       10.177  1.896  7.746   7.802   9.835   16.342  17.326
slow    trimmed error (mV)  0.034   1.025  -1.863  -1.734  0.064   1.784   1.834
slow    drift (ppm/C)       10.051  2.243  7.202   7.249   9.546   16.690  20.162
fast    trimmed error (mV)  -0.001  1.010  -1.954  -1.758  0.011   1.790   1.956
fast    drift (ppm/C)       10.414  1.873  8.013   8.081   9.981   16.475  19.398
======  ==================  ======  =====  ======  ======  ======  ======  ======

======  ========  ===============  ==============  ========  ===================
Corner  VDDA (V)  temperature (C)  trimmed         codes     drift over 40 ppm/C
======  ========  ===============  ==============  ========  ===================
tt      3.3       27               1,000 of 1,000  13 to 50  0
slow    2.7       -40              1,000 of 1,000  14 to 48  0
fast    3.6       125              1,000 of 1,000  17 to 51  0
======  ========  ===============  ==============  ========  ===================

Failures
--------

No part failed its trim, and no part drifted more than the specification's 40 ppm/C.
