Solver stall on Q1 at the crossings
===================================

In ``make crossings`` (commit bd522c4, extracted core) the start-up bench stopped with "Timestep too small" on Q1 at ss with bcs
passives and code 0, in the 10 us ramp at 3.1 us (VDDA near 0.85 V) at 2.7 V and at 2.4 us at 3.6 V.
The VDDD-late deck stopped in its ramp at slow with 3.6 V, and at fast and code 0 at 150.5 us, as
VDDD rose. Every other run of the same decks finished.

Cause
-----

The stall is the one in "Solver stall on Q1 in the cold ramps": while the core carries almost no current, Q1's node moves on
very little capacitance and the solver's step collapses. The 10 us ramp had no step ceiling, so
the solver took steps of up to 4 us into the edge.

Fix
---

Both ramps run with a 20 ns step ceiling. The same ss with bcs run then settled in 30.0 us and ended
at 0.9622 V, as it did with gmin lowered to 1e-15 instead. The circuit is unchanged.
