Start-up slowed by the bias copy's base filter
==============================================

The first filter on the bias copy's bases was 1.3 Mohm of rhigh (0.5u by 480u) with 4.5 pF of
cap_cmim, a pole near 27 kHz. It met every loop row, but ``signoff sim signoff/anira.toml startup
--corner tt,slow,fast --at code=0,63`` on commit 7f42c27 gave 98.9 us at slow and code 63 and
93.6 us at slow and code 0, against the specification's 100 us and 41.8 us before.

Cause
-----

The copy's bases follow VA through the filter's time constant, about 6 us at tt and longer at
slow, where rhigh is higher. In a scratch copy of the slow, code 63 run folder the core reached
0.75 V on VA by 15 us, but the bases lagged VA by up to 490 mV, so the bias, and with it the
amplifier, stayed off until about 40 us. The loop closed near 65 us, VA moved by another 50 mV, and
the bases followed with the same time constant. VREF was still 2 mV low at 90 us and stayed within
0.1 % from 96.7 us. The same probe with 0.65 Mohm showed why a few percent of copy current matter:
while the copy was low, the cascode bias vnc sat low, the folding nodes lost headroom at slow, and
VA - VB was still 0.43 mV off 15 us after the loop closed.

Fix
---

Rb is 0.65 Mohm (0.5u by 240u), a pole near 54 kHz. The same command on commit fc876fe gave 68.6 us
at slow and code 63, and the bias shift stayed within its row (4.2 deg at fast, code 63). The
recovery after the 10 pF dip and the wake after PD are slower for the same reason (note "Loop").
A bypass of Rb while the start-up's kick runs would shorten the first part only.
