Brown-out bench read an unsettled reference
===========================================

In ``make crossings`` (commit bd522c4, extracted core) the brown-out bench gave no figure at ff with wcs passives and code 63, at
both 3.6 and 2.7 V. VREF averaged 1.173979 V from 10 to 15 us and 1.174131 V from 15 to 20 us, so
the bench's check that VREF was settled before the dip (1e-4 of VREF) refused the run. At code 0 the
same corner gave 13.6 us.

Cause
-----

The bench shares the harness whose trim pins step from 0 to the code in the first nanosecond.
That edge passes the shifters and decoders through other codes, and the 10 pF on VREF dumps its
charge into the tap chain. Tap 63 itself read 1.077 V at 0.5 us and came back within 6 uV only by
19.9 us. The dip at 20 us came too early for that corner.

Fix
---

The dip starts at 60 us, and the settled value is taken from 55 to 60 us. The circuit is
unchanged.
