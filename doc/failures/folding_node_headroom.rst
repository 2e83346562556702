Folding node at the fast corner
===============================

With the input pair at 2,400 um2 a side (W/L 67), the mirror at 16u/60u and M5 and M6 at 16u/4u,
the operating point of the whole reference at ff, 125 C and 3.6 V (the deck of the note "Amplifier
operating point", on the extracted core and the other blocks' schematics) left the input pair only
100 mV above saturation. The folding node f1 sat at 0.79 V, while the tail had come down to 1.03 V.

Cause
-----

The wider pair needs about 0.16 V less source-gate voltage at fast, so the tail sits lower. The
cascode bias ``vnc`` comes from a long NMOS diode at 0.5 uA, whose overdrive grows with
temperature, and it put the folding nodes about 0.3 V higher at fast than at slow. The longer mirror, which lowers its gm for
the offset, also needs more drain voltage, so the window between the mirror's saturation and the
pair's is only about 180 mV wide at fast.

Fix
---

The diode Mk became 44 um long instead of 48 um, which moves the folding nodes down by about
35 mV. The pair then keeps 137 mV at fast and the mirror 143 mV at slow, and M5 keeps 194 mV at
fast.
