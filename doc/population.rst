Model population
================

The model was fitted at each corner as the model bench fits it, on the extracted core beside the
other blocks' schematics. Then 1,000 model parts per corner were trimmed by the production trim at
27 C and 3.3 V, and swept from -40 to 125 C at the corner's supply. Every figure below comes from
the model. The trim reads the model's VREF without meter error. The record was written by ``make
population`` (``scripts/population.py``) on commit f8368ca.

Spread
------

Each part draws Q1's relative area and an amplifier offset. The offset sigma is the 0.365 mV that
the offset row measured over 30 samples on the extracted core. The area sigma is set so that the
model's V0 spread at code 32 equals that of 30 fixed-seed mismatch readings of the transistors
(seeds 1 to 30, the kit's mismatch sections) at the same corner's process, 27 C and 3.3 V.

======  =============  =================  =================
Corner  V0 sigma (mV)  offset share (mV)  Q1 area sigma (%)
======  =============  =================  =================
tt      21.08          2.78               10.24
slow    21.09          2.78               10.23
fast    21.07          2.78               10.24
======  =============  =================  =================

Results
-------

The trimmed error is the last reading less the magic voltage. The drift is the box drift of the
part's own sweep.

======  ==================  ======  =====  ======  ======  ======  ======  ======
Corner  Figure              mean    sigma  min     1 %     median  99 %    max
======  ==================  ======  =====  ======  ======  ======  ======  ======
tt      trimmed error (mV)  -0.018  1.019  -1.878  -1.741  0.018   1.737   1.926
tt      drift (ppm/C)       13.550  3.953  8.790   8.998   12.546  25.439  37.089
slow    trimmed error (mV)  0.032   0.993  -1.824  -1.711  0.041   1.737   1.830
slow    drift (ppm/C)       14.317  4.218  9.269   9.397   13.261  27.851  39.559
fast    trimmed error (mV)  -0.046  1.009  -1.869  -1.744  -0.032  1.773   1.968
fast    drift (ppm/C)       13.449  4.152  8.581   8.649   12.305  27.218  32.023
======  ==================  ======  =====  ======  ======  ======  ======  ======

======  ========  ===============  ==============  ========  ===================
Corner  VDDA (V)  temperature (C)  trimmed         codes     drift over 40 ppm/C
======  ========  ===============  ==============  ========  ===================
tt      3.3       27               1,000 of 1,000  13 to 52  0
slow    2.7       -40              1,000 of 1,000  14 to 50  0
fast    3.6       125              1,000 of 1,000  17 to 54  0
======  ========  ===============  ==============  ========  ===================

Failures
--------

No part failed its trim, and no part drifted more than the specification's 40 ppm/C.
