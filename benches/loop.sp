Anira error amplifier loop gain at VTOP
.include ../spice/anira.spice

* TOP WIRING
.include loop_top.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rs vdd_source VDDA 10
Vddd VDDD 0 {vddd}

* TRIM CODE
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vb0 b0 0 {vddd*bit(0)}
Vb1 b1 0 {vddd*bit(1)}
Vb2 b2 0 {vddd*bit(2)}
Vb3 b3 0 {vddd*bit(3)}
Vb4 b4 0 {vddd*bit(4)}
Vb5 b5 0 {vddd*bit(5)}
Rb0 b0 TRIM0 1k
Rb1 b1 TRIM1 1k
Rb2 b2 TRIM2 1k
Rb3 b3 TRIM3 1k
Rb4 b4 TRIM4 1k
Rb5 b5 TRIM5 1k
Vpd pd_level 0 0
Rpd pd_level PD 1k

* DEVICE UNDER TEST
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF vtop_amp vtop_core vpb anira_open
Cl VREF 0 10p

* BIAS HOLD
* Open for the first sweep. The second sweep holds vpb to VDDA with 1 uF in the same run, so that
* both see the same mismatch draw.
Chold vpb VDDA 1e-18

* TIAN PROBE
* Both sources are 0 V and 0 A at DC, so the operating point is that of the closed loop.
Vi vtop_core vtop_amp dc 0 ac 1
Ii 0 vtop_core dc 0 ac 0

* The operating point near -40 C can fail without a hint.
.nodeset v(vtop_core)=1.25 v(vtop_amp)=1.25 v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.vg)={vdd-0.9}
.nodeset v(xdut.tail)=1.4 v(vpb)={vdd-0.9} v(xdut.vnc)=1.4 v(xdut.xbias.vnb)=0.9 v(xdut.vpc)={vdd-1.3}
.nodeset v(xdut.xbias.vcn)=1.5 v(xdut.xbias.cx)=0.7
.nodeset v(xdut.pd_a)=0 v(xdut.pdb_a)={vdd} v(xdut.absent)=0

.option method=gear reltol=1e-4

.control

* OPERATING POINT
* A failed operating point falls back to a transient one that can stop short of regulation.
op
let offset = abs(v(xdut.va) - v(xdut.vb))
set offset = "$&offset"

ac dec 20 10m 1g
set voltage_run = $curplot
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 10m 1g
set current_run = $curplot

* LOOP GAIN
* Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices, 2001.
* Their loop gain is the negative return ratio rr.
let vv = {$voltage_run}.v(vtop_core)
let iv = {$voltage_run}.i(vi)
let vc = v(vtop_core)
let ic = i(vi)
let tian = 2*(iv*vc - vv*ic) + vv + ic
let rr = -1/(1 - 1/tian)
let rr_db = db(rr)

* PHASE MARGIN
* The margin is taken from the principal phase at the crossing, and a reversed loop sign moves it by
* 180 deg, so a wrong sign cannot pass.
let margin = 180 + 180*ph(rr)/pi
let margin = margin - 360*(margin gt 180)

* LOW-FREQUENCY PHASE
* A loop that regenerates inside the bias leaves a right-half-plane pole and turns the sign of rr at
* DC, which puts the phase at 10 mHz near 180 deg instead of near 0.
let lf_phase_deg = abs(180*ph(rr[0])/pi)
if $offset < 5m
  meas ac ugb_hz when rr_db=0 fall=1
  meas ac pm_deg find margin when rr_db=0 fall=1
  let ugb_khz = ugb_hz / 1e3
  let dc_gain_db = rr_db[0]
  set ugb = "$&ugb_hz"
  set pm = "$&pm_deg"

* GAIN MARGIN
* The first fall of the phase through -180 deg above the crossover. Where the phase never gets
* there, the attenuation at the end of the sweep stands in.
  let beyond = (real(frequency) gt $ugb) * (margin le 0)
  if vecmax(beyond) gt 0
    meas ac f180_hz when margin=0 fall=1 from=$ugb
    set f180 = "$&f180_hz"
    meas ac rr180_db find rr_db at=$f180
    let gain_margin_db = -rr180_db
  else
    echo phase stays above -180 deg up to the end of the sweep
    let gain_margin_db = -rr_db[length(rr_db) - 1]
  end
  print ugb_khz lf_phase_deg dc_gain_db gain_margin_db

* BIAS HELD
  alter Chold 1u
  alter Vi acmag=1
  alter Ii acmag=0
  ac dec 20 10m 1g
  set held_run = $curplot
  alter Vi acmag=0
  alter Ii acmag=1
  ac dec 20 10m 1g
  let vv = {$held_run}.v(vtop_core)
  let iv = {$held_run}.i(vi)
  let vc = v(vtop_core)
  let ic = i(vi)
  let tian = 2*(iv*vc - vv*ic) + vv + ic
  let rr = -1/(1 - 1/tian)
  let rr_db = db(rr)
  let margin = 180 + 180*ph(rr)/pi
  let margin = margin - 360*(margin gt 180)
  meas ac ugb_held_hz when rr_db=0 fall=1
  meas ac pm_held_deg find margin when rr_db=0 fall=1
  let ugb_held_khz = ugb_held_hz / 1e3
  let pm_bias_shift_deg = abs($pm - pm_held_deg)
  print ugb_held_khz pm_bias_shift_deg
else
  echo not regulating: VA - VB is $offset V
end
.endc
.end
