Loop
====

The loop runs from VTOP through the core's two diode nodes into the input pair (VB to the inverting
side), through the folded cascode onto VG, and back to VTOP through Mout. VB takes 0.127 of a VTOP
change and VA 0.045, so the pair sees 0.082 of it. Mout drives the core's 77 kohm at VTOP, a second
stage gain of about 4.3 at tt, so the compensation sits on VG and not across Mout.

The bias block's copy of the Q2 branch sets the amplifier's tail and top sources through vpb, so
its current is inside the loop as well. Its bases sit on VA, which moves a third as far as VB, and
behind Rb and Cb, a pole near 54 kHz. At the crossover the copy therefore carries little of the
loop's gain, and holding vpb to VDDA moves the phase margin by 4.2 deg or less.

Poles and zeros
---------------

We computed the figures below from the operating point at tt and code 0 (devices' gm and gate
capacitance read in a copy of the loop run folder of ``signoff sim signoff/anira.toml loop --corner
tt --at code=0`` on commit fc876fe). The node resistances at VA and VB and the load pole come from 1 A
AC injections on commit e3b89d6, whose core and output stage are unchanged. They are hand
estimates, and the loop bench's figures below are the measured ones.

=========================  ======================================  ==============
Element                    Set by                                  tt, code 0
=========================  ======================================  ==============
dominant pole              Cs (5.6 pF) on VG against VG's own      about 0.27 Hz
                           output resistance (427 kHz over the
                           124 dB of DC gain)
own unity-gain frequency   8 x 5.33 uS x 0.082 x 55.8 uS x         427 kHz
                           77.1 kohm / (2 pi Cs)
lead zero                  Rs (52 kohm) with Cs                    547 kHz
10 pF behind the tap       51.7 kohm at code 0, 74.7 kohm at       308 kHz,
                           code 63, seen from VREF with VTOP open  213 kHz
mirror pole                gm of M3 (12.5 uS) over the gates of    337 kHz
                           M3 and M4 (5.9 pF), on half the signal
pair gates on VB           19.3 kohm and 8 x 0.62 pF               1.67 MHz
pair gates on VA           6.47 kohm and 8 x 0.62 pF               5.0 MHz
bias copy's bases          Rb (0.65 Mohm) with Cb (4.5 pF)         54 kHz
=========================  ======================================  ==============

The lead zero sits above the load pole at both codes and well below the pair's poles. Rs is the
trade between margin and mid-band supply rejection (below).

With the copy's bases on VB and no filter, as on commit 2295a5c, about 60 % of the gain at the
crossover ran through vpb. The copy's current moved vpb, and with it M8 and the tail, whose currents
reach VG without the mirror's cancellation above its pole. That path lifted the crossover to 1.6 to
2.4 times the amplifier's own, left 10.1 dB of gain margin at fast and code 0, and moved the margin
by up to 22.1 deg when vpb was held. The amplifier's own gm over Cs was therefore raised by 1.46
(Cs from 8.2 to 5.6 pF), so that it alone crosses above 200 kHz at slow.

Loop bench
----------

``signoff sim signoff/anira.toml loop --corner tt,slow,fast --at code=0,63 --samples 20 -j 3`` on
commit 9f25a2b, extracted core and the other blocks as schematics. "Held" is the same run with vpb
held to VDDA by 1 uF.

======  ====  =========  =======  ===========  ========  =========  ========
Corner  Code  Crossover  Margin   Gain margin  Shift     Held       DC gain
              (kHz)      (deg)    (dB)         (deg)     crossover  (dB)
                                                         (kHz)
======  ====  =========  =======  ===========  ========  =========  ========
tt      0     393.8      81.9     20.4         2.04      391.3      124.0
tt      63    280.0      61.4     27.4         2.51      272.6      124.0
slow    0     341.1      85.4     20.1         1.48      339.2      124.6
slow    63    242.7      64.7     27.0         1.77      237.8      124.6
fast    0     430.9      76.1     20.9         3.58      424.7      110.3
fast    63    315.4      56.1     27.9         4.19      300.7      110.3
======  ====  =========  =======  ===========  ========  =========  ========

Over 20 mismatch samples at each corner and code the lowest crossover was 229.7 kHz (slow, code 63,
sample 17), the lowest phase margin 55.8 deg (fast, code 63, sample 11) and the lowest gain margin
19.2 dB (slow, code 0, sample 10). The largest shift in a sample was 4.50 deg (fast, code 63, sample
17), so the 5 deg row holds with little to spare there. The phase passes -180 deg between 4.7 and
5.9 MHz, beyond the pair's poles. The held crossover stays within 5 % of the running one, so the
crossover rows no longer rest on the bias block.

Supply rejection
----------------

``signoff sim signoff/anira.toml psrr --corner tt,slow,fast --at code=0,63 -j 3`` on commit 9f25a2b
(extracted core, other blocks as schematics) gave these figures, with 2.7 V from the same command
with ``--at vdd=2.7`` (slow runs at 2.7 V already).

===========  ====  ============  ======================
Corner       Code  PSRR at DC    Least, 10 kHz to 5 MHz
                   (dB)          (dB)
===========  ====  ============  ======================
tt           0     104.8         26.9
tt           63    99.5          25.0
slow         0     106.9         28.8
slow         63    101.5         26.7
fast         0     84.7          26.2
fast         63    83.2          24.2
fast, 2.7 V  0     88.5          25.0
fast, 2.7 V  63    85.1          22.9
===========  ====  ============  ======================

The project's 30 dB is not met, and the rows stand in the pending list. On commit 7bcabf7, with the
bias path unquieted, the least was 27.6 dB at fast.

The least PSRR is set by the supply reaching Mout's gate, and the trade against the phase margin at
code 63 is set by Rs. Holding single nodes with 1 uF in scratch copies of the psrr run folders on
commit 7e9d283 at fast gave 40.7 and 41.2 dB with VG held, 31.1 and 25.7 dB with vpb held, and no
change with the copy's bases held, at codes 0 and 63 (note "Mid-band supply rejection traded for
phase margin"). With VG held, Mout's output conductance, the core and the switches stay 40 dB down.

- Code 0: the least sits at 1.45 MHz, above the crossover and far below the -180 deg point, so it
  is not the closed loop's peaking. A current that follows the supply into VG moves the gate by the
  56 kohm of Rs and Cs at that frequency. Part of it comes through vpb, whose hold moves the least
  to 31.1 dB at 724 kHz.
- Code 63: the least sits at 1.32 MHz for the same reason. With vpb held it moves to 363 kHz, next
  to the crossover, where the loop runs out of gain before the 10 pF behind the tap filters VREF,
  as on the earlier circuit.

A smaller Rs gives the supply back to VG but costs phase margin at code 63 (41.6 deg with 13 kohm).
The same note has five such trials.

Trials
------

Each trial below is a working copy over commit de1ea21, run with ``signoff sim signoff/anira.toml
loop`` and ``psrr`` at the corners named (extracted core, the other blocks as schematics).

1. Copy's bases on VA, no filter, Cs 8.2 pF and Rs 13 kohm (tt, slow, fast): the shift fell to
   0.4 to 1.5 deg at code 0 but stayed at 6.8 to 7.6 deg at code 63. The gain margin rose to 29 dB
   or more, and the crossover at slow and code 63 was 211 kHz.
2. As 1 with Cs 6.1 pF and Rs 26 kohm, and with Cs 5.6 pF and Rs 57 kohm: the shift at code 63
   stayed at 5.8 to 7.5 deg.
3. As 1 with the bases behind 0.74 Mohm and 2.0 pF (a pole near 107 kHz), Cs 6.1 pF and Rs 26
   kohm: the filter lags at the crossover, the margin fell to 46.0 deg at fast and code 63, and the
   shift rose to 6.9 deg at fast and code 0.
4. Bases behind 1.3 Mohm and 4.5 pF (27 kHz), Cs 5.6 pF and Rs 52 kohm: every loop row met, with
   a shift of 2.5 deg or less and 20.4 dB of gain margin or more, but the start-up took 98.9 us at
   slow and code 63 (``startup`` bench), against the specification's 100 us.
5. Bases behind 0.65 Mohm and 4.5 pF (54 kHz), the product: the tables above.

Filtering vpb itself moved the loop as well, but the operating point failed (note "Operating point
lost behind the vpb filter").

Costs
-----

The bias copy follows VA through the filter's time constant, about 3 us at tt, and the amplifier's
folding nodes lose headroom while the copy is low at slow. Every row holds, but five figures moved
(the sign-off runs of the clean-clone CI on commits 9363382 and 6f5b551, each row at its own corners
and codes):

=============================  ==================  ==================  ========
Figure                         Before (commit      Now (commit         Limit
                               9363382)            6f5b551)
=============================  ==================  ==================  ========
start-up to 0.1 %              41.8 us             68.6 us             100 us
recovery after the 10 pF dip   15.7 us             28.9 us             35 us
wake after PD                  35.0 us             61.1 us             100 us
drift after trim               9.6 ppm/C           15.1 ppm/C          40 ppm/C
output noise, 10 Hz to 100     88.3 uV             96.7 uV             150 uV
kHz
=============================  ==================  ==================  ========

The recovery is worst at slow and code 0, where the dip pulls VA down for a few microseconds, the
filter lets the copy's bases follow part of the way, and the copy then returns with the filter's
time constant. Without the filter the same run took 15.2 us, and with 1.3 Mohm 34.5 us (scratch
copies of commit 9f25a2b). The rise of the drift and of the noise has not been split by source yet.
A quieter bias that does not slow the large-signal response is the next step for the loop.

With the start-up's kick on Cs instead of VG (note "Start-up kick chattering on VG"), the CI run on
commit 0b787b9 gave 61.6 us for the start-up, 27.1 us for the recovery and 52.8 us for the wake,
each at slow. The loop's rows moved by less than 0.3 kHz and 0.1 deg, because the kick is off while
the loop runs.

