Operating point lost behind the vpb filter
==========================================

We moved the diode Mr of ``bg_bias`` onto a node of its own (vpr) and fed vpb, which carries the
amplifier's top sources, the tail, Mn and Mkf, through a resistor from it, with a second PD pull-up
on vpr. Three trials were run with ``signoff sim signoff/anira.toml loop --corner fast,tt,slow
--at code=0,63 --samples 0`` (extracted core, the other blocks as schematics), each on a working
copy over commit d8958b0 that was not committed.

- Trial 1: a PMOS of 0.45u/200u with its gate on VSSA as the resistor, the vpb gates as the only
  capacitor, Cs and Rs as landed.
- Trial 2: rhigh of 0.5u by 340u (about 1 Mohm) as the resistor, a 20u/20u PMOS capacitor from
  vpb to VDDA, Cs of 61u by 61u (5.6 pF) and Rs of rppd 1u by 220u (about 57 kohm).
- Trial 3: as trial 2 with a PMOS of 2u/20u as the resistor.

=====  =====  ===========  ============  ===========  =================
Trial  Case   Crossover    Phase margin  Gain margin  Shift, vpb held
                 (kHz)        (deg)         (dB)         (deg)
=====  =====  ===========  ============  ===========  =================
1      tt 0   267.1        68.7          32.3         2.25
1      tt 63  211.1        51.7          39.5         2.16
1      ff 0   292.6        65.8          32.8         2.37
1      ff 63  232.1        49.2          40.0         2.30
2      ff 0   507.9        76.0          20.1         5.86
2      ff 63  349.8        57.6          27.1         4.57
3      tt 0   590.4        73.4          19.8         12.9
3      tt 63  386.2        59.8          26.7         6.33
3      ff 0   604.3        68.6          20.4         13.2
3      ff 63  411.6        54.4          27.3         7.76
=====  =====  ===========  ============  ===========  =================

The missing cases had no operating point. In trial 1 both slow runs fell back to ngspice's transient
operating point, which stopped after its default 10 us with vpb 0.56 V below vpr, and printed a DC
loop gain of 68.6 dB and a crossover of 1,390 kHz. In trial 2 every bench at tt failed (loop, psrr,
ripple, idd, recovery and brownout, "Transient op failed, timestep too small"), and the slow runs
again came from the transient fallback, as did both slow runs of trial 3. Trial 2 gave a least mid-band PSRR of 31.0 and 27.8 dB at
fast, codes 0 and 63, and 30.8 dB at fast, 2.7 V and code 0 (``signoff sim signoff/anira.toml psrr
--corner fast --at code=0,63 --samples 0``, the same working copy). The start-up bench at tt and code 0
settled in 57.5 us.

A fourth trial ran the circuit of trial 2 with ngspice's transient operating point given a supply
ramp (``optran 1 1 1 100n 300u 100u`` in the configuration's init lines, a scratch copy over commit
f2af44b, ``signoff sim signoff/anira.toml loop --corner slow,tt --at code=0,63 --samples 0``).
gmin and source stepping failed as before, and the ramped transient then finished in all four
runs, with crossovers of 271 to 463 kHz, 64.8 to 91.8 deg of margin and 19.5 to 26.7 dB of gain
margin. The phase at 10 mHz was 132 to 180 deg, against 0.6 to 4.1 deg on the landed circuit, and
the run with vpb held found no crossover, so those AC runs could not be used. The same ramp with
the 0.45u/200u PMOS of trial 1 (about 16 Mohm by hand, and about 70 us with the gates on vpb) gave
49.8 deg at 10 mHz at slow, code 0.

Cause
-----

In the first scratch copies of the slow, code 0 run folder (op only), dynamic and true gmin
stepping and source stepping all failed once vpb hung on 300 kohm or more, and succeeded with an
ideal 10 kohm. These also failed at slow: an ideal 1 Mohm, PMOS resistors of 0.45u/50u, 1u/40u and
2u/20u, an NMOS resistor with its gate on VDDA, nodesets on every amplifier and bias node taken from
the landed solution, itl1 of 1000, gminfactor of 2 and 3, gmin of 1e-10 and 1e-11, gminsteps=0,
two back-to-back PMOS diodes across the resistor, and Mn and Mkf moved onto vpr. Only rshunt=1e10
converged, which by hand draws 0.36 nA from every node held at VDDA in power-down.

The filter itself was sound. The fault lay in how ngspice reached the operating point and what it
did when it failed. In scratch copies of the slow, code 0 loop run folder (op only, commit de1ea21
with the trial's vpb filter, an ideal resistor in place of the rhigh), these held:

- The DC methods failed at random with the filter's size. With 10 and 100 kohm dynamic gmin
  stepping converged, with 300 kohm every DC method failed, and with 1 Mohm source stepping
  converged. A 10 Gohm shunt on the detector's sensed node or on absent, or a nodeset on the
  detector's two nodes, let the 300 kohm case converge, and adding a nodeset on vpr broke it again.
  The continuation is fragile, and small changes anywhere in the matrix flip it.
- A nodeset on every node, taken from a converged solution, let Newton converge at its first
  attempt in every variant, so the solution exists and sits where the landed circuit's does.
- The transient operating point that ngspice falls back on gives a wrong AC response at low
  frequency even where its node voltages match the DC solution to microvolts. With 100 kohm the
  loop bench gave a phase of 4.1 deg at 10 mHz and 125.0 dB after a DC operating point, and
  174.9 deg and 126.8 dB after a 300 us transient operating point (``optran 0 0 0 100n 300u 0``).
  The 130 to 180 deg of the fourth trial came from this, not from an unsettled filter.
- ``gminsteps=100``, ``srcsteps=100`` and KLU did not help, and neither did ``selft=0`` on the
  extracted core's npn13G2 lines, although the log's "temperature limiting function received NaN"
  points at their self-heating (note "Operating point lost on the extracted core's self-heating").

Fix
---

The filter moved to the bias copy's bases, which now sit on VA through 0.65 Mohm of rhigh with
4.5 pF of cap_cmim to VSSA (note "Loop"). That node carries the bases' current and stays within
about 4 mV of VA. No run of the sign-off on commit 6f5b551 logged a failed gmin stepping or fell
back on the transient operating point, at any corner, code or mismatch sample. The phase at 10 mHz, which the loop bench already prints,
flags a run whose operating point came from the transient fallback.
