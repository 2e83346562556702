Solver stall on Q1 in the cold ramps
====================================

With the bias taken from the core, ``signoff sim signoff/anira.toml startup`` stopped at slow
(ss, -40 C, 2.7 V) with "Timestep too small" on Q1. The 10 us ramp stopped at 3.2 us, near
VDDA = 0.86 V, and the 1 ms ramp near 0.55 to 0.6 ms, near VDDA = 1.5 to 1.6 V. Both stopped at
codes 0 and 63 in turn, depending on small changes elsewhere.

Cause
-----

In the 10 us ramp the collector of the copy of Q1 had only a wire load. While the core carried no
current, that node and VA moved together on a near-zero capacitance, and the solver failed on the
shared VA node. Tying the base to ground instead let the same run finish.

In the 1 ms ramp the amplifier has no headroom below about 1.7 V at slow, and its bias, being a copy
of a core that barely conducts, is a few nanoamps. The start-up then lets go and pulls again in
short pulses while VG rides up with VDDA on Cs. The steep edges of those pulses stopped the solver.
The same ramp with a 0.1 us step ceiling finished and regulated from VDDA = 1.73 V.

Fix
---

- The collector node carries a 0.2 pF MIM capacitor (``XCx``).
- The start-up's gate node ``kick`` carries 0.6 pF (``XCk``), which turns the pulses into a slow
  wave.

The start-up deck, run on the schematic with ngspice outside signoff, then finished every run at tt, slow and fast
(codes 0, 32 and 63, and 16 and 48 at slow), at tt with VDDA 2.7 and 3.6 V, at slow with 3.6 V and
at fast with 2.7 V. It settled in 25 to 35 us, and the largest collector-emitter voltage of any
npn13G2 was 1.04 V (slow, 3.6 V).
