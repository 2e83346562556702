Bias loop through VG
====================

``signoff sim signoff/anira.toml loop --corner fast --at code=0,63`` on the first circuit's
schematic crossed
over at 37 kHz with 87 to 92 deg of margin. Its return ratio, broken at VTOP, had a right-half-plane
pole near 26 Hz at fast and code 0 (phase -159 deg at 10 Hz, -105 deg at 100 Hz), and a
left-half-plane pole near 6 Hz at tt and 13 Hz at slow. Start-up settled in 50 to 57 us.
The loop deck's phase of the return ratio at 10 mHz, run on that circuit, reads 180.0 deg at fast
and code 0 and 0.09 deg at tt.

Cause
-----

The bias block mirrored Mout's gate into the tail, the top sources and the cascode bias. Any
imbalance between two currents taken from VG reaches the amplifier's high-impedance output, so that
inner loop's gain is the imbalance times the first stage's gain. At 125 C it exceeded one, and the
reference held only while the main loop had gain. A low-pass on the bias input would not have
changed the loop's DC gain, and balancing the currents alone cannot bring it below one.

Fix
---

The bias now comes from the core. An npn13G2 (``XQb``) with its base on VA copies Q1's PTAT current
into a PMOS diode (``vpb``), and the tail, the top sources and both cascode biases are copies of
it. No path runs from VG into the bias. The collector is held near VA by an NMOS cascode whose gate
sits on two diodes, so it never sees more than about 1 V. Cc became 0.9 pF and Cs 4.4 pF, and the
tail carries 4 uA.

``signoff sim signoff/anira.toml loop`` on the schematic then gave a crossover of 222 to 384 kHz with 66 to 79 deg of
margin at tt, slow and fast, codes 0 and 63. The return ratio's phase at 10 mHz stayed under
1 deg, and start-up settled in 25 to 35 us. The supply current at tt rose from about 16 uA to 22 uA.
