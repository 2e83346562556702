Trim aimed at a stale magic voltage
===================================

The calibration in ``anira/magic.py`` came from ``make magic`` on commit 62c5ef8 (Vmagic
1.041479 V, flat code 31.65). The same command on commit b0ee43a, whose circuit is that of the
sign-off run on 0b787b9, wrote Vmagic = 1.043349 V at flat code 32.48, 1.87 mV higher. Every part was thus trimmed about half a code below its flat point. Taken against the new
value, the trimmed figures of the sign-off run on 0b787b9 become -3.24 mV at slow (-1.37 mV
before) and -3.69 mV in slow sample 13 (-1.82 mV before), outside the specification's 3 mV.

Cause
-----

Commit 7f42c27 moved the six bases of the bias copy from VB to VA, behind the base filter, after
the calibration had been made. Their base current moves the flat point (note "Magic voltage moved
by the bias copy's base current"), and no typical sweep was run after the move. The trim rows
passed, because ``trim.error_mv`` is taken against the calibration's own Vmagic, and ``make
magic`` runs outside CI.

Fix
---

The magic bench (``benches/magic.py``) sweeps the macro of the sign-off at tt and 3.3 V from -40
to 125 C on two neighbouring codes, moved along the secant of their slopes until the slope changes
sign between them, and finds the magic voltage as ``make magic`` defines it. Its row,
``magic_calibration``, holds the calibration's Vmagic within 0.5 mV of it. The 0.5 mV is what is
left of the specification's 3 mV after half a step (1.75 mV) and the trim's read margin (0.5 mV).
On the old calibration ``signoff sim signoff/anira.toml magic --corner tt`` gave -1.6762 mV (commit
b0ee43a, extracted core, magic voltage 1.0432 V at code 32.501).

``make magic`` was then run on the present circuit (commit b0ee43a, 1 min 52 s on six workers), and
the same bench gave +0.1938 mV. In the clean-clone CI run on commit e3ef537 the trim chose codes 33,
31 and 34 at tt, slow and fast, trimmed VREF lay within -1.75 to +1.91 mV of Vmagic at the corners
and in the 60 mismatch samples, and the drift at slow fell from 15.07 to 8.11 ppm/C. The fault
``stale_calibration`` puts the old calibration back, and that run's fault check caught it at
-1.6762 mV.
