Loop gain held by impact ionization
===================================

Once every device of the amplifier sat 100 mV or more above saturation,
``signoff sim signoff/anira.toml loop --corner tt,slow,fast --at code=0,63 --samples 0`` on the
extracted core and the other blocks' schematics still gave a DC loop gain of only 86.4 dB at fast
(95.8 dB at tt, 112.9 dB at slow), against the project's 90 dB. At fast and code 0, making M6
(4 um to 8 um), the input pair (6 um to 12 um) or the mirror (60 um to 120 um) longer changed it by
1.2 dB or less.

Cause
-----

M6, the NMOS cascode under VG, took the whole 2.0 V between VG and the folding node. At ff and
125 C its drain-bulk current from impact ionization was 94 pA, and the slope of that current
loaded VG with about 1.5 Gohm, several times less than the cascodes' own output resistance. The
channel's gm/gds does not show it, so no length helped. The first stage alone, with ideal bias at
the fast operating point, gained 96 dB, and 119 dB with a second cascode above M6 whose gate sat
on an ideal 2.1 V.

Fix
---

M6b is stacked on M6, so each of the two takes part of the voltage across them. Its gate first
sat on vpb and now sits on s7 (see "Output cascode out of saturation under mismatch"). The same
command gave 123.4, 124.3 and 109.9 dB at tt, slow and fast with either gate. On s7, M6 keeps
400 mV or more above saturation and takes 1.7 V at most (slow at 3.6 V) in the cases of the note
"Amplifier operating point".
