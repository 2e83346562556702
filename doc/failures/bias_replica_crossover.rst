Crossover lost with the degenerated bias copy
=============================================

The first cut of the replica had eight npn13G2 units on VB over a copy of R1, so that it carried
the whole branch current into Mr, with Mr, the tail and the clamp as before. ``signoff sim
signoff/anira.toml loop --corner tt,slow,fast --at code=0,63`` (extracted core, the other blocks
as schematics) then crossed over at 199.3 kHz at slow and code 63, against 221.7 kHz with the copy
of Q1, and with ``--samples 20`` the lowest sample there fell to 192.0 kHz. The lowest phase margin
rose to 84.5 deg. ``signoff sim signoff/anira.toml idd --corner tt`` gave 22.08 uA.

Cause
-----

About half of the loop's gain near the crossover runs through the bias. A change of the copy's
current moves vpb, and with it the top sources and the tail, whose currents reach VG. In a scratch
copy of the loop deck with vpb held to VDDA by 1 uF, the crossover at tt and code 63 fell from 243
to 139 kHz with the new copy, and from 266 to 139 kHz with the old one. The degenerated copy has a
third of the transconductance of a bare unit (I / (VT (1 + ln 8)) against I / VT), while VB moves
about 2.6 times as far as VA, so the path through the bias came out weaker at code 63 and stronger
at code 0. The supply current rose with the copy's current, which came out 0.4 % above the old
one.

Fix
---

- Six units over the same copy of R1 carry 0.91 of the branch current. Their emitter resistor
  drops less, so the path through the bias gains about 7 %, and the area mismatch it removes
  falls from two thirds to a little less.
- Mr is 14.5u/4u, so vpb stays where it was, and the tail is 17.6u/4u, 1.1 times the branch
  current.
- The clamp's pull-up drew 0.41 uA. It is now 0.45u/200u over diodes of half the width, at
  0.2 uA, and vcn stays within 5 mV.

The same loop command then gave 225.4 kHz at slow and code 63 and at least 78.9 deg of margin, and
over 20 samples at slow and fast the lowest crossover was 215.1 kHz (slow, code 63, sample 17) and
the lowest margin 78.3 deg (fast, code 0, sample 10). The supply current at tt was 21.91 uA. An
operating point of the whole macro over 30 mismatch samples at tt (a scratch deck through
``signoff sim --samples 30``, extracted core) gave a tail current of 4.39 uA with a sigma of
0.25 uA (5.65 %), against 4.11 and 0.73 uA (17.7 %) with the copy of Q1.
