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

The load pole sits below the crossover, so the loop reaches it with about -145 deg, and the lead
zero gives back what the load and the mirror take. Rs is the trade between margin and mid-band
supply rejection (below).

With the copy's bases on VB and no filter, as on commit 2295a5c, about 60 % of the gain at the
crossover ran through vpb. The copy's current moved vpb, and with it M8 and the tail, whose currents
reach VG without the mirror's cancellation above its pole. That path lifted the crossover to 1.6 to
2.4 times the amplifier's own, left 10.1 dB of gain margin at fast and code 0, and moved the margin
by up to 22.1 deg when vpb was held. The amplifier's own gm over Cs was therefore raised by 1.46
(Cs from 8.2 to 5.6 pF), so that it alone crosses above 200 kHz at slow.

Loop bench
----------

RESULTS-LOOP

Supply rejection
----------------

RESULTS-PSRR

The least PSRR is set by the supply reaching Mout's gate, and the trade against the phase margin at
code 63 is set by Rs. With VG held to VDDA (loop open, Mout's source-gate voltage fixed) the least
PSRR at fast was 40.3 and 40.9 dB at codes 0 and 63 on the earlier circuit, so Mout's output
conductance, the core and the switches are not the limit. PROBES

Trials
------

Each trial below is a working copy over commit de1ea21, run with ``signoff sim signoff/anira.toml
loop`` and ``psrr`` at the corners named (extracted core, the other blocks as schematics).
TRIALS
