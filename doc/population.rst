Model population
================

The model was fitted at each corner as the model bench fits it, on the extracted core beside the
other blocks' schematics. Then 1,000 model parts per corner were trimmed by the production trim at
27 C and 3.3 V, and swept from -40 to 125 C at the corner's supply. Every figure below comes from
the model. The trim reads the model's VREF without meter error. The record was written by ``make
population`` (``scripts/population.py``) on commit ea5da2c.

Spread
------

Each part draws Q1's relative area and an amplifier offset. The offset sigma is the 0.365 mV that
the offset row measured over 30 samples on the extracted core. The area sigma is set so that the
model's V0 spread at code 32 equals that of 10 fixed-seed mismatch readings of the transistors
(seeds 1 to 10, the kit's mismatch sections) at the same corner's process, 27 C and 3.3 V.

======  =============  =================  =================
Corner  V0 sigma (mV)  offset share (mV)  Q1 area sigma (%)
======  =============  =================  =================
tt      17.02          2.78               8.22
slow    17.03          2.78               8.22
fast    17.00          2.78               8.23
======  =============  =================  =================

Results
-------

The trimmed error is the last reading less the magic voltage. The drift is the box drift of the
part's own sweep.

======  ==================  ======  =====  ======  ======  ======  ======  ======
Corner  Figure              mean    sigma  min     1 %     median  99 %    max
======  ==================  ======  =====  ======  ======  ======  ======  ======
tt      trimmed error (mV)  0.000   1.023  -1.841  -1.740  0.024   1.743   1.794
tt      drift (ppm/C)       13.575  3.907  8.867   8.992   12.514  25.626  33.095
slow    trimmed error (mV)  0.001   1.013  -1.882  -1.715  -0.006  1.718   1.883
slow    drift (ppm/C)       14.353  4.257  9.205   9.384   13.332  28.009  41.470
fast    trimmed error (mV)  -0.008  1.013  -1.898  -1.751  -0.010  1.733   1.863
fast    drift (ppm/C)       13.452  4.002  8.588   8.724   12.391  26.341  32.772
======  ==================  ======  =====  ======  ======  ======  ======  ======

======  ========  ===============  ==============  ========  ===================
Corner  VDDA (V)  temperature (C)  trimmed         codes     drift over 40 ppm/C
======  ========  ===============  ==============  ========  ===================
tt      3.3       27               1,000 of 1,000  17 to 48  0
slow    2.7       -40              1,000 of 1,000  17 to 47  1
fast    3.6       125              1,000 of 1,000  20 to 50  0
======  ========  ===============  ==============  ========  ===================

Failures
--------

- slow, part 335: drift 41.47 ppm/C, over the specification's 40 ppm/C, at code 31 with Q1's area 1.060 and an offset of -1.422 mV
