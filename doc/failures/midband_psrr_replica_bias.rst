Mid-band supply rejection lost with the replica bias
====================================================

The second amplifier (Cs 8.2 pF through Rs 13 kohm from VG to VDDA, no Miller capacitor) gave a
least PSRR from 10 kHz to 5 MHz of 33.4 dB or more at tt, slow and fast, codes 0 and 63, in
``signoff sim signoff/anira.toml psrr --corner tt,slow,fast --at code=0,63`` on commit b4bd0f4.
That run still had the first bias copy, one npn13G2 on VA. Beside the replica of the Q2 branch on
VB, the sign-off run on commit 99185fe gave these figures for ``psrr.psrr_min_db``.

======  ==========  ===========
Corner  Code 0      Code 63
======  ==========  ===========
tt      29.5 dB     29.6 dB
slow    32.1 dB     31.9 dB
fast    27.6 dB     27.7 dB
======  ==========  ===========

At fast with VDDA 2.7 V the least was 26.1 dB, and 25.6 dB over 20 samples. The project's row
holds 30 dB, so it is open.

Cause
-----

Not analysed yet. The only change between the two runs is the bias copy. The amplifier's own
runs showed that about half of the loop's gain near the crossover runs through the bias block
(vpb frozen by 1 uF in a scratch loop deck halved the crossover), so the supply's path through
the bias block into the tail and the top sources is the first suspect. The degenerated replica has
about a third of the old copy's transconductance.

Fix
---

Open. The row stands in the pending list with its figure and the three attempts: the Miller
current into the folding node (note "Miller current into the folding node"), Cs through Rs beside
the first bias copy, and the same amplifier beside the replica copy.
