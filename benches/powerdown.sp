Anira power-down and wake
.include ../spice/anira.spice
.param code=32

* SUPPLIES
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDDA 10
Vdigital VDDD 0 {vddd}

* TRIM DRIVERS
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vtrim0 drive0 0 {vddd*bit(0)}
Vtrim1 drive1 0 {vddd*bit(1)}
Vtrim2 drive2 0 {vddd*bit(2)}
Vtrim3 drive3 0 {vddd*bit(3)}
Vtrim4 drive4 0 {vddd*bit(4)}
Vtrim5 drive5 0 {vddd*bit(5)}
Rtrim0 drive0 TRIM0 1k
Rtrim1 drive1 TRIM1 1k
Rtrim2 drive2 TRIM2 1k
Rtrim3 drive3 TRIM3 1k
Rtrim4 drive4 TRIM4 1k
Rtrim5 drive5 TRIM5 1k

* PD DRIVER
* held = 0: pulses of 1 us at 100 us and 100 us at 250 us, then power-down from 500 to 800 us
* held = 1: PD high from the first instant, through the VDDA ramp, until 100 us
.param held=0
Vpulses drive_pd pd_held pwl(0 0 100u 0 100.001u {vddd*(1-held)} 101u {vddd*(1-held)} 101.001u 0
+ 250u 0 250.001u {vddd*(1-held)} 350u {vddd*(1-held)} 350.001u 0
+ 500u 0 500.001u {vddd*(1-held)} 800u {vddd*(1-held)} 800.001u 0)
Vheld pd_held 0 pwl(0 {vddd*held} 100u {vddd*held} 100.001u 0)
Rpd drive_pd PD 1k

* DEVICE
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira
Cload VREF 0 10p

.control
save v(VREF) i(Vsupply)

* PULSES AND LONG POWER-DOWN
* from 0 V, as the supplies come up; no operating point
* a 20 ns step ceiling: with larger steps Q1 stops the run in the ramp at slow
tran 0.1u 950u 0 20n uic
meas tran vref_before avg v(VREF) from=90u to=100u
let deviation = abs(v(VREF) - vref_before) / vref_before

* Each wake is the last exit from 0.1 % before the next PD edge, and VREF must be inside at that
* point, or the crossing means nothing.
meas tran last_short when deviation=1e-3 cross=last from=101u to=245u
meas tran end_short find deviation at=245u
meas tran last_mid when deviation=1e-3 cross=last from=350u to=495u
meas tran end_mid find deviation at=495u
meas tran last_long when deviation=1e-3 cross=last from=800u to=950u
meas tran end_long find deviation at=950u
let wake_short = (last_short - 101u) * 1e6
let wake_mid = (last_mid - 350u) * 1e6
let wake_long = (last_long - 800u) * 1e6

* The current is read over the last 100 us of the long power-down, and only if it is no larger than
* over the 100 us before, so a current still rising is never taken. A current still falling is read
* high. The figure includes the rshunt that the sign-off puts on every node, which at leakage level
* is a large share of it.
meas tran idd_early avg i(Vsupply) from=600u to=700u
meas tran idd_late avg i(Vsupply) from=700u to=800u
let vref_distance = abs(v(VREF))
meas tran vref_down max vref_distance from=600u to=800u
let idd_na = -idd_late * 1e9
let idd_rise = (idd_early - idd_late) / abs(idd_late)
set reference = "$&vref_before" idd = "$&idd_na" rise = "$&idd_rise" vref_pd = "$&vref_down"
set wake1 = "$&wake_short" wake2 = "$&wake_mid" wake3 = "$&wake_long"
set end1 = "$&end_short" end2 = "$&end_mid" end3 = "$&end_long"

* PD HIGH THROUGH THE RAMP
* This run is held to the value before the first pulse, as it never ran before power-down.
alterparam held=1
reset
tran 0.1u 250u 0 20n uic
let deviation = abs(v(VREF) - $reference) / $reference
meas tran last_ramp when deviation=1e-3 cross=last from=100u to=250u
meas tran end_ramp find deviation at=250u
let wake_ramp = (last_ramp - 100u) * 1e6
set wake4 = "$&wake_ramp" end4 = "$&end_ramp"

* FIGURES
* each tran opens a new plot, so the measures travel as variables
compose ends values $end1 $end2 $end3 $end4
compose wakes values $wake1 $wake2 $wake3 $wake4
let wake_1us_us = $wake1
let wake_100us_us = $wake2
let wake_long_us = $wake3
let wake_ramp_us = $wake4
print wake_1us_us wake_100us_us wake_long_us wake_ramp_us
let pd_vref_mv = $vref_pd * 1000
print pd_vref_mv
let idd_rise = $rise
if idd_rise <= 0
  let pd_idd_na = $idd
  print pd_idd_na
else
  echo power-down current still rising, by $rise of its value
end
if vecmax(ends) < 1e-3
  let wake_us = vecmax(wakes)
  print wake_us
else
  echo VREF is not back within 0.1 % at the end of a wake window
end
.endc
.end
