# Anira

Anira is a trimmed bandgap reference macro on IHP SG13G2. It sets the full scale of a
microcontroller's on-chip ADC from the analog supply (VDDA, 2.7 to 3.6 V), and holds its output
within 40 ppm/C from -40 to 125 C after a single trim at 27 C. The core is a self-biased Kuijk cell.
Two branches of diode-connected npn13G2 at an 8:1 emitter ratio are servoed through rppd resistors
by a two-stage Miller-compensated amplifier. The amplifier's bias is a copy of Q1's PTAT current,
taken by an npn13G2 whose base sits on Q1's diode, so no bias path runs back from the amplifier's
output. VREF is taken from one of 64 taps on the Q1 branch's resistor, selected by a 6-bit trim
code through switches that carry no current.

With the kit's npn13G2 model, the voltage at which the temperature slope is flat (the magic
voltage) is 1.043 V, not the 1.2 V of the class name. The production trim brings every part to it.

The whole macro is transistors on the kit's devices (sg13_hv MOS, npn13G2, rppd and cap_cmim, and
sg13_lv MOS in the trim inputs). The core (bg_core, the npn13G2 array and the ratio resistors) is
drawn, clean in the kit's DRC and matched by LVS, and its extraction stands in for its schematic in
every simulation of the sign-off. The other blocks are schematics with estimated wire loads.

## Block diagram

```
                 VDDA
   ┌──────────────┬──────────────────┐
   │              │                  │
 bg_startup     bg_bias            bg_amp
 pulls VG low   copies Q1's        PMOS pair, cascoded top sources,
 until Mout     current into the   folded cascode, Cc + Rz to VTOP,
 conducts       tail, vpb, vpc     Cs to VDDA
   │            and vnc            Mout ─────────────────────► VTOP
   │              ▲ VA               ▲ VA          ▲ VB         │
   └──── VG ──────┼──────────────────┤             │            │
                  └───────────── bg_core: R2A with 64 taps ─────┤
                                           and Q1 (1 unit)      │
                                           R2B, R1 and Q2 (8 units)

 TRIM[5:0] ─► 6 × bg_level_shifter ─► 2 × bg_decoder ─► bg_trim_switches ─► VREF
  (VDDD)       (VDDD to VDDA)         (3 to 8 each)     (64 fine, 8 coarse gates on the taps)
```

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDDA | supply | 2.7 to 3.6 V | analog supply, 22.0 uA at 3.3 V and 27 C |
| VSSA | ground | 0 V | analog ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | supply of the trim inputs; may come up after VDDA |
| TRIM[5:0] | input | VDDD logic | static trim code; code 32 is selected while VDDD is absent |
| VREF | output | 0.88 to 1.18 V over the code range and corners, 1.043 V trimmed | an unbuffered tap, for a capacitive load of 10 pF and no DC load |

The figures in this section are from the sign-off run named under Results. VREF has a source
resistance of 34 to 63 kohm, depending on code and corner (36, 55 and 57 kohm at codes 63, 32 and 0
at 27 C). After an emptied 10 pF array is put back beside the 10 pF load, VREF
first drops by about half and then returns within 0.1 % in 20 us at the worst corner and code. The
limit that the project holds it to is 35 us. A converter that samples VREF more often needs a
buffer or a reservoir capacitor of its own.

## Results

Every figure below is from `signoff run signoff/anira.toml` (SIGNOFF OPEN) and `signoff run
signoff/anira_core.toml` (SIGNOFF PASS) on commit dc2a604, tabled from their runs by
`scripts/results.py`. In every row the core is its extracted layout, and the other blocks are
schematics with estimated wire loads. Typical is the worst value at tt (3.3 V, 27 C) over the codes
and samples that the row runs. Worst is taken over tt, slow (ss, wcs passives, 2.7 V, -40 C) and
fast (ff, bcs passives, 3.6 V, 125 C), at codes 0 and 63 where the code matters.

| Figure | Limit | Typical | Worst | Where | Core | Status |
|---|---|---|---|---|---|---|
| trimmed VREF at 27 C and 3.3 V less the magic voltage | at least -3, at most 3 mV | 1.457 | 1.4573 | tt | extracted | met |
| trimmed VREF less the magic voltage, every mismatch sample | at least -3, at most 3 mV | 1.951 | 1.9512 | tt sample 13 | extracted | met |
| VREF at the reset code less the magic voltage, typical | at least -10, at most 10 mV | -2.043 | -2.043 | tt | extracted | met |
| VREF at the reset code less the magic voltage, inside the trim range | at least -40, at most 40 mV | -2.043 | -5.7672 | fast | extracted | met |
| box-method drift after trim, -40 to 125 C | at most 40 ppm/C | 10.97 | 11.199 | fast | extracted | met |
| box-method drift after trim, every mismatch sample | at most 60 ppm/C | 19.51 | 19.511 | tt sample 3 | extracted | met (stretch) |
| PSRR at DC | at least 55 dB | 81.62 | 71.541 | fast code=63 | extracted | met |
| VREF peak deviation under 100 mV, 20 MHz supply ripple through 10 ohm, 10 pF load | at most 10 mV | 2.234 | 2.2342 | tt code=63 | extracted | met |
| supply current, from a transient | at most 40 uA | 22 | 22 | tt | extracted | met |
| loop phase margin into 10 pF | at least 50 deg | 71.92 | 66.116 | fast code=0 | extracted | met |
| time from the start of a 10 us supply ramp until VREF stays within 0.1 % | at most 100 us | 29.86 | 32.822 | slow code=0 | extracted | met |
| lowest VREF at the end of the start-up runs, no zero-current lock | at least 0.8, at most 1.4 V | 0.9294 | 0.88375 | fast code=0 | extracted | met |
| largest collector-emitter voltage of any npn13G2, start-up included | at most 1.4 V | 0.9154 | 0.93696 | slow code=63 | extracted | met |
| error amplifier input offset, sigma over mismatch samples | at most 0.5 mV |  | 0.36502 | tt, sigma of 30 samples | extracted | met |
| integrated output noise 10 Hz to 100 kHz, estimated from .noise | at most 150 uV | 101.3 | 116.71 | fast | extracted | met (stretch) |
| Verilog-A model against the transistors, trimmed VREF from -40 to 125 C | at most 1 mV |  |  |  |  | not measured |
| self-checking bench failures | at most 0  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0  |  |  |  |  | not measured |
| routing violations of the trim logic | at most 0  |  |  |  |  | not measured |
| setup slack at the slow corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| setup slack at the fast corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| hold slack at the slow corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| hold slack at the fast corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| spread of the end values of the three start-up runs, so that no run may end on a wrong level | at most 0.1 % | 0 | 0 | tt code=0 | extracted | met |
| VREF less the selected tap after the powered macro is written 32, 0, 63 and 32 | at most 1 mV | 0.002013 | 0.0029077 | fast | extracted | met |
| as trim_write, at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V | at most 1 mV |  | 0.0014854 | slow vdd=3.6 | extracted | met |
| time for VREF to return within 0.1 % after an emptied 10 pF array is put back, the datasheet's figure | at most 35 us | 16.83 | 19.707 | slow code=0 | extracted | met |
| PSRR at DC at ff, 125 C and VDDA 2.7 V | at least 55 dB |  | 86.006 | fast code=63 vdd=2.7 | extracted | met |
| PSRR at DC at ff, 125 C and VDDA 2.7 V, every mismatch sample | at least 55 dB |  | 84.923 | fast code=63 vdd=2.7 sample 10 | extracted | met |
| phase of the return ratio at 10 mHz, near 0 unless a loop inside the bias regenerates | at most 45 deg | 0.1548 | 0.98412 | slow code=63 | extracted | met |
| crossover of the return ratio into 10 pF | at least 200 kHz | 265.5 | 221.72 | slow code=63 | extracted | met |
| time after VDDA returns from 20 us at 1.5 V until VREF stays within 0.1 % of its value before the dip | at most 100 us | 10.37 | 11.511 | fast code=0 | extracted | met |
| PSRR at DC, on the extracted core | at least 55 dB | 81.62 | 71.541 | fast code=63 | extracted | met |

The rows from the end-value spread of the start-up runs onward, and the last row, are the
project's own. The last is the drawn core's own configuration, which also passed DRC (no
violation) and LVS (126 devices and 68 ports). The ripple is a square wave of 100 mV peak to peak
centred on the supply, with 1 ns edges. The Verilog-A model, the trim register and its flow are not
built yet, so their rows are not measured and stand, with every other open item, in
`signoff/pending`.


## Trim

The part is trimmed at 27 C, with VDDA at 3.3 V and 10 pF on VREF, by `anira.trim.trim`. The
procedure reads VREF at code 32 and predicts a code with a step scaled by that reading. It then
reads again and corrects by at most one step, and a predicted code past either end is clamped to
it. The step is 3.50 mV, so the trim reaches 86 mV on either side of the magic voltage, about 4.5
sigma of the reset code's spread over mismatch. Its calibration (Vmagic, step and D) is written by
`make magic` into `anira/magic.py`. The steps, the failure cases and the reach at each corner are
described in the note "Production trim" under `doc/`.

## Layout

The core is drawn by `layout/bg_core.py`, which places the kit's cells and PCells and draws the
wires, and takes its unit counts and sizes from the netlist generator `spice/bg_core.py`. The
5 x 5 npn13G2 array has Q1 at the centre, the eight Q2 around it and 16 dummies on the outer ring,
inside a substrate ring. The rppd units are 2 um wide. R1, R2A and R2B share one row of 53 um
units, placed symmetrically about R1, and the 6.5 um trim units fill two rows of their own, with a
dummy at each end of every row. The core measures 156.9 x 81.0 um (12,708 um2, `bg_core.area_um2`
from LVS in the run named under Results).

![bg_core layout](doc/bg_core_layout.png)

## Model

`model/anira.va` is a Verilog-A model of the macro for OpenVAF, with the macro's pins (VDDA, VSSA,
TRIM0 to TRIM5 and VREF, but no VDDD). It solves the core as the design is built. One unit
npn13G2's VBE is written against temperature and current, and Q2 is eight such units, a ratio that
the model states as a constant and never fits. R1 carries VBE1 - VBE2 less the amplifier's offset,
which is NF VT ln 8 over R1 when the branch currents are equal. R2A and R2B set the ratio of the
branch currents, and VREF is VBE1 plus the tap's share of R2A times Q1's branch current. Every
resistor has its own TC1 and TC2, and the base current of the bias block's npn is added to Q1's
branch. The amplifier's offset follows temperature. VREF follows VDDA by the DC rejection of the
transistors through one zero and two poles, and leaves through a source resistance that depends on
the code. The trim pins are read as levels against 0.6 V, so the model has no events.

The `model` bench fits every parameter at the corner it runs for, from runs that it makes itself
through the sign-off's netlist:

- Q1 alone at seven forced currents from 0.25 to 8 uA, for the VBE law and NF;
- R1 and Q2 at the same currents, for R1, with only VBE's slope taken from Q1, so the emitter ratio
  is never seen;
- the resistor chain at VA and VTOP levels, for R2A, its taps and R2B with their TCs;
- the bias block's npn on Q1's diode, for its base current;
- the whole reference, for the offset V(va) - V(vb) against temperature, the supply response from
  an AC run, and the source resistance at codes 0, 32 and 63.

No level of VREF or slope of its PTAT term is fitted from the whole reference. The bench then trims
the transistors with `anira.trim`, sweeps them from -40 to 125 C at the corner's supply, runs the
model at the same code, and prints the largest difference as `model.error_mv`, which the
specification's model_agreement row holds to 1 mV. `signoff sim signoff/anira.toml model` on the
extracted core printed 0.165 mV at tt and 0.190 mV at slow on commit 274cbb7, and 0.163 mV at fast
on commit ea5da2c, whose model differs from it only in comments. The planted fault
`tests/faults/emitter_ratio.patch` gives Q2 seven units in the netlist and the layout alike, which
LVS still matches and the bench must catch. Applied to a scratch copy with the bench and model of
commit ea5da2c and rebuilt with `make netlists layout`, it made the same command print 34.06, 33.44
and 34.36 mV at tt, slow and fast.

## Use

Simulate the whole reference at the typical corner, trim it, and print VREF before and after:

    make demo

Run the tests (the pytest suite, then `signoff run` on each configuration in `signoff/`):

    make test

`make layout` draws the core into `build/layout/bg_core.gds` and the picture in `doc/`, and
`.ci/run` runs it before the tests. Four longer runs stay outside CI:

- `make magic` reruns the typical sweep, some minutes on four cores.
- `make reach` trims parts 86 mV either side of the magic voltage at each corner's process.
- `make crossings` runs each block's shortest bench once at the crossings of the specification's
  ranges, about half an hour on five cores. Its results are in the note "Crossings" under `doc/`.
- `make population` fits the model at each corner on the extracted core and trims and sweeps 1,000
  model parts a corner. Its record is the note "Model population" under `doc/`.

## Requirements

- `signoff`, the sign-off command, which must be on PATH. Only a last line of `SIGNOFF PASS` is
  signed off.
- ngspice 45 with the OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- OpenVAF (`openvaf` on PATH), which compiles the model in every run of its bench.
- Python 3 with numpy and pytest. The specification allows scipy as well, but nothing here imports
  it.
- KLayout's Python module with the kit's PCells, for the layout. `$PYTHON_EXE` on this machine
  carries it.

`.ci/run` installs what is missing and runs `make test`.

## Tree

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top `anira.spice`; `bg_core` and `bg_trim_switches` are typed out by the scripts beside them |
| `benches/` | ngspice decks and the trim, drift and model command benches |
| `model/` | the Verilog-A model of the macro |
| `layout/` | the core's layout script |
| `anira/` | trim procedure, measurements, model fits, ngspice runner and the generated calibration |
| `scripts/` | typical sweep, trim reach, crossing runs, model population, results table and demo |
| `signoff/` | sign-off configurations, locked limits, the crossing corners and the pending list |
| `tests/` | pytest suite and the planted faults |
| `doc/` | design review, trim procedure, crossings, failure notes and the layout picture |
