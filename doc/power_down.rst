Power-down
==========

PD is a VDDD logic input. The seventh level shifter carries it into the VDDA domain as ``pd_a``
and ``pdb_a``. With ``pd_a`` high the bias block pulls vpb to VDDA, which turns off the bias copy,
the amplifier's tail and top sources and the cascode bias, and the start-up pulls VG to VDDA, which
turns off Mout. The start-up's kick is held off at the same time, so it does not fight the pull-up.
The tap switches open and VREF is pulled to VSSA. VDDA then draws leakage only.

While VDDD is absent, the shared detector ``bg_vddd_detect`` drives ``absent`` high and every
shifter falls to the state of its rest pin. PD's shifter has its rest pin on VDDA, so the macro
stays powered down until VDDD is up and PD is driven low. The trim shifters rest on code 32 as
before. The converter that VREF serves runs on VDDD, so nothing needs the reference in that state.

Testbench
---------

``benches/powerdown.sp`` runs five short transients, each from its own starting state. A run from
the operating point starts with VDDD up, the code on the trim pins and PD as the table gives it,
with the hints of ``benches/nodeset.spice``. A ramp run starts from the operating point at VDDA = 0
V, which is all zeros.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Stimulus
     - Figures
   * - 1 us pulse
     - operating point, PD low
     - PD high from 2 to 3 us
     - ``wake_1us_us``
   * - 100 us pulse
     - operating point, PD low
     - PD high from 2 to 102 us
     - ``wake_100us_us``
   * - long power-down
     - operating point, PD high
     - PD falls at 20 us
     - ``idd_pd_na`` and ``vref_pd_mv`` up to 20 us, ``wake_long_us``
   * - PD through the ramp
     - VDDA ramp of 10 us
     - PD high until 20 us
     - ``wake_ramp_us``
   * - VDDD late
     - VDDA ramp of 10 us, VDDD at 0 V
     - VDDD and the trim pins rise in 1 us at 40 us, PD low
     - ``idd_absent_na`` and ``vref_absent_mv`` from 10 to 40 us, ``wake_vddd_us``

The operating point with PD high is where a power-down of any length ends, so the long power-down
starts there instead of running 300 us in power-down. A wake is the time from PD's fall, or from
the start of VDDD's rise, until VREF stays within 0.1 % of its value before the first pulse. Each
wake window is 100 us long. ``wake_us`` is printed only if VREF ends every window inside the band,
and the two pulse runs start settled and above 0.8 V. A current is the VDDA current averaged over
its window (0 to 10 and 10 to 20 us with PD high, 20 to 30 and 30 to 40 us with VDDD absent), the
share of the sign-off's rshunt included. It is taken only if it did not rise by more than 1 %
against the window before, so a current that is still rising never counts. With VDDD absent the
current still falls by about 5 % a window at tt, so it is read high. ``pd_idd_na``, ``pd_vref_mv``
and ``wake_us`` are the worst of their runs.

The run with VDDD absent has a 0.1 us step ceiling and every other run 0.2 us (note "Solver stall
in the short power-down runs"). One run of the bench took 111 s at tt, code 0 on an idle core
(``signoff sim signoff/anira.toml powerdown --corner tt --at code=0 -j 1`` on the working copy
that became commit 0b787b9), and 143 s in one earlier run of the same command on the same circuit, against 167 s
for the bench before it on commit c6f7599. The bench before ran 300 us in power-down and the
VDDD-absent ramp for 250 us, and the kick chattered in every wake (note "Start-up kick chattering
on VG").

Results
-------

These are from the sign-off run of the clean-clone CI on commit 0b787b9, with the extracted core and
the other blocks as schematics. VREF with VDDD absent is read from the end of the ramp, so it holds
what the ramp left on VREF before the switches pulled it down.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Current, PD / VDDD absent
     - VREF, PD / VDDD absent
     - Wake after 1 us, 100 us, long
     - Wake after the ramp, VDDD late
   * - tt, 0
     - 3.36 / 3.56 nA
     - 0.172 / 275 uV
     - 26.2, 32.3, 34.2 us
     - 34.3, 35.0 us
   * - tt, 63
     - 3.36 / 3.56 nA
     - 0.172 / 275 uV
     - 26.5, 33.9, 35.4 us
     - 35.6, 36.3 us
   * - slow, 0
     - 2.58 / 2.68 nA
     - under 0.001 / 210 uV
     - 36.6, 45.0, 49.7 us
     - 49.5, 50.3 us
   * - slow, 63
     - 2.58 / 2.68 nA
     - under 0.001 / 210 uV
     - 37.1, 47.5, 52.3 us
     - 52.0, 52.8 us
   * - fast, 0
     - 27.85 / 21.80 nA
     - 34.3 / 403 uV
     - 20.0, 23.2, 23.4 us
     - 23.0, 23.6 us
   * - fast, 63
     - 28.52 / 21.80 nA
     - 34.3 / 403 uV
     - 19.8, 23.3, 23.5 us
     - 23.2, 23.8 us

The current at fast is recorded only. The project's row holds it to 10 nA at tt.

VDDD detector
-------------

The level and time at which the macro powers down when VDDD goes away come from the crossing deck
``benches/vddd_late.sp``, run by ``CROSSINGS_JOBS=3 python3 scripts/crossings.py vddd_late`` on
commit 7c82c71 (see the note "Crossings"). The level comes from a DC sweep of VDDD downward from
the running reference in 5 mV steps, and is where ``pd_a`` crosses half of VDDA. Where the sweep
stopped with "Timestep too small" at the detector's flip (tt at code 63, slow at 2.7 V), the level
given is the point where it stopped. The time runs from the start of a 1 us drop of VDDD to 0 V
until ``pd_a`` crosses half of VDDA, on a 20 ns ceiling, and is the code 0 figure where code 63
stopped at the flip.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDD at power-down, slow fall
     - Power-down after a 1 us drop
   * - tt (VDDD 1.2 V)
     - 0.455 to 0.458 V
     - 1.6 us
   * - slow, VDDA 2.7 V (VDDD 1.08 V)
     - 0.355 V
     - 109 us
   * - slow, VDDA 3.6 V
     - 0.567 V
     - 1.8 us
   * - fast (VDDD 1.32 V)
     - 0.342 V
     - 1.1 us

At slow with 2.7 V the detector's sensed node is charged by its weak stack alone, so the macro
powers down about 110 us after VDDD has gone. A scratch run of the same drop at slow, code 63, with
the drop at 2 us instead of 10 us, flipped after 1.1 us, so the time there depends on small
differences and is not a margin that we can count on.

Standby case
------------

The case of a microcontroller that drops VDDD to 0 V in 1 us while the reference runs with PD low
is not in the power-down bench. On ceilings from 0.1 to 0.2 us the solver stops in about half of
the runs over ten corner and code pairs, at the step where the detector's first inverter starts to
switch and while the core has not yet moved (note "Solver stall in the short power-down runs").
Until the case runs in every pair, the current and VREF after the wait are not checked by a row.
With the kick on Cs the same run (213 us long, read from 203 to 213 us) stopped in 14 of 30 runs
over the bench's six pairs at ceilings from 0.1 to 0.3 us, and no ceiling finished all six. The
runs that finished drew 3.75 nA at tt, 3.53 nA at slow and 22.4 nA at fast, with VREF within 38 uV
of VSSA (scratch copies of the run folders of ``signoff sim signoff/anira.toml powerdown --corner
tt,slow,fast --at code=0,63`` on the working copy of commit 0b787b9).

The six pairs that finished give the figures below. They come from scratch copies of the run
folders of ``signoff sim signoff/anira.toml powerdown --corner CORNER --at code=0 -j 1`` on commit
de1ea21, with the extracted core and the other blocks as schematics, and one transient from the
operating point (PD low, VDDD from its level to 0 V between 2 and 3 us, 250 us on a 0.2 us
ceiling) run by ngspice in each folder. The current is the VDDA current averaged from 150 to 250 us,
and it still falls by 6 to 19 % against the 100 us before, so it is read high. VREF is its largest
magnitude over the same window.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Powered down after the drop
     - Current
     - VREF
   * - tt, 0
     - 1.44 us
     - 3.79 nA
     - 14.2 uV
   * - tt, 63
     - 1.56 us
     - 3.79 nA
     - 14.3 uV
   * - slow, 0
     - 108.7 us
     - 3.90 nA
     - 33.5 uV
   * - fast, 63
     - 0.95 us
     - 22.15 nA
     - 38.3 uV
   * - slow with VDDA 3.6 V, 0
     - 1.77 us
     - 3.92 nA
     - 8.1 uV
   * - fast with VDDA 2.7 V, 0
     - 1.43 us
     - 15.42 nA
     - 22.1 uV

The time runs from the start of the drop until ``pd_a`` crosses half of its final level. At slow,
code 0 the window from 50 to 150 us still holds the detector's slow flip, so only the later window
counts there.
