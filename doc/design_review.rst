Design review
=============

The plan was reviewed by reading it against the specification and the kit's model cards, before any
simulation. A second reading added four more cases later. Each case below held for the plan. The
last column names the run in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The kit's npn13G2 puts the magic voltage near 1.05 V, not 1.2 V. With R2 = 10.5 R1, code 32
       sat about 180 mV above it, and once R2 was corrected, code 0 missed a 1.0 V start-up floor.
     - blocks a row
     - R2 near 6.1 R1 at code 32. The start-up floor is 0.8 V, which still tells a locked core
       from a running one. There is no gain stage to 1.2 V.
     - ``make magic``; ``startup_level`` at codes 0 and 63, every corner
   * - npn13G2 area mismatch (10 % sigma per device) moves VREF at code 32 by about 22 mV sigma,
       so a range of 64 mV held only 2.8 sigma.
     - blocks a row
     - A 2.6 mV step and a range of -84 to +82 mV about code 32.
     - ``trim_error_mismatch``, 20 samples at tt, slow and fast
   * - The same area error scales each sample's step by about 5 % per sigma, so a far prediction
       with the typical step missed by 1.9 steps and the trim aborted.
     - blocks a row
     - The step is scaled by the first reading, s = s0 (1 + (V0 - Vmagic) / D), with D from the
       typical sweep with Q1's area moved by 10 % each way.
     - ``trim_error_mismatch``; trim tests on a curve whose step follows V0
   * - A correction past code 63 wrapped to 0 and was reported without a read-back. Python's
       round() treats halves unevenly.
     - minor
     - Range checks on predicted and corrected codes, a read-back after a correction, and
       floor(x + 0.5).
     - trim tests at both ends and one step inside each end
   * - At 20 MHz the Miller capacitor ties VG to VTOP, so Mout's gate-source voltage takes most of
       each supply edge. At fast and code 63 that gave 11 to 23 mV at VREF.
     - risks a row
     - Cs from VG to VDDA, and a top segment of 2 R1 above tap 63.
     - ``ripple`` at codes 0 and 63, every corner
   * - Two 400 um2 input devices and 80 um2 sinks gave 0.64 mV of offset sigma.
     - risks a row
     - Input pair 640 um2 a side, sinks 1000 um2 with a gm of 0.42 of the pair's, top sources
       96 um2.
     - ``amp_offset``, sigma of 30 samples
   * - The amplifier's bias comes from the core, so a follower bench has no tail current and finds
       zero current.
     - risks a row
     - The offset bench runs the whole reference with mismatch and reads VA - VB.
     - ``amp_offset``
   * - During a 10 us ramp, VG rides up on gate capacitance and the loop starts by itself at slow,
       so a start-up that never pulls VG still passed.
     - blocks the planted fault
     - The start-up bench adds a run from the zero-current state at full VDDA (VG at VDDA, the
       core at 0 V, uic) and a 1 ms ramp.
     - ``startup_level``; the planted start-up fault
   * - With VDDD at 0 V, both inputs of every shifter sit low, the decoders read both polarities
       high and all 72 gates close.
     - minor
     - A VDDD-absent detector in each shifter pulls the strapped side low, so the switches close
       code 32.
     - ``vddd_late`` in ``make crossings``, outside CI (VREF on tap 32 until VDDD comes up)
   * - No run wrote a code with VDDA at 3.6 V and VDDD at 1.08 V at ss and -40 C, where the
       shifters are weakest, and the DC trim bench has no latch history.
     - risks a row
     - A transient that writes 32, 0, 63 and 32 on the powered macro. The shifters flipped
       without resizing.
     - ``trim_write`` every corner; ``trim_write_crossing`` at slow with VDDA 3.6 V
   * - Drift is judged only on the schematic, while the specification asks for it on the
       extracted core.
     - risks a row
     - The core is drawn, and the models configuration gives it its layout, so every row there,
       drift included, runs on the extracted core.
     - ``drift`` and ``drift_mismatch`` on the extracted core; ``psrr_dc`` in the drawn core's own
       configuration
   * - The start-up row takes the lowest end value, so a run that ends high goes unseen.
     - risks a row
     - The three end values must agree within 0.1 %.
     - ``startup_agreement`` at codes 0 and 63, every corner
   * - VREF is a resistor tap with no buffer. A converter that puts back an emptied 10 pF array
       pulls it to half, and nothing states how long it takes to come back.
     - risks the system
     - The recovery is simulated, and its time and the source resistance are stated with the
       pins.
     - ``recovery`` at codes 0, 32 and 63, every corner

Review of the first circuit
---------------------------

The landed netlists and benches were then read and simulated at the corners and at the crossings
of the specification's ranges. Each case below held for the first circuit, and the fix is in the
present one.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - ff with bcs passives, 125 C, VDDA 2.7 V, code 63: PSRR at DC 54.97 dB, and 53.7 to 55.8 dB
       over 20 mismatch samples. M7's source-drain voltage followed VDDA while M8's was pinned,
       and the 1 um cascodes capped the first stage's gain.
     - blocks a row at a crossing
     - Cascoded 20u/20u top sources, 4 um NMOS cascodes and a 20u/50u mirror. The crossing reads
       86.0 dB at code 63 on the extracted core in the sign-off run on commit dc2a604.
     - ``psrr_crossing`` and ``psrr_crossing_mismatch`` (20 samples), fast with VDDA 2.7 V
   * - At fast the return ratio broken at VTOP had a right-half-plane pole near 26 Hz, because the
       bias block's mirrors of VG formed an inner loop with gain above one. The crossover sat near
       35 kHz.
     - risks a row
     - The bias is a copy of Q1's current, taken by an npn13G2 with its base on VA, so no path
       runs from VG into the bias. Cc 0.9 pF and Cs 4.4 pF give a crossover of 222 kHz or more
       at every corner on the extracted core in the sign-off run on commit dc2a604.
     - ``loop_low_frequency_phase`` and ``loop_crossover`` at codes 0 and 63, every corner;
       ``brownout`` (VDDA at 1.5 V for 20 us), every corner
   * - The step followed V0, so the trim reached only 69 mV above the reset code, and a part whose
       prediction was code 64 aborted although code 63 was within 1.4 mV.
     - risks yield
     - A 3.5 mV step (6.5 um tap units), and a prediction clamped to 0 to 63 whose read-back
       decides.
     - trim tests at 85 mV on both sides and beyond; ``make reach`` at every corner
   * - The top netlist's comment said VA rises faster than VB with VTOP. VB's share is the larger.
     - minor
     - Comment corrected.
     - none needed
   * - The blocks had been run at the crossings only for the trim path.
     - risks a row
     - Each block's shortest bench runs at ss cold with 3.6 V, ff hot with 2.7 V, ss with bcs and
       ff with wcs passives at both supplies, and with VDDD held at 0 V through the ramp.
     - ``make crossings``; the results are in the note "Crossings"

Review of the trim register and its flow
----------------------------------------

The register, its testbench, its flow and the trim-write bench were read, and run with slips
planted by hand (a falling-edge register, swapped and stuck bits, a synchronous reset, a missing
wr_en, other reset values) and with the flow's minimum input delay swept. Each case below held for
the first version, and the fix is in the present one. The failing cases were run on commit c038794
(``signoff sim`` of logic, flow and trim_write, and OpenSTA on the flow's routed register). The
figures in the fix column come from ``python3 benches/logic.py`` (RTL) and ``signoff sim
signoff/anira.toml trim_write --corner tt`` (extracted core) in scratch copies of the files of
commit 74b5e18, each with its slip applied.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A register written on the falling clock edge passed the testbench, the flow and the
       trim-write bench, because the testbench changed its inputs and checked on the falling edge,
       and wr_en fell with the clock in the trim-write bench.
     - risks a row
     - Inputs change a quarter period after the falling edge and are checked 1 ns after the
       rising edge, one case puts new data on the bus just after a rising edge and expects the
       falling edge to leave the code alone, and wr_en falls 5 ns after the clock. The
       falling-edge register now gives 259 failures.
     - ``logic``; the planted fault ``trim_falling_edge``
   * - Hold at the bus inputs was met only by a minimum input delay of 1 ns, which nothing backed.
       With 0.1 ns, the kit's fastest flip-flop clock-to-output, hold read -0.17 ns at fast.
     - risks a row
     - The minimum is 0.1 ns, with its reason in the constraints, and the flow repairs hold
       against it.
     - ``flow_hold_slow`` and ``flow_hold_fast``
   * - The testbench never drove an unknown input, so it could not show that reset clears an
       unknown code written through the bus.
     - minor
     - An edge with wr_en unknown is followed by a reset that must give code 32 with no unknown
       bit.
     - ``logic_reset``
   * - The trim-write bench could not see swapped trim lines among TRIM0 to TRIM4, or a register
       that ignores wr_en, because codes 0, 63 and 32 have equal low bits and every edge wrote.
     - minor
     - Codes 25, 42 and 20 follow, which give each line its own pattern, and an edge with wr_en
       low and the code's complement on the bus comes between writes. TRIM1 and TRIM3 swapped at
       the register now read 21 mV off the tap.
     - ``trim_write`` and ``trim_write_crossing``
   * - The netlist in the trim-write bench is the synthesised register. The flow's routed copy
       adds port buffers, a clock buffer and hold delay cells.
     - minor
     - Kept. TRIM is static when VREF is read, and the added cells change only edge times.
       The README says which netlist the bench simulates.
     - ``trim_write`` at every corner
   * - The plan had the register's gate netlist drive TRIM in the start-up bench as well. The
       start-up bench still drives TRIM from sources through 1 kohm.
     - minor
     - Kept. The start-up rows run at codes 0 and 63, which bracket every code that the
       register can hold, and TRIM is static during start-up. The register's own drive is
       simulated in the trim-write bench at every corner.
     - ``trim_write``; the VDDD-late runs in the note "Crossings"
   * - The testbench printed times in picoseconds labelled as nanoseconds.
     - minor
     - The time format is set to nanoseconds.
     - ``logic`` with a planted fault, read in its log

Review of the Verilog-A model
-----------------------------

The model, its bench, its population run and the emitter-ratio fault were read, every fitted
parameter was traced to the run it comes from, and the compiled model was run against the
transistors at codes 0 and 63, at VDDA 2.7 and 3.6 V at each corner's process, in AC into the
10 pF load, at low VDDA and at trim levels near the threshold. The model held within 0.30 mV of
the transistors in every DC case from -40 to 125 C, and the patched core still matched in LVS with
seven Q2. Each case below held for the first version of the model. These figures come from
``signoff sim signoff/anira.toml model`` at each corner on commit 88e0aab (extracted core) and from
the review's own ngspice runs of the compiled model outside signoff. Which core netlist those own
runs used was not recorded, and their scripts were not kept.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The supply response was fitted at code 32 only. The transistors' DC transfer grows in a
       straight line with the code (4.44, 6.40 and 8.28 uV/V at codes 0, 32 and 63 at tt), so the
       model was 3.2 dB pessimistic at code 0 and 2.25 dB optimistic at code 63, and 4 dB
       optimistic at 20 MHz and code 63.
     - minor
     - The supply AC is run at codes 0, 32 and 63 and fitted at codes 0 and 63 on one denominator,
       with the numerator in a straight line with the code. The note "Model supply response
       fitted at one code" gives the figures.
     - ``model.psrr_error_db``, printed at every corner
   * - A card with a misnamed parameter ran, and ngspice only noted the unknown name, so the
       parameter fell back to its typical default at slow and fast.
     - minor
     - The card writer refuses any key that the model does not declare, and the defaults are
       the typical fit.
     - unit test in ``tests/test_model.py``
   * - The model has no VDDD pin. With VDDD absent the transistors rest on code 32 while the model
       reads code 0, and the transistors' input thresholds follow VDDD (0.64 V rising and 0.55 V
       falling at 1.08 V) while the model reads each pin against 0.6 V.
     - minor
     - Kept, since the model has the macro's trim pins without VDDD. The README and the
       datasheet state the limit and the thresholds.
     - none
   * - The model has no dropout. At VDDA 0.5 V it still gave 1.045 V.
     - minor
     - The README and the datasheet state that it holds from VDDA 1.5 V up (0.12 mV at code 63,
       tt, 27 C) and not below.
     - none
   * - The population took VREF's spread from 10 mismatch readings, whose sigma is known only to
       within 0.69 to 1.83 times.
     - minor
     - 30 fixed seeds, as for the offset row. V0's sigma came out at 21.1 mV, and every one of
       the 1,000 parts at each corner trimmed.
     - ``make population``; the note "Model population"

Review of the whole landed reference
------------------------------------

With every locked row met and the core drawn, the landed reference was read and simulated again:
the loop and the offset over 20 to 100 mismatch samples, the supply rejection against frequency,
and the plan for the power-down mode. Each case below held for the first circuit, and the fix is
in the second one. Figures without another source are from the spec check of ``signoff run
signoff/anira.toml`` in a clean clone of commit 99185fe (extracted core, the other blocks as
schematics).

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - After one trim at 27 C an offset leaves about 24 ppm/C of drift per mV. The amplifier's
       design sigma from the kit's mismatch cards was 0.32 mV (pair 0.25, mirror 0.18, top sources
       0.08 mV), and 100 samples gave 0.31 to 0.34 mV. Its comments claimed 0.18 mV and weak
       inversion. The model population reached 39.6 ppm/C at slow in 1,000 parts.
     - risks the drift row in production
     - An input pair of 8 x 50u/6u a side (2,400 um2) and a 16u/60u mirror, with the budget
       worked beside the devices from the kit's mismatch figures and the gm ratios of the tt
       operating point: pair 0.13, mirror 0.10, top sources 0.05, the rest 0.02 mV, 0.17 mV in
       all. 100 samples give 0.159 mV. The model population's worst drift in 1,000 parts is
       17.3, 20.2 and 19.4 ppm/C at tt, slow and fast (note "Model population").
     - ``amp_offset_yield`` (100 samples at tt, 0.25 mV); ``amp_offset``; ``make population``
   * - The tail was copied from Q1's VBE by one npn13G2 and spread 18 % (4.11 +/- 0.73 uA at tt).
       The crossover followed it down to 186 kHz at slow, code 63.
     - risks the project's crossover row
     - A replica of the Q2 branch, six npn13G2 units on VB over a copy of R1, carries 0.91 of the
       branch current. 30 samples at tt gave 4.39 +/- 0.25 uA in the tail (5.7 %, from a scratch
       op deck of the whole macro on the bias commit ad6b02c). Eight units, as first planned,
       cost the crossover at slow (note "Crossover lost with the degenerated bias copy").
     - ``loop_crossover_mismatch`` and ``phase_margin_mismatch``, 20 samples at slow and fast,
       codes 0 and 63 (lowest 280 kHz and 64.3 deg)
   * - At fast M5 sat 57 mV and M8c 104 mV above saturation, and the DC loop gain was 83.3 dB. Rz
       (5.2 kohm) was below 1/gm of Mout (17.9 kohm), so its zero was in the right half-plane,
       against its comment.
     - minor
     - 16u wide NMOS cascodes, a second cascode M6b that shares VG's drain voltage with M6 (impact
       ionization in M6 alone held the gain near 86 dB), and a new vnc diode. The least margin is
       104 mV (M8c, fast, 3.6 V) over the corners and crossings in the note "Amplifier operating
       point". The DC loop gain is 110 dB or more. The Miller capacitor and Rz are gone (next
       case), and the comment with them.
     - ``loop_dc_gain`` (90 dB), every corner, codes 0 and 63; ``scripts/operating_point.py``
   * - PSRR into 10 pF fell to 14.7 dB near 460 kHz at every corner, because the Miller capacitor
       held VG to VTOP and about 17 % of a supply tone reached Mout's gate.
     - product weakness
     - The dominant pole is Cs (8.2 pF) from VG to VDDA through Rs (13 kohm), whose zero near
       1.3 MHz offsets the pole of the 10 pF behind the tap. Returning the Miller current into the
       folding node, as first planned, lifted the PSRR but left 40 to 50 deg of margin (note
       "Miller current into the folding node"). That lifted the least PSRR from 10 kHz to 5 MHz
       to 33.4 dB beside the first bias copy, but beside the replica copy it is 27.6 dB at
       fast, so the row stands open (note "Mid-band supply rejection lost with the replica
       bias").
     - ``psrr_midband`` (30 dB), every corner, codes 0 and 63
   * - In power-down VG goes to VDDA, so the start-up's sense carries nothing, its kick goes high
       and its pull-down fights the pull-up on VG.
     - blocks the power-down mode
     - The kick is NOR(sense, pd), a static gate that keeps no state, so the start-up pulls VG as
       soon as PD falls. The VG pull-up sits in bg_startup. Wake is 34.2 us at most, after PD of
       1 us, 100 us and 300 us and with PD held through the VDDA ramp.
     - ``wake`` and ``pd_current``; the planted fault ``startup_kick_held.patch`` (``wake``)
   * - Each level shifter's VDDD-absent detector drew about 28 nA with VDDD up, so seven would
       draw 0.2 uA in power-down against a 10 nA budget.
     - blocks the power-down current row
     - One shared detector (``bg_vddd_detect``) whose pull-up is a stack of four PMOS, each in
       its own well, so it carries leakage with VDDD present (note "Shared VDDD detector that did
       not return"). In power-down VDDA draws 3.73 nA at tt, and 28.2 to 28.9 nA at fast in
       ``signoff sim signoff/anira.toml powerdown --corner fast --at code=0,63`` on commit
       62c5ef8.
     - ``pd_current`` (10 nA at tt); ``vddd_late`` at tt, slow, fast and slow with 3.6 V
   * - The specification asks for a script of our own that measures LU.b and the wide-line
       spacing.
     - considered, not adopted
     - Sign-off runs the kit's DRC decks on every drawn block, and their latch-up and metal rules
       judge both. The project writes no check that sign-off makes, and the README says so.
     - sign-off's drc on the drawn core

Review of the second circuit
----------------------------

The second circuit (the larger input pair, Cs through Rs from VG to VDDA, the replica bias copy on
VB, power-down) was read and simulated on the extracted core: the loop broken at VTOP at slow and
fast, the supply path probed node by node at fast and code 0, and the power-down bench at tt. Each
case below held for that circuit. Figures without another source are from ``signoff sim
signoff/anira.toml loop`` on commit 2295a5c and ``signoff sim signoff/anira.toml psrr`` on commit
7bcabf7, at tt, slow and fast, codes 0 and 63 (extracted core, the other blocks as schematics). The
figures of the fixes for the loop are from ``signoff sim signoff/anira.toml loop --samples 20`` and
``psrr`` on commit 9f25a2b at the same corners and codes.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The least PSRR from 10 kHz to 5 MHz is 27.6 dB at fast, code 0 (26.0 dB at 2.7 V), at
       1.2 MHz. The return ratio's phase reaches -180 deg at 1.53 to 1.70 MHz with only 10.1 dB
       of gain margin, so the closed loop peaks there and lifts the supply onto VTOP.
     - risks the project's mid-band row
     - The loop bench prints the gain margin, now 20.1 dB or more at every corner and code and
       19.2 dB or more over 20 mismatch samples, so the peaking is gone. The least PSRR is still
       under 30 dB (24.2 dB at fast, code 63, near 1.3 MHz), because Rs, which holds the margin at
       code 63, lets the supply move Mout's gate (note "Mid-band supply rejection traded for phase
       margin"). Five further trials are recorded, and the PSRR rows stand in the pending list.
     - ``loop_gain_margin`` (15 dB); ``psrr_midband`` and ``psrr_midband_crossing`` (30 dB)
   * - About 60 % of the loop's gain at the crossover runs through the bias block. With vpb held to
       VDDA by 1 uF, the margin moves by up to 22.1 deg (slow, code 63) and the crossover there
       falls from 291 to 182 kHz.
     - risks the loop rows once the amplifier is drawn
     - The bias copy's bases sit on VA, which moves a third as far as VB, behind 0.65 Mohm and
       4.5 pF (a pole near 54 kHz). Holding vpb now moves the margin by 4.2 deg or less (4.5 deg in
       the worst mismatch sample). A resistor into vpb had lost the operating point, and the cause
       is recorded (note "Operating point lost behind the vpb filter"). The filter slows the
       start-up and the recovery after the 10 pF dip, which still meet their limits (note "Loop").
     - ``loop_bias_independence`` (5 deg), printed by the loop bench with vpb held in the same
       sample
   * - PD's level shifter rested low while VDDD was absent, so a microcontroller that gates its
       core supply kept the reference running at 22 uA.
     - product weakness
     - PD's shifter rests high, so the macro stays powered down until VDDD is up and PD is driven
       low. With VDDD held at 0 V through the ramp, VDDA draws 3.56 nA at tt 20 to 30 us after the
       ramp and VREF is at most 0.40 mV from its end, and the wake after VDDD arrives is 36.3 us
       at tt and 52.8 us at slow in the CI run on commit 0b787b9 (note "Power-down"). The case
       of VDDD falling while the reference runs is not in the bench, because ngspice stalls at the
       detector's switch-over, and stands in the pending list.
     - ``pd_current``, ``pd_vref`` and ``wake`` with the VDDD-absent case; ``vddd_late`` in the
       crossings
   * - The power-down bench ran 1.2 ms on a 20 ns step ceiling, 8 minutes at tt and 20 at fast, and
       the kick fault reran it at every corner and code in series. CI took 75 minutes.
     - risks CI's time limit
     - Five short transients, each from its own starting state, on a 0.2 us ceiling (0.1 us on
       the run with VDDD absent). The long power-down starts from the operating point with PD
       high, and the kick pulls Cs instead of VG, where it chattered in every wake (note "Start-up
       kick chattering on VG"). One run took 111 s at tt on an idle core, against 167 s before
       (note "Power-down"). The kick fault still fails ``wake``. The clean-clone CI run on commit
       0b787b9 took 45 minutes, 15 of them in the fault check, with helpers' work on the machine.
     - the bench's run time; CI's time in the README
   * - Quieting the bias takes about half of the loop's gain at the crossover with it: with vpb held
       the crossover at slow, code 63 is 182 kHz.
     - risks the crossover rows
     - Cs fell from 8.2 to 5.6 pF, so the amplifier alone crosses at 238 kHz at slow, code 63 with
       vpb held, and the loop at 243 kHz (229.7 kHz over 20 mismatch samples). Rs rose from 13 to
       52 kohm to hold the margin at fast, code 63 (56.1 deg, 55.8 deg over the samples). Every
       trial reports its crossover (note "Loop").
     - ``loop_crossover`` and ``loop_crossover_mismatch``
   * - With PD resting high, no bench dropped VDDD while the reference ran, and the detector
       returned at slow and 2.7 V only at VDDD = 0 V and after about 100 us.
     - risks the power-down mode
     - The level and time at which the macro powers down are measured at every corner and
       stated in the datasheet (0.34 to 0.57 V, 1.1 to 1.8 us after a 1 us fall, about 110 us at
       slow with 2.7 V). The standby case itself stands in the pending list.
     - ``vddd_late`` in the crossings (note "Power-down")
   * - The calibration predated the bias copy's bases moving to VA, so slow trimmed to -3.24 mV
       from the present magic voltage.
     - blocks a row
     - ``make magic`` rerun. A bench finds Vmagic on the netlist under test.
     - ``magic_calibration``; fault ``stale_calibration``
