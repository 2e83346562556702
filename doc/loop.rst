Loop
====

The loop runs from VTOP through the core's two diode nodes into the input pair (VB to the inverting
side), through the folded cascode onto VG, and back to VTOP through Mout. VB takes 0.127 of a VTOP
change and VA 0.045, so the pair sees 0.082 of it. Mout drives the core's 77 kohm at VTOP, a second
stage gain of about 4.3 at tt, so the compensation sits on VG and not across Mout.

Poles and zeros
---------------

We computed the figures below from the operating point at tt and code 0 (devices' gm and gate
capacitance from ngspice's ``show`` in a copy of the psrr run folder, node resistances from 1 A AC
injections in a copy of the loop run folder with VTOP broken by a 1 MH inductor). All runs were on
the circuit of commit e3b89d6 (extracted core, other blocks as schematics). They are hand estimates,
and the loop bench's figures below are the measured ones.

=========================  ======================================  ==============
Element                    Set by                                  tt, code 0
=========================  ======================================  ==============
dominant pole              Cs (8.2 pF) on VG against VG's own      about 0.2 Hz
                           output resistance (306 kHz over the
                           124 dB of DC gain)
own unity-gain frequency   8 x 5.58 uS x 0.082 x 55.9 uS x         306 kHz
                           77.1 kohm / (2 pi Cs)
lead zero                  Rs (13 kohm) with Cs                    1.49 MHz
mirror pole                gm of M3 (12.9 uS) over the gates of    348 kHz
                           M3 and M4 (5.9 pF), on half the signal
10 pF behind the tap       51.7 kohm at code 0, 74.7 kohm at       308 kHz,
                           code 63, seen from VREF with VTOP open  213 kHz
pair gates on VB           19.3 kohm and 8 x 0.62 pF               1.65 MHz
pair gates on VA           6.47 kohm and 8 x 0.62 pF               4.9 MHz
=========================  ======================================  ==============

The bias block is not in this list, but it is in the loop. VB moves the replica's current, vpb
carries it to M8 and the tail, and above the mirror's pole those currents reach VG without the
mirror's cancellation. That path is why the landed crossover is 1.6 to 2.4 times the amplifier's
own, and why holding vpb changes the margin.

Loop bench
----------

``signoff sim signoff/anira.toml loop --corner tt,slow,fast --at code=0,63 -j 4`` on commit
2295a5c, extracted core and the other blocks as schematics. "Held" is the same run with vpb held to
VDDA by 1 uF.

======  ====  =========  =======  ===========  ========  =========  ========
Corner  Code  Crossover  Margin   Gain margin  Shift     Held       DC gain
              (kHz)      (deg)    (dB)         (deg)     crossover  (dB)
                                                         (kHz)
======  ====  =========  =======  ===========  ========  =========  ========
tt      0     604.0      75.3     11.6         4.3       265.7      124.1
tt      63    343.6      74.4     17.0         20.5      208.9      124.1
slow    0     504.6      82.3     12.4         9.2       229.3      125.0
slow    63    291.3      77.9     18.0         22.1      182.3      125.0
fast    0     699.9      66.0     10.1         2.2       292.2      110.0
fast    63    401.6      69.4     15.2         17.9      230.4      110.0
======  ====  =========  =======  ===========  ========  =========  ========

Over 20 mismatch samples at each corner the lowest crossover was 280.1 kHz (slow, code 63, sample
17) and the lowest phase margin 64.3 deg (fast, code 0, sample 10). The gain margin spread by
0.12 dB or less (sigma) and the shift by 0.26 deg or less. A loop run takes about 17, 20 and 21 s at
tt, slow and fast on one core.

The phase passes -180 deg between 1.53 and 1.70 MHz at every corner, close to the VB pole and the
lead zero. Wherever the bias path lifts the crossover above 500 kHz (code 0), the gain margin falls
under 15 dB. With vpb held, the crossover at slow and code 63 is 182 kHz, under the specification's
200 kHz, so the amplifier's own gm over Cs must rise by 1.4 to 1.8 times once the bias is quiet.

Supply rejection
----------------

``signoff sim signoff/anira.toml psrr --corner tt,slow,fast --at code=0,63`` on commit 7bcabf7
(extracted core, other blocks as schematics) gave these figures, with fast at 2.7 V from the same
command with ``--corner fast --at vdd=2.7``.

===========  ====  ============  ======================
Corner       Code  PSRR at DC    Least, 10 kHz to 5 MHz
                   (dB)          (dB)
===========  ====  ============  ======================
tt           0     105.8         29.5
tt           63    100.4         29.6
slow         0     108.3         32.1
slow         63    102.9         31.9
fast         0     85.2          27.6
fast         63    83.9          27.7
fast, 2.7 V  0     93.4          26.1
fast, 2.7 V  63    91.8          26.0
===========  ====  ============  ======================

The least PSRR is set by the supply reaching Mout's gate at both codes. With
VG held to VDDA (loop open, Mout's source-gate voltage fixed) the least PSRR at fast was 40.3 and
40.9 dB at codes 0 and 63, so Mout's output conductance, the core and the switches are not the
limit.

- Code 0: the closed loop peaks near 1.2 MHz, between the 700 kHz crossover and the -180 deg point,
  and lifts VTOP to -12.6 dB of the supply at 1.32 MHz. Holding vpb removes the peaking and gave
  35.6 dB, with the least now at 501 kHz.
- Code 63: the crossover is lower and the peak smaller (VTOP at -21.3 dB), but the 10 pF pole
  behind the tap is also lower. Holding vpb gave 31.4 dB at 302 kHz, next to the 230 kHz
  crossover, where the loop runs out of gain before the load filters VREF.

Holding vpc or vnc moved neither code by more than 1 dB. The note "Mid-band supply rejection lost
with the replica bias" has the probe table.

Quieting the bias
-----------------

A filtered vpb (the diode Mr on a node of its own, a resistor into vpb, and a capacitor on vpb) did
what was planned wherever its operating point held, but the operating point failed at slow in every
variant and at tt in one of the three. The product therefore keeps the landed bias, and the rows below
are open. The three attempts, each on a working copy over commit d8958b0 with ``signoff sim
signoff/anira.toml loop --corner fast,tt,slow --at code=0,63 --samples 0``:

1. PMOS 0.45u/200u resistor, no added capacitor, Cs and Rs as landed: gain margin 32.3 to 40.0 dB
   and a shift of 2.4 deg or less at tt and fast, but 211.1 kHz of crossover at tt and code 63 and
   49.2 deg of margin at fast and code 63. Slow had no operating point.
2. rhigh of about 1 Mohm, a 20u/20u PMOS capacitor on vpb, Cs 5.6 pF and Rs 57 kohm: at fast,
   507.9 and 349.8 kHz of crossover, 76.0 and 57.6 deg of margin, 20.1 and 27.1 dB of gain margin,
   a shift of 5.86 and 4.57 deg, and a least PSRR of 31.0 and 27.8 dB at codes 0 and 63 (30.8 dB
   at 2.7 V and code 0). No operating point at tt.
3. As 2 with a PMOS 2u/20u resistor: the operating point held at tt and fast, but the filter was too
   weak. At fast the shift was 13.2 and 7.8 deg, the gain margin 20.4 and 27.3 dB, the crossover
   604.3 and 411.6 kHz. Slow had no operating point.

The note "Operating point lost behind the vpb filter" records the solver trials.

Open rows
---------

==========================  ===================================================  ==========
Row                         Worst case (loop on 2295a5c, psrr on 7bcabf7)        Limit
==========================  ===================================================  ==========
loop_gain_margin            10.1 dB at fast, code 0                              15 dB
loop_bias_independence      22.1 deg at slow, code 63                            5 deg
psrr_midband                27.6 dB at fast, code 0                              30 dB
psrr_midband_crossing       26.0 dB at fast, 2.7 V, code 63                      30 dB
==========================  ===================================================  ==========
