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

The supply reaches VREF through Mout's gate, and the loop's peaking near 1.2 MHz lifts it. We held
single nodes to a rail with 1 uF in scratch copies of the psrr run folders at fast (the circuit of
commit e3b89d6) and read the least PSRR and where it sits.

=============================  =================  =================
Node held                      Code 0             Code 63
=============================  =================  =================
none                           27.6 dB, 1.2 MHz   27.7 dB, 1.0 MHz
vpb to VDDA                    35.6 dB, 501 kHz   31.4 dB, 302 kHz
VG to VDDA (loop open)         40.3 dB            40.9 dB
vpc to VDDA                    27.5 dB            27.7 dB
vnc to VSSA                    28.5 dB            28.2 dB
=============================  =================  =================

- With VG held, Mout's source-gate voltage cannot move and the loop is open. What is left (Mout's
  output conductance, the core, the switches) stays 40 dB down, so every figure above that is set
  by the supply reaching Mout's gate.
- Without a probe, VDDA minus VG is -22.7 dB of the supply at 1.32 MHz at code 0, and VTOP peaks at
  -12.6 dB there. The gate follows the supply through Cs only as well as the closed loop lets it.
  The loop bench gives a crossover of 700 kHz and a gain margin of 10.1 dB at fast and code 0, so
  the closed loop peaks between the crossover and the -180 deg point at 1.62 MHz.
- The replica bias puts about 60 % of the loop's gain at the crossover through vpb. The copy of Q1
  it replaced carried less of it at code 0, so the landed crossover at fast rose and the peaking
  with it. With vpb held, the crossover falls to 292 kHz and the peak goes away at code 0.
- At code 63 with vpb held, the least PSRR sits at 302 kHz, next to the crossover (230 kHz), where
  the loop runs out of gain before the 10 pF behind the tap filters VREF. Held or filtered vpb alone
  therefore leaves code 63 near 30 dB.

Fix
---

The peaking is gone. The bias copy's bases now sit on VA behind a filter, and the gain margin is
20 dB or more at every corner and code (note "Loop"). The least PSRR is still under 30 dB, now set
by Rs against Mout's gate, and the rows stand in the pending list (note "Mid-band supply rejection
traded for phase margin").
