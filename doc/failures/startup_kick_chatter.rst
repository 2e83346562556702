Start-up kick chattering on VG
==============================

With the loop compensated by Cs and Rs on VG (commit 6f5b551), a wake from power-down took about
twice the solver's time points of the circuit before it. In a scratch copy of the tt, code 0 run
folder of ``signoff sim signoff/anira.toml powerdown --corner tt --at code=0`` on commit 1840e12,
the 1 us pulse run took 2,606 time points, 1,329 of them in the 17 us after PD fell. Over 13.5 to
17.5 us the kick swung between 0.45 and 0.7 V with a period of 0.185 us (5.4 MHz), the sense
between 1.2 and 1.7 V, and VG between 2.5 and 2.6 V, while VREF sat near 0.75 V. In the run with PD
held through the VDDA ramp the same state lasted from 43 to 63 us after PD fell.

Cause
-----

The pull-down drove VG directly. Above the crossover VG is no longer held by Cs but by Rs, 52
kohm to Cs, so the kick's current moved VG at once, the sense followed within the same 0.2 us, and
the three nodes (sense, kick with its 0.6 pF, VG behind Rs) made a loop with a gain of hundreds and
no dominant pole. It could only settle where the kick was partly on. The state comes after a
power-down because the amplifier has no use of its output yet: the bias copy's bases return
through the filter of about 3 us (note "Loop"), and with the top sources starved the mirror's gate
d1 (5.9 pF) charges slowly, so the amplifier cannot sink current from VG. The kick then balanced
the amplifier's pull-up near a quarter of Mout's current, as its threshold is set.

Fix
---

The kick pulls Cs's lower plate (``cs``, now a port of the amplifier and the start-up), so Cs
integrates its current and holds what it gave once it lets go, and the device is 0.45u/20u, about
5 uA at tt, in place of 1u/1u. In the same deck on the working copy, the 1 us pulse run took 1,280
time points, and the kick fired once and then again two or three times while the bias came back,
without chattering. The wakes at tt, code 0 fell from 31.3, 37.9, 40.5, 40.8 and 41.1 us (1 us,
100 us, long power-down, PD through the ramp, VDDD late) to 26.2, 32.3, 34.2, 34.3 and 35.0 us.
Moving the 1u/1u device to Cs alone cut the wakes further but overshot, with VTOP at VDDA for 12 us
and VREF at 2.2 V, because the kick emptied Cs before the sense could stop it.
