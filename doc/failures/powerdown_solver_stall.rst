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

Cause
-----

Not fully understood. The step collapses after one rejected step, down to 1e-18 s, and the device
named is always an npn13G2 of the core whose convergence test keeps failing. The stall stayed in
scratch runs with ``selft=0`` added to the extracted core's npn13G2, with gmin at 1e-15, with
trapezoidal integration, with itl4 at 50, with abstol at 1e-11, with cshunt and with KLU. A smaller
ceiling makes it rarer.

The standby drop was tried again in a scratch deck from the operating point (VDDD from 1.2 to 0 V
between 2 and 3 us, 250 us on a 0.2 us ceiling, ``signoff sim`` on commit ab4d9e3 with a scratch
bench entry). It stopped at slow, code 63, 110 us in, and at tt, code 0, 3.5 us in, again on the Q2
unit ``xdut.xcore.x123``, while the core still ran at its settled levels and ``absent`` had only
begun to rise. The same runs with ``selft=0`` on all 25 npn13G2 lines of the extracted netlist, run
by ngspice in copies of the run folders, stopped at the same points, so the lost self-heating
switch of the extraction is not the cause. ``.option trtol=1`` let seven of eight corner and code
pairs finish (tt, slow and fast at codes 0 and 63, slow with 3.6 V), and trtol at 0.5 mended tt,
code 0 but then stopped slow, code 63. A stall that moves with such options is no base for a
gated row.

Fix
---

Every run of the bench has a 0.2 us ceiling. With it the 1 us pulse run finished at tt, slow and
fast, codes 0 and 63, in scratch copies, and the whole bench finished at the same six corners and
codes on commits 1fb62aa and 7c82c71. The standby case is left out of the bench, because at 20 ns
it alone would take most of the two minutes. The drop runs outside CI in the crossing deck
``vddd_late`` on a 20 ns ceiling, and even there it stopped at the flip in two of eight runs
(slow, code 63, at 2.7 and 3.6 V), so the case stays open.
