Anira power-down and wake
.include ../spice/anira.spice
.param code=32
.include nodeset.spice

* SUPPLIES
* full = 1 starts from the operating point at full VDDA, full = 0 ramps VDDA from 0 V in 10 us
.param full=1
Vsupply supply 0 pwl(0 {vdd*full} 10u {vdd})
Rsupply supply VDDA 10

* VDDD steps from vddd_start to vddd_end in 1 us at vddd_edge
.param vddd_start=1 vddd_end=1 vddd_edge=1m
Vdigital VDDD 0 pwl(0 {vddd*vddd_start} {vddd_edge} {vddd*vddd_start} {vddd_edge+1u} {vddd*vddd_end})

* TRIM DRIVERS
* The register sits on VDDD, so the pins follow it.
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Etrim0 drive0 0 VDDD 0 {bit(0)}
Etrim1 drive1 0 VDDD 0 {bit(1)}
Etrim2 drive2 0 VDDD 0 {bit(2)}
Etrim3 drive3 0 VDDD 0 {bit(3)}
Etrim4 drive4 0 VDDD 0 {bit(4)}
Etrim5 drive5 0 VDDD 0 {bit(5)}
Rtrim0 drive0 TRIM0 1k
Rtrim1 drive1 TRIM1 1k
Rtrim2 drive2 TRIM2 1k
Rtrim3 drive3 TRIM3 1k
Rtrim4 drive4 TRIM4 1k
Rtrim5 drive5 TRIM5 1k

* PD DRIVER
* PD starts at pd_start, goes to pd_level at pd_rise and falls at pd_fall
.param pd_start=0 pd_level=1 pd_rise=2u pd_fall=3u
Vpd drive_pd 0 pwl(0 {vddd*pd_start} {pd_rise} {vddd*pd_start} {pd_rise+1n} {vddd*pd_level}
+ {pd_fall} {vddd*pd_level} {pd_fall+1n} 0)
Rpd drive_pd PD 1k

* DEVICE
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira
Cload VREF 0 10p

.control
* One run took 111 to 143 s at tt on an idle core.
save v(VREF) i(Vsupply)

* 1 US PULSE
* A 0.2 us step ceiling in every run but the one with VDDD absent: with 0.5 us and 1 us the solver
* stopped now and then with "Timestep too small" on the core's npn13G2 while the core came up. Each
* run from the running operating point is checked to start settled, so that a failed operating
* point cannot pass for the running reference.
tran 0.2u 103u 0 0.2u
meas tran vref_start find v(VREF) at=0
meas tran vref_before find v(VREF) at=2u
let drift = abs(vref_before - vref_start) / vref_before
let deviation = abs(v(VREF) - vref_before) / vref_before
meas tran last1 when deviation=1e-3 cross=last from=3u to=103u
meas tran end1 find deviation at=103u
let wake1 = (last1 - 3u) * 1e6
set reference = "$&vref_before" drift1 = "$&drift" wake1 = "$&wake1" end1 = "$&end1"

* 100 US PULSE
alterparam pd_fall=102u
reset
tran 0.2u 202u 0 0.2u
meas tran vref_start find v(VREF) at=0
meas tran vref_before find v(VREF) at=2u
let drift = abs(vref_before - vref_start) / vref_before
let deviation = abs(v(VREF) - vref_before) / vref_before
meas tran last2 when deviation=1e-3 cross=last from=102u to=202u
meas tran end2 find deviation at=202u
let wake2 = (last2 - 102u) * 1e6
set drift2 = "$&drift" wake2 = "$&wake2" end2 = "$&end2"

* LONG POWER-DOWN
* The operating point with PD high is the end of a power-down of any length, so the run starts
* there. The current and VREF are read over 20 us, and PD then falls.
alterparam pd_start=1
alterparam pd_rise=1u
alterparam pd_fall=20u
reset
tran 0.2u 120u 0 0.2u
meas tran idd_early avg i(Vsupply) from=0 to=10u
meas tran idd_late avg i(Vsupply) from=10u to=20u
let vref_distance = abs(v(VREF))
meas tran vref_down max vref_distance from=0 to=20u
let deviation = abs(v(VREF) - $reference) / $reference
meas tran last3 when deviation=1e-3 cross=last from=20u to=120u
meas tran end3 find deviation at=120u
let wake3 = (last3 - 20u) * 1e6
set wake3 = "$&wake3" end3 = "$&end3"
set early3 = "$&idd_early" late3 = "$&idd_late" vref3 = "$&vref_down"

* PD HIGH THROUGH THE RAMP
* This run and the next never ran before, so they are held to the value before the first pulse.
alterparam full=0
reset
tran 0.2u 120u 0 0.2u
let deviation = abs(v(VREF) - $reference) / $reference
meas tran last4 when deviation=1e-3 cross=last from=20u to=120u
meas tran end4 find deviation at=120u
let wake4 = (last4 - 20u) * 1e6
set wake4 = "$&wake4" end4 = "$&end4"

* VDDD ABSENT THROUGH THE RAMP
* PD rests high, so the current and VREF after the ramp count as power-down figures. VDDD and the
* trim pins then rise in 1 us at 40 us with PD low.
alterparam pd_start=0
alterparam pd_level=0
alterparam pd_rise=1m
alterparam pd_fall=2m
alterparam vddd_start=0
alterparam vddd_edge=40u
reset
* 0.1 us here: on 0.2 us the run stopped at tt, 1.4 us into the ramp, and on 0.15 us at fast, 1.5 us
* in, on a core npn13G2 that carries no current.
tran 0.1u 140u 0 0.1u
meas tran idd_early avg i(Vsupply) from=20u to=30u
meas tran idd_late avg i(Vsupply) from=30u to=40u
let vref_distance = abs(v(VREF))
meas tran vref_down max vref_distance from=10u to=40u
let deviation = abs(v(VREF) - $reference) / $reference
meas tran last5 when deviation=1e-3 cross=last from=40u to=140u
meas tran end5 find deviation at=140u
let wake5 = (last5 - 40u) * 1e6
set wake5 = "$&wake5" end5 = "$&end5"
set early5 = "$&idd_early" late5 = "$&idd_late" vref5 = "$&vref_down"

* FIGURES
* each tran opens a new plot, so the measures travel as variables
let wake_1us_us = $wake1
let wake_100us_us = $wake2
let wake_long_us = $wake3
let wake_ramp_us = $wake4
let wake_vddd_us = $wake5
print wake_1us_us wake_100us_us wake_long_us wake_ramp_us wake_vddd_us
let idd_pd_na = -$late3 * 1e9
let idd_absent_na = -$late5 * 1e9
let vref_pd_mv = $vref3 * 1000
let vref_absent_mv = $vref5 * 1000
print idd_pd_na idd_absent_na vref_pd_mv vref_absent_mv
compose vrefs values $vref3 $vref5
let pd_vref_mv = vecmax(vrefs) * 1000
print pd_vref_mv

* A current that rose by more than 1 % between its two windows is never taken.
let earlies = vector(2)
let earlies[0] = $early3
let earlies[1] = $early5
let lates = vector(2)
let lates[0] = $late3
let lates[1] = $late5
let rises = (earlies - lates) / abs(lates)
compose drifts values $drift1 $drift2
if vecmax(rises) <= 0.01
  let pd_idd_na = -vecmin(lates) * 1e9
  print pd_idd_na
else
  echo power-down current still rising
end
compose ends values $end1 $end2 $end3 $end4 $end5
compose wakes values $wake1 $wake2 $wake3 $wake4 $wake5
if vecmax(ends) < 1e-3 and vecmax(drifts) < 1e-5 and $reference > 0.8
  let wake_us = vecmax(wakes)
  print wake_us
else
  echo VREF did not start settled or is not back within 0.1 % at the end of a wake window
end
.endc
.end
