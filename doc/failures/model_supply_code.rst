Model supply response fitted at one code
========================================

A review of the model compared its supply transfer with the transistors' at codes 0 and 63. At tt
the transistors gave a DC transfer of 4.44e-5, 6.40e-5 and 8.28e-5 V/V at codes 0, 32 and 63, while
the model used the code-32 value at every code. Its DC rejection was therefore 3.2 dB pessimistic
at code 0 and 2.25 dB optimistic at code 63. At 20 MHz and code 63 the transistors gave -33.95 dB
and the model -37.97 dB. Above 1 MHz the model kept falling where the transistors flatten out.

Cause
-----

The zero, the two poles and the DC gain were fitted to one AC run at code 32. The tap sits at a
share of R2A that grows with the code, so the supply reaches VREF in a straight line with the code
at DC, and the source resistance in front of the 10 pF load changes with the code as well. The
zero that took out the load pole was set for code 32 only. One zero and two real poles could not
follow the peak near 500 kHz or the slow fall above it, even at the code they were fitted to (a
fit at each code on its own was still 3.6 to 4.2 dB off near 500 kHz).

Fix
---

The bench now runs the supply AC at codes 0, 32 and 63, beside the source-resistance runs. The
responses at codes 0 and 63 are fitted as two numerators on one seventh-order denominator, by
Sanathanan-Koerner iterations in relative error from 0.1 Hz to 100 MHz, with each numerator's DC
term fixed to the measured DC transfer. The model takes the numerator in a straight line between
the two codes, so its DC transfer follows the code. The zero that takes the load pole out now uses
the source resistance at the part's own code. The bench prints the worst magnitude difference
between the compiled model and the transistors from 0.1 Hz to 20 MHz at codes 0 and 63 as
``psrr_error_db``. On commit 8b5f01f it printed 0.412, 0.376 and 0.392 dB at tt, slow and fast,
and 1.044, 1.069 and 0.968 dB at code 32, which is only interpolated. The agreement on trimmed VREF
stayed at 0.165, 0.190 and 0.163 mV. A separate fit at each code with two zeros, a pole pair and
one real pole was tried first and left 2.2 to 2.8 dB.
