Miller current into the folding node
====================================

The first cut of the second amplifier returned the Miller capacitor (0.9 pF) from VTOP into the
folding node f2, the source of M6, with Cs (4.4 pF) still on VG. With the 2,400 um2 input pair,
``signoff sim signoff/anira.toml loop psrr --corner tt,slow,fast --at code=0,63 --samples 0`` on
the extracted core and the other blocks' schematics gave these figures.

========  ======  ================  ===============  ==================
Corner    Code    Phase margin      Crossover        Least PSRR, 10 kHz
                  (deg)             (kHz)            to 5 MHz (dB)
========  ======  ================  ===============  ==================
tt        0       44.2              440              33.6
tt        63      46.1              372              31.8
slow      0       47.6              378              34.0
slow      63      49.7              317              32.1
fast      0       39.7              502              32.4
fast      63      41.2              429              30.3
========  ======  ================  ===============  ==================

The supply rejection had come up as planned, but the margin missed the specification's 50 deg at
every corner.

Cause
-----

- The second stage drives the core's resistors, about 50 kohm, so its gain is only about three.
  The Miller capacitor splits the poles hardly at all, and the dominant pole is Cs on VG.
- The capacitor's current reaches VG through M6, which carries 1 uA. That path has a pole near
  gm6 / Cc, so a larger capacitor made the phase worse. In the loop deck at tt and code 63 the
  return ratio read -156 deg at 500 kHz with 0.9 pF (and 7.4 pF of Cs), and -179 deg with about
  7 pF (and 0.6 pF of Cs).
- The 10 pF load behind the tap sets a pole and a zero between about 200 and 600 kHz. In the same
  deck, with Cs alone on VG, taking the load off raised the margin from 61 to 83 deg.

Fix
---

The Miller capacitor and Rz are gone. Cs (8.2 pF) holds VG to VDDA through Rs (13 kohm), whose
left-half-plane zero near 1.5 MHz offsets the load's pole. The same command on commit b4bd0f4
then gave 61.1 to 72.2 deg of margin, 271 to 476 kHz of crossover and 33.4 dB or more of mid-band
PSRR.
