Supply rejection at the fast crossing
=====================================

``signoff sim signoff/anira.toml psrr --corner fast --at code=0,63 --at vdd=2.7`` on the first
amplifier gave 54.97 dB at code 63 and 58.95 dB at code 0, at ff with bcs passives, 125 C and
VDDA 2.7 V. Over 20 mismatch samples at that point the code 63 figure spread from 53.7 to
55.8 dB. The input-referred offset moved by about -0.19 mV/V with VDDA, and the tap multiplied it
by about 9.4 at code 63.

Cause
-----

The top sources M7 and M8 were plain 4u/24u devices. M7's source-drain voltage followed VDDA while
M8's was pinned to Mout's source-gate voltage, so every volt on the supply moved their currents
apart by gds. M8 sat only 0.22 V above saturation, with gm/gds near 300, and the 1 um NMOS
cascodes M5 and M6 had gm/gds of 100 to 130. The stage's gain was too low to hide the imbalance.

Fix
---

- M7 and M8 became 20u/20u sources under PMOS cascodes M7c and M8c (8u/2u, gate ``vpc``), so both
  keep about 0.4 V whatever VDDA does.
- M5 and M6 became 4 um long.
- The NMOS mirror became 20u/50u, whose 0.4 V overdrive keeps it saturated with the folding nodes
  near 0.55 V.

The same command on the schematic then gave 89.3 dB at code 0 and 86.0 dB at code 63, and the 20 samples at code
63 spread from 84.3 to 86.4 dB. At the three corners the least was 71.6 dB (fast, 3.6 V, code 63).
