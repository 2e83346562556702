Operating point lost with PD resting high
=========================================

After PD's shifter was strapped to rest high, a clean-clone CI run on commit f2af44b failed
psrr_crossing: at ff, 125 C, VDDA 2.7 V and code 63 the psrr bench had no operating point. Dynamic
and true gmin stepping and source stepping failed, and the transient fallback stopped with
"Timestep too small" on a dummy npn13G2 of the extracted core. Every other run of that CI's spec
check found its operating point, and the same case had found it before the strap changed.

Cause
-----

The operating point of the whole macro rests on gmin and source stepping (note "Operating point
lost on the extracted core's self-heating"), and source stepping raises VDDD and VDDA together.
With PD's rest pin on VDDA, the stepping passes through states in which the macro is powered down,
and at this corner it no longer found its way back to the running reference. In copies of the run
folder, ngspice converged to the same figures (91.76 dB at DC, 26.00 dB mid-band) with the old
rest strap, with ``selft=0`` on the extracted npn13G2 lines, and with the hints below.

Fix
---

The shared operating-point hints (``benches/nodeset.spice``, and the loop deck's own) now also give
PD's state in the running reference: ``pd_a`` low, ``pdb_a`` at VDDA and ``absent`` low. ``signoff
sim signoff/anira.toml psrr loop -j 6`` with the hints (the decks and netlists of commit 9363382)
then met psrr_crossing (91.76 dB) and psrr_crossing_mismatch (90.61 dB over 20 samples), and every
loop row that was met before.
