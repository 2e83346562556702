Output cascode out of saturation under mismatch
===============================================

With the gate of M6b on vpb (commit df0308f),
``signoff sim signoff/anira.toml psrr --corner fast --at vdd=2.7 --at code=0,63 --samples 20`` on
the extracted core and the other blocks' schematics gave 57.8 dB of PSRR at DC at code 63 in
sample 10, against 83.6 dB without mismatch, and a sigma of 6.6 dB over the 20 samples. The
specification's 55 dB still held, but barely.

Cause
-----

Sample 10 drew 34 % more bias current than the typical part (the tail carried 7.8 uA instead of
5.8 uA), because the bias copies Q1's VBE through a single npn13G2. The higher current lifted
``vnc`` and with it the folding node f2 to 0.85 V, while vpb, and M6b's source below it, stayed
tied to VDDA at 2.7 V. M6 was left with 0.14 V across it against 0.18 V of saturation voltage, so
the folding node followed VDDA by 41 mV/V instead of about 2 mV/V.

Fix
---

M6b's gate moved to s7, the source of M7c, which sits 0.3 to 0.55 V below VDDA, so M6 keeps 400 mV
or more above saturation at fast and 2.7 V. The same command then gave 81.6 dB or more in every
sample. The same sample still leaves M8c only 28 mV and the input pair 61 mV above saturation,
which only a tighter bias current cures.
