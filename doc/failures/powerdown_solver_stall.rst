Solver stall in the short power-down runs
=========================================

The power-down bench was first split into short transients on a 0.5 us step ceiling (commit
2852432, extracted core). ``signoff sim signoff/anira.toml powerdown --corner slow --at code=0``
stopped with "Timestep too small" on an npn13G2 of the core (``xdut.xcore.x123``) 6.5 us after PD
fell at the end of the 1 us pulse, while the core came up. The same deck finished at tt and fast,
codes 0 and 63, and at slow, code 63. In scratch copies of the run folders, the 1 us pulse run
stopped once in six corner and code pairs with KLU as the solver, and the 100 us pulse run at tt,
code 0 stopped with a 1 us ceiling.

A standby case was tried in the same bench: VDDD falls to 0 V in 1 us while the reference runs with
PD low, and the current and VREF are read 200 us later. It stopped in three or four of the six
corner and code pairs at every ceiling from 1 us down to 50 ns, each time just as the detector's
output began to rise. With a 20 ns ceiling it finished at tt, slow and fast (code 63), but took 102
to 108 s for that run alone.

We repeated the standby drop on commit de1ea21 in scratch copies of the run folders of
``signoff sim signoff/anira.toml powerdown --corner CORNER --at code=0 -j 1`` (extracted core,
other blocks as schematics). The control section was replaced by one transient from the operating
point with PD low, VDDD falling from its level to 0 V between 2 and 3 us, and a 0.2 us ceiling,
run by ngspice in the copied folder. Four of ten corner and code pairs stopped, again on the Q2
unit ``xdut.xcore.x123`` (on ``xq1`` with the schematic core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 63
   * - tt
     - finished
     - finished
   * - slow
     - finished
     - stopped at 110.6 us
   * - fast
     - stopped at 2.90 us
     - finished
   * - slow, VDDA 3.6 V
     - finished
     - stopped at 3.59 us
   * - fast, VDDA 2.7 V
     - finished
     - stopped at 3.49 us

Cause
-----

The cause is narrowed down but not found. Over the last three accepted points before each stop,
the core's nodes moved by less than 0.1 uV, ``absent`` by less than 10 uV at fast, code 0, and
the detector's ``present`` was falling (3.57 to 3.22 V at slow with 3.6 V). The named npn13G2 is
therefore not where the circuit moves. The step is cut about thirteen times in a row from about
0.1 us, so once one attempt fails at the flip, no smaller step recovers. After the stop, ngspice's
``show`` reads NaN for every device that we asked for (the core's npn13G2, the bias copy's
npn13G2 and the detector's PSP MOS), with the extracted core and with the schematic core alike.
The solution has turned to NaN during the failed attempt. If the retries start from it, that
would explain why no smaller step recovers, but we have not found which device first gave NaN.

The stop is not certain for a given pair. The same ten pairs with 0.1 and 0.15 us ceilings stopped
in 12 of 20 runs, and the pairs that stop change with the ceiling. We therefore ran each trial
below on the ten pairs at 0.1 and 0.2 us (20 runs, 20 us long, 130 us at slow with 2.7 V), except
where fewer runs are named. The first seven rows hold ideal elements or cut the detector off, so
the product cannot use them. They were run only to locate the stop.

.. list-table::
   :header-rows: 1

   * - Trial
     - Runs stopped
   * - detector's output disconnected from the seven shifters
     - 0 of 20
   * - ``absent`` driven by an ideal 5 ns edge at 3.5 us, detector disconnected
     - 0 of 20
   * - detector switching on its own, the shifters' rest inputs tied to VSSA through 1 kohm
     - 0 of 20
   * - ideal unity buffer from the detector's output to the shifters
     - 7 of 20
   * - the same buffer with a gain of 1e-6
     - 0 of 20
   * - detector fed from its own ideal VDDA source
     - 12 of 20
   * - 100 kohm and 1 pF between the detector's output inverter and ``absent``
     - 8 of 20
   * - trim shifters' rest input on a node tied to VSSA through 1 kohm
     - 0 of 10 at 0.2 us, 5 of 20 at 0.1 and 0.15 us
   * - pull-up on the sensed node from a 0.3u/10u copy of Mr on vpb, about 30 nA by its W/L (at
       slow, code 63 the run reached the flip 0.9 us after the drop began instead of 109 us, and
       stopped there)
     - 17 of 30 (0.1, 0.15 and 0.2 us)
   * - 100 fF on ``present``
     - 10 of 20
   * - 1 pF on ``present`` and on ``absent``
     - 3 of 20
   * - 3 pF on ``present`` alone, or on ``absent`` alone
     - 15 of 20, 5 of 20
   * - 3 pF on ``present`` and on ``absent``
     - 1 of 40 (0.05, 0.1, 0.15 and 0.2 us)
   * - 3 pF on ``present`` and 10 pF on ``absent``
     - 1 of 30 (0.1, 0.15 and 0.2 us)
   * - 3 pF on both with the output inverter weakened to 0.3u/4u devices
     - 14 of 30
   * - 3 pF on both, trim shifters' rest inputs on VSSA, 1 pF on every latch node
     - 1 of 40 (0.05, 0.1, 0.15 and 0.2 us)
   * - 3 pF on both, the pull-up on vpb above and a 10u/20u PMOS capacitor on the sensed node
     - 1 of 20 (60 us long)
   * - 1 pF on both latch nodes of every shifter
     - 7 of 20
   * - each shifter's strap select moved above its rest device
     - 12 of 20
   * - the same pull-up with a 10u/20u PMOS capacitor from the sensed node to VDDA, so that the
       flip takes 10 to 20 us (0.2 us ceiling, 80 us long)
     - 10 of 10
   * - ``.option chgtol=1e-16``, a solver option, run only as a probe
     - 4 of 20
   * - KLU instead of Sparse, run only as a probe
     - 14 of 20

Shorter trials on the three early stops (fast at code 0, slow with 3.6 V and fast with 2.7 V at code
63, 30 us on the 0.2 us ceiling) changed which pairs stopped but never cured all three: VDDA fed
through 1 milliohm, ``nobypass``, ``pivrel=0.1`` and ``reltol=1e-3`` (three stops each),
``rshunt=1e9`` (two finish), the schematic core or ``selft=0`` on the extraction (stops at slow with
3.6 V), the keeper removed (one finish), the keeper at 0.3u/1u (two finish, fast at code 0 loses its
operating point), a Schmitt trigger as the output stage (three stops), the trim shifters resting
only once ``pd_a`` is high (three stops), and weak cross-coupled NMOS keepers in the shifter's latch
(one finish). Earlier scratch runs on ab4d9e3 ruled out the self-heating of the extracted npn13G2,
gmin, trapezoidal integration, itl4, abstol, cshunt and KLU.

The stop needs the shifters to follow the detector's own switching. A clean edge from a source
never stopped, and neither did the detector switching with nothing behind it, but an ideal buffer
or a 100 ns filter between the two did not help, and a slower flip made it worse. Each stop came
while ``present`` was falling and before ``absent`` had moved by more than a few millivolts. Ideal
capacitance on the detector's output nodes lowers the rate most, but none of these trials kept
every run going, and a resistor that carries no current moved the rate, so we take none of them as
a fix. A gated row on the bench runs six corner and code pairs in the spec stage and again under
the kick fault, so a rate of one in thirty or forty would still fail CI now and then.

Fix
---

Every run of the bench has a 0.2 us ceiling. With it the 1 us pulse run finished at tt, slow and
fast, codes 0 and 63, in scratch copies, and the whole bench finished at the same six corners and
codes on commits 1fb62aa and 7c82c71. The standby case is left out of the bench, because at 20 ns
it alone would take most of the two minutes. The drop runs outside CI in the crossing deck
``vddd_late`` on a 20 ns ceiling, and even there it stopped at the flip in two of eight runs
(slow, code 63, at 2.7 and 3.6 V), so the case stays open. The circuit is unchanged.

With the bias copy's bases filtered (commit fc876fe), the bench stopped at tt, codes 0 and 63, 1.44
us into the VDDD-absent ramp, again on ``xdut.xcore.x123`` while the core carried no current
(``signoff sim signoff/anira.toml powerdown --corner tt,slow,fast --at code=0,63`` on commit
9f25a2b). In a scratch copy of the tt run folder, ``selft=0`` added to the extracted core's 31
npn13G2 lines let the same deck finish and removed the log's "temperature limiting function
received NaN", so the extraction's lost ``selft=0`` is one trigger, as in the note "Operating point
lost on the extracted core's self-heating". A 0.15 us ceiling on the ramp with PD held instead
stopped the slow runs there 3.15 us in, and a 0.1, 0.12 or 0.25 us ceiling on that run left the tt
stall in place, which showed that the tt stall was in the last run. With 0.15 us on the VDDD-absent
ramp and 0.2 us elsewhere, all six corner and code pairs finished in scratch copies, and the deck
now does that. The stall still moves with any change of the circuit, so every change to the
macro must rerun this bench at every corner.

With the kick moved to Cs (note "Start-up kick chattering on VG") the VDDD-absent ramp on 0.15 us
stopped at fast, codes 0 and 63, 1.47 us into the ramp on ``xdut.xcore.x123``, also with
``selft=0`` added to the extraction in a scratch copy. On 0.1, 0.05 and 0.02 us that copy finished,
and the run now has 0.1 us. We ran the standby drop again in scratch copies of the six run folders
(PD low from the operating point, VDDD falling between 2 and 3 us, 213 us long), at each of five
ceilings:

.. list-table::
   :header-rows: 1

   * - Ceiling
     - Pairs stopped (of tt, slow, fast at codes 0 and 63)
   * - 0.1 us
     - tt 63, slow 63, fast 0
   * - 0.15 us
     - tt 0, tt 63
   * - 0.2 us
     - tt 0, tt 63, slow 63
   * - 0.25 us
     - tt 63, slow 0, slow 63, fast 63
   * - 0.3 us
     - tt 0, slow 63

No ceiling finished all six, so the standby case stays out of the bench.
