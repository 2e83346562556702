Operating point lost on the extracted core's self-heating
=========================================================

A first cut of the lighter clamp had two 0.45u/100u pull-ups in series over 1u/4u diodes. An
operating point of the whole macro at tt through ``signoff sim`` (a scratch deck on
``benches/macro.spice`` and ``benches/nodeset.spice``, extracted core) failed: dynamic and true gmin
stepping and source stepping failed, and the transient fallback stopped with "Timestep too small"
on a dummy npn13G2 of the core (``xdut.xcore.x107``). The log also held "The temperature limiting
function received NaN".

Cause
-----

The extracted core gives every npn13G2 only ``nx=1``, so the ``selft=0`` that ``spice/bg_core.py``
writes is lost, and self-heating is on in every run on the extracted core. With it the model stalls
at zero current, which the dummies, tied C = B = E = VSSA, always carry. The same NaN message is in
every run on the extracted core, the first circuit's included. The operating point then rests on
gmin stepping, and small changes elsewhere decide whether it converges. With ``selft=0`` added to
the npn13G2 lines of the extracted netlist in a copy of the run folder, the same deck converged at
the first gmin stepping.

Fix
---

The pull-up is one 0.45u/200u device, which draws the same current, and with it the operating
point converged at tt, slow and fast and in every mismatch sample that was run. The extracted
netlist still loses ``selft=0``, which stands open outside the bias block.
