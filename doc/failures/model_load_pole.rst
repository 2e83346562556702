Model supply response with the load counted twice
=================================================

With its typical parameters and 10 pF on VREF, the model gave -30.7 dB of supply transfer at
1 MHz, where the bench's AC run of the transistors at tt gave -20.4 dB. Below 100 kHz the two
agreed within 0.3 dB.

Cause
-----

The zero and poles were fitted to the transistors' response into the 10 pF load, so the pole of
the source resistance and the load (about 290 kHz at code 32) was already in them. The model puts
its own ROUT in front of the same load and added that pole a second time.

Fix
---

The model got a zero at FL, the pole frequency of the code-32 source resistance and 10 pF, in its
supply path. The bench sets FL from the measured source resistance. With it, the model gave
-19.6 dB at 1 MHz. Dividing the load pole out of the data before the fit was tried first, and left
the three-corner shape up to 3.4 dB off below 1 MHz, so it was dropped.
