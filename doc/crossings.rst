Crossings
=========

The sign-off corners pair slow transistors with the cold end, the low supply and wcs passives, and
fast transistors with the hot end, the high supply and bcs passives. The specification's ranges
also allow the other pairings, so each block's shortest bench was run once, outside CI, at these
crossings:

- ss, wcs passives, -40 C and VDDA 3.6 V (``--corner slow --at vdd=3.6``);
- ff, bcs passives, 125 C and VDDA 2.7 V (``--corner fast --at vdd=2.7``);
- ss with bcs passives (and wcs npn13G2) at -40 C, at 2.7 and 3.6 V (corner ``ss_bcs``);
- ff with wcs passives (and bcs npn13G2) at 125 C, at 3.6 and 2.7 V (corner ``ff_wcs``);
- VDDD held at 0 V through the VDDA ramp and raised at 150 us (deck ``vddd_late``), at tt, slow,
  fast and slow with VDDA 3.6 V.

The two crossing corners are added to the models configuration in
``signoff/crossings/anira_crossings.toml``. ``make crossings`` runs every case as
``signoff sim signoff/crossings/anira_crossings.toml BENCH --corner CORNER [--at vdd=V] --samples 0``
with codes 0 and 63 where the code matters. The core is the extracted layout in every run.

Results
-------

The benches are psrr, loop, startup, ripple and brownout at codes 0 and 63, and trim_write and
drift (trim at 27 C and 3.3 V, then -40 to 125 C at the case's supply). Each figure is the worst of
the case. psrr, loop, ripple, trim_write and drift are from ``make crossings`` on commit bd522c4.
startup and brownout are from ``python3 scripts/crossings.py startup brownout vddd_late`` on commit
dc2a604, after the bench fixes described below. The circuit is the same in both commits.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 10 10 8 8

   * - Case
     - PSRR at DC
     - Phase margin, crossover
     - Start-up settling, lowest end value
     - Largest Vce
     - Ripple
     - Brown-out
     - Trim write
     - Drift
   * - ss cold at 3.6 V
     - 67.3 dB
     - 76.0 deg, 223 kHz
     - 26.5 us, 0.959 V
     - 1.04 V
     - 2.23 mV
     - 12.9 us
     - 1.5 uV
     - 8.4 ppm/C
   * - ff hot at 2.7 V
     - 86.0 dB
     - 66.8 deg, 313 kHz
     - 36.4 us, 0.884 V
     - 0.72 V
     - 2.14 mV
     - 9.9 us
     - 4.4 uV
     - 11.4 ppm/C
   * - ss, bcs passives, 2.7 V
     - 96.5 dB
     - 67.1 deg, 317 kHz
     - 30.0 us, 0.962 V
     - 0.94 V
     - 2.25 mV
     - 8.1 us
     - 1.6 uV
     - 10.4 ppm/C
   * - ss, bcs passives, 3.6 V
     - 69.4 dB
     - 66.6 deg, 319 kHz
     - 25.0 us, 0.962 V
     - 1.04 V
     - 2.32 mV
     - 10.4 us
     - 1.0 uV
     - 10.3 ppm/C
   * - ff, wcs passives, 3.6 V
     - 67.4 dB
     - 75.6 deg, 221 kHz
     - 31.7 us, 0.878 V
     - 0.83 V
     - 2.14 mV
     - 13.6 us
     - 4.3 uV
     - 8.5 ppm/C
   * - ff, wcs passives, 2.7 V
     - 85.7 dB
     - 76.0 deg, 219 kHz
     - 39.3 us, 0.878 V
     - 0.72 V
     - 2.06 mV
     - 11.8 us
     - 6.6 uV
     - 8.7 ppm/C

Every row of the models configuration that these benches carry is met in every case, against the
same limits as at the sign-off corners. The phase of the return ratio at 10 mHz stayed under 0.8 deg
in every case, so no case shows a right-half-plane pole. The three start-up runs ended on the same
value to the printed precision in every case.

VDDD late
~~~~~~~~~

VDDA ramps in 10 us while VDDD and the trim pins stay at 0 V, and VDDD comes up at 150 us with
code 0 or 63 on the pins. PD rests high while VDDD is absent, so the deck prints the largest VREF
and the average supply current from 100 to 145 us, and how far VREF is from the written code's tap
at 245 us. It then finds where the macro powers down when VDDD goes away, as described in the note
"Power-down": the VDDD level of a slow fall, from a DC sweep downward, and the time after a drop of
VDDD to 0 V in 1 us. The figures are from ``CROSSINGS_JOBS=3 python3 scripts/crossings.py
vddd_late`` on commit 7c82c71.

.. list-table::
   :header-rows: 1

   * - Case
     - VREF, VDDD absent
     - Supply current, VDDD absent
     - VREF less the code's tap, VDDD present
     - VDDD at power-down, slow fall
     - Power-down after a 1 us drop
   * - tt
     - 0.21 uV
     - 3.35 nA
     - 0.003 uV
     - 0.458 V
     - 1.58 us
   * - slow
     - 0.003 uV
     - 2.66 nA
     - 0.004 uV
     - 0.355 V
     - 109 us
   * - fast
     - 40.4 uV
     - 21.9 nA
     - 0.23 uV
     - 0.342 V
     - 1.08 us
   * - slow, VDDA 3.6 V
     - 0.014 uV
     - 3.59 nA
     - 0.002 uV
     - 0.567 V
     - 1.76 us

VREF sits at VSSA and the supply current is the power-down current while VDDD is absent (3.35 nA
at tt, against 3.73 nA after 300 us of PD in the power-down bench). Once VDDD is up with PD low,
VREF ends on the written code's tap.

Only tt at code 0 and fast at both codes finished without an error. Elsewhere ngspice stopped with
"Timestep too small", and the figures in the table are read from the logs up to that point:

- The DC sweep stopped where the detector flips at tt, code 63 (0.455 V) and at slow, both codes
  (0.355 V). The sweep at tt, code 0 passed the same point and found 0.458 V.
- The drop stopped at its flip at slow, code 63 (about 109 us after the drop, as at code 0) and at
  slow with 3.6 V, code 63 (1.73 us, as at code 0). This is the stall of the note "Solver stall in
  the short power-down runs".

Fixes found by these runs
-------------------------

The first pass found no circuit that stopped working or missed a row, and three benches that gave
no figure:

- The start-up bench stopped with "Timestep too small" on Q1 at ss with bcs passives and code 0,
  and the VDDD-late deck at slow with 3.6 V and at fast when VDDD rose. Both ramps now run with a
  20 ns step ceiling (failure note "Solver stall on Q1 at the crossings").
- The brown-out bench refused ff with wcs passives at code 63, because VREF was still settling from
  the trim pins' first-nanosecond edge when the dip began. The dip now starts at 60 us (failure note
  "Brown-out bench read an unsettled reference").

No case needed a row of its own. The PSRR case at ff hot with 2.7 V, which the first circuit
missed, is kept as the project rows ``psrr_crossing`` and ``psrr_crossing_mismatch``, and the
trim inputs at ss cold with 3.6 V as ``trim_write_crossing``.
