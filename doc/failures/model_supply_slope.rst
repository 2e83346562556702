Model supply rejection from the offset
======================================

The first model bench took the DC supply rejection from the amplifier's offset V(va) - V(vb),
swept at two supplies. At tt the fitted slope was -20.5 uV of offset per volt of VDDA. With the
offset's gain of about 6.5 into VREF that stands for roughly 1.3e-4 V/V, about twice the 6.4e-5 V/V
(83.9 dB) that the bench's own AC run of the whole reference gave at the same corner.

Cause
-----

The systematic offset is only 2 to 6 uV over temperature, so the difference between two supplies
is a few microvolts. That is close to the operating point's own tolerance at reltol 1e-4, and the
slope is mostly solver noise.

Fix
---

The model now takes its DC supply rejection (PSR) from the first point of the AC run, 0.1 Hz,
about the supply at which it was fitted (VDD0), and fits the offset against temperature at the
corner's supply alone. This also saves one sweep of the whole reference in each run of the bench.
The agreement at tt was 0.1646 mV before the change and 0.1654 mV after it.
