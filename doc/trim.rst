Production trim
===============

Anira is trimmed once, at 27 C with VDDA at 3.3 V, VDDD at 1.2 V and the 10 pF load on VREF. One
adjustment sets both the output and the temperature slope, because the code that brings VREF to the
magic voltage is the code whose slope is flat. The procedure is ``anira.trim.trim``. The tester
supplies two functions, one that writes a code to TRIM[5:0] and one that reads VREF in volts.

The reading must not load VREF. VREF is a tap with a source resistance of 34 to 63 kohm (the
datasheet's Pins, from the sign-off run on e3ef537 with the extracted core), which divides
with the meter's input resistance, and the trim then moves the part up by the same amount.
A 10 Mohm input, common on bench meters, reads up to 0.6 % low (6.5 mV at 63 kohm), which is more
than the specification's 3 mV. Use a buffer or an input of 1 Gohm or more (under 0.07 mV).

Steps
-----

#. Write code 32, the reset code, and read V0.
#. Scale the step by that reading, s = s0 (1 + (V0 - Vmagic) / D), and predict the code as
   32 + floor((Vmagic - V0) / s + 0.5), clamped to 0 to 63.
#. Write the predicted code and read V1.
#. If V1 is more than half a step from Vmagic, move one code toward it, write it and read V2. At
   code 0 or 63 there is no code to move to, and V1 is the last reading.

A part whose nearest code lies just past either end is thus trimmed at that end if its reading there
passes the last check. The part fails the trim, with a message naming the reading and the code, in
any of these cases:

- a reading is not a finite number between 0.8 and 1.4 V;
- V1 misses its prediction, V0 + (code - 32) s, by more than 1.5 steps;
- the last reading is still more than half a step plus 0.5 mV from Vmagic.

Reach
-----

The step is near 3.5 mV. It shrinks with V0, because a low V0 comes from a large Q1 and so from a
small PTAT current. The 31 codes above the reset code then reach 31 s0 (1 - 0.085 / D), which is
86.7 mV with the calibration below, for a part that reads 85 mV low. V0 spreads by about 19 mV
sigma over mismatch, so the reach holds 4.5 sigma on either side.

``make reach`` trims, at each corner's process and at the trim conditions, two parts whose Q1 area
puts V0 about 86.5 mV below and above Vmagic. It simulates the blocks' schematics, the core's
included. On commit cd25768 every part trimmed:

.. list-table::
   :header-rows: 1

   * - Corner
     - V0 - Vmagic
     - Q1 area
     - Code
     - Error
   * - tt
     - -86.49 mV
     - 1.513
     - 63
     - +0.38 mV
   * - tt
     - +86.64 mV
     - 0.648
     - 12
     - +1.81 mV
   * - slow
     - -86.48 mV
     - 1.554
     - 63
     - -1.16 mV
   * - slow
     - +86.73 mV
     - 0.666
     - 11
     - -1.21 mV
   * - fast
     - -86.49 mV
     - 1.486
     - 62
     - -1.40 mV
   * - fast
     - +86.51 mV
     - 0.636
     - 12
     - +0.93 mV

Calibration
-----------

Vmagic, s0 and D are in ``anira/magic.py``, which ``make magic`` writes from the typical sweep. The
sweep covers codes 24 to 40 from -40 to 125 C at 3.3 V. Vmagic is VREF at 27 C on the code, found
by interpolation, where the fitted slope is zero. s0 is the mean step at 27 C. D comes from three
readings at codes 24, 32 and 40 with Q1's emitter area at 0.9, 1.0 and 1.1 times its drawn size,
which is how the kit's mismatch moves it. The present calibration, from ``make magic`` on commit
b0ee43a with the core's schematic, is Vmagic = 1.04335 V, s0 = 3.5025 mV and D = 0.4211 V.

The sweep runs outside CI, so the magic bench of the sign-off finds the magic voltage again on the
netlist under test (the extracted core beside the other blocks' schematics) by the same definition,
at two neighbouring codes, and its row ``magic_calibration`` holds the calibration's Vmagic within
0.5 mV of it. That is the share of the specification's 3 mV left after half a step and the 0.5 mV
read margin. A change to the circuit that moves the flat point fails the row until ``make magic``
is run again.

The settling time after a write is set by the 10 pF on a tap of about 50 kohm and by the loop.
The trim-write bench reads VREF within 3 uV of its tap 9.9 us after each write at every corner
(sign-off run on commit dc2a604, extracted core), so
a tester that waits 10 us reads a settled value.
