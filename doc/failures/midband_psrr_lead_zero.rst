Mid-band supply rejection traded for phase margin
=================================================

Once the bias copy's bases were filtered on VA, the amplifier alone had to cross above 200 kHz at
slow, so Cs fell from 8.2 to 5.6 pF, and Rs rose from 13 to 52 kohm to hold the phase margin at
code 63. The loop rows were then met with margin (note "Loop"), but the least PSRR from 10 kHz to
5 MHz fell. ``signoff sim signoff/anira.toml psrr --corner fast --at code=0,63`` on commit 7e9d283
gave 26.2 and 24.2 dB at codes 0 and 63, and 25.0 and 22.9 dB with VDDA at 2.7 V, against 27.6 and
27.7 dB (26.1 and 26.0 dB) on commit 7bcabf7.

We tried five other values, each in a working copy over commit de1ea21 with the base filter at
1.3 Mohm and 4.5 pF, with ``signoff sim signoff/anira.toml psrr --corner fast --at code=63`` and
``loop --corner fast,slow --at code=63``.

=====  ===========================  ==========  ==========  =========  ==========  ===========
Trial  Cs and Rs                    PSRR at     PSRR at     Phase      Crossover   Crossover
                                    fast, 63    fast, 63,   margin at  at fast,    at slow,
                                    (dB)        2.7 V (dB)  fast, 63   63 (kHz)    63 (kHz)
                                                            (deg)
=====  ===========================  ==========  ==========  =========  ==========  ===========
1      5.6 pF, 13 kohm              27.4        25.7        41.6       288         216
2      5.6 pF, 52 kohm, and 0.94    25.7        24.3        55.4       273         206
       pF from VG to VDDA
3      5.6 pF, 26 kohm              27.3        25.6        47.2       291         218
4      5.6 pF, 34 kohm              26.7        25.1        50.5       293         220
5      4.7 pF, 26 kohm              25.7        24.0        43.8       319         241
=====  ===========================  ==========  ==========  =========  ==========  ===========

The same copy with 5.6 pF and 52 kohm gave 24.3 dB (23.0 dB at 2.7 V) and 57.7 deg.

Cause
-----

The least PSRR sits near 1.3 MHz, above the crossover and well below the -180 deg point, so it is
not the closed loop's peaking (the gain margin is now 20 dB or more). There the supply reaches
VTOP through Mout's gate. A current into VG that follows the supply moves the gate by the impedance
of Rs and Cs to VDDA, which is 56 kohm at 1.3 MHz with 52 kohm and 5.6 pF against 20 kohm with the
landed 13 kohm and 8.2 pF. Holding single nodes with 1 uF in scratch copies of the psrr run folders
on commit 7e9d283 at fast gave these least PSRRs:

============================  ==================  ==================
Node held                     Code 0              Code 63
============================  ==================  ==================
none                          26.2 dB, 1.45 MHz   24.2 dB, 1.32 MHz
VG to VDDA (loop open)        40.7 dB, 1.15 MHz   41.2 dB, 1.0 MHz
vpb to VDDA                   31.1 dB, 724 kHz    25.7 dB, 363 kHz
copy's bases to VSSA          26.2 dB             24.2 dB
============================  ==================  ==================

The copy's bases carry no part of it, so the filter is not the cause. Part of the current comes
through vpb, and at code 63 the loop's lack of gain next to its crossover sets the figure once vpb
is held, as it did before.

Fix
---

Open. Every Rs that gives the supply back to VG costs phase margin at code 63, and 50 deg there is
a locked row over 20 mismatch samples, so the product keeps 52 kohm. The rows psrr_midband and
psrr_midband_crossing stand in the pending list with these figures. The next step is the current
that reaches VG from vpb and the cascode nodes above the mirror's pole.
