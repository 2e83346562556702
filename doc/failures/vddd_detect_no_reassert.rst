Shared VDDD detector that did not return
========================================

The first shared ``bg_vddd_detect`` had the pull-up of the old per-shifter detectors with two more
diodes in its stack, all four PMOS with their wells on VDDA, and drove the rest devices of the seven
shifters from the node that it sensed. It was run in a scratch ngspice deck of the detector and
seven shifters on the schematics, with the kit's models set up by ``anira.ngspice.kit_setup``. VDDA
ramped in 10 us, VDDD rose to its corner's level from 20 to 220 us and then fell to 0 V over 1 ms.
At tt (3.3 V) and at slow (2.7 and 3.6 V), ``absent`` never came back high, 200 us after VDDD had
reached 0 V. The deck was not kept.

Cause
-----

With the wells on VDDA, the body effect raised the thresholds of the lower devices so far that VDDD
hardly moved the stack's current. A DC sweep of the stack alone at tt, drain at 0 V, gave 87 pA
with VDDD at 0 V and 69 pA with VDDD at 1.2 V. That current could not charge the rest devices'
gates and the ramp coupling device, an estimated 0.1 pF, within the run.

Fix
---

Each device of the stack has its own well on its source, and the sensed node carries only the
keeper, its inverter and a small coupling device, while a separate inverter drives ``absent``. At
slow and 2.7 V the sensed node then stalled below the inverter's threshold, where the inverter drew
3.2 uA, so the inverter's PMOS was made long and its NMOS wide to bring its threshold down. In the same deck,
``absent`` returned when VDDD fell to 0.45, 0.55 and 0.34 V at tt, slow (3.6 V) and fast, and at
0 V at slow (2.7 V). After a drop of VDDD in 1 us it returned within 2 us of the drop's start,
except at slow and 2.7 V, where it took 96 us.
