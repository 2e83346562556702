Magic voltage moved by the bias copy's base current
===================================================

With the replica of the Q2 branch, ``signoff sim signoff/anira.toml drift --corner tt --samples 20``
(extracted core, the other blocks as schematics) gave a drift sigma of 4.73 ppm/C and at most
23.6 ppm/C (sample 18), against 2.97 and 19.5 ppm/C (sample 3) with the copy of Q1 on the same
seeds. The amplifier's offset at 27 C was the same in every sample within 0.02 mV. At code 32 and
27 C, VREF read 1.06 mV higher in every sample (sigma 0.08 mV), and where a sample kept its trim
code, its slope over temperature rose by 9.5 to 11 uV/K.

Cause
-----

The six units draw 2.4, 5.5 and 11.2 nA of base current at -40, 27 and 125 C (tt), and that current
now leaves the Q2 branch instead of the Q1 branch. Operating points at code 32 and tt on the
extracted core, with each copy's base fed from an ideal buffer in a scratch copy of the block, gave
the same VREF for both (1.0417 V at 27 C, -2.97 uV/K from -40 to 125 C). On VA the old copy's base
current moved VREF by -0.3 mV and the slope by -2.9 uV/K, and on VB the new one moves them by
+0.7 mV and +7.4 uV/K. The trim still aims at the magic voltage of the generated calibration,
which was swept on the copy of Q1, so every part is trimmed to a voltage where it slopes.

Fix
---

The typical sweep was run again on the second circuit (``make magic`` on commit 62c5ef8, schematic
core). It moved the magic voltage from 1.04345 to 1.04148 V and the step from 3.503 to 3.512 mV,
and the flat code from 32.50 to 31.65. The model's block deck now probes the copy's base current
on a forced Q2 branch, and the model adds it to the current in R2B, so the model bench runs again
(``signoff sim signoff/anira.toml model --corner tt`` on the tree of commit 0f34bf0 gave 0.062 mV).
