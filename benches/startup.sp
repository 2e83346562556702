anira start-up
.include ../spice/anira.spice
.param code=32
.include macro.spice

* SUPPLY
* ramp: supply rise time; full: 1 holds VDDA and VG at the supply from the first instant
.param ramp=10u full=0
Vsupply supply 0 pwl(0 {full*vdd} {ramp} {vdd})
Rsupply supply VDDA 10
.ic v(VDDA)={full*vdd} v(xdut.vg)={full*vdd} v(xdut.cs)={full*vdd}

.control
save v(VREF) v(xdut.va) v(xdut.xcore.vq) v(xdut.xbias.cx)

* 10 US RAMP
* a 20 ns step ceiling: with larger steps Q1 stops the run near VDDA = 0.85 V at ss with bcs passives
tran 0.1u 200u 0 20n uic
meas tran end_ramp find v(VREF) at=200u
meas tran va_ramp max v(xdut.va) from=0 to=200u
meas tran vq_ramp max v(xdut.xcore.vq) from=0 to=200u
meas tran vc_ramp max v(xdut.xbias.cx) from=0 to=200u
let deviation = abs(v(VREF) - end_ramp) / end_ramp
meas tran last_out when deviation=1e-3 cross=last
let settle_us = last_out * 1e6
set settle = "$&settle_us" end1 = "$&end_ramp" va1 = "$&va_ramp" vq1 = "$&vq_ramp" vc1 = "$&vc_ramp"

* ZERO-CURRENT STATE
* VG at VDDA and every other node at 0, so only the start-up can bring the core up
alterparam ramp=1n full=1
reset
tran 0.1u 200u uic
meas tran end_zero find v(VREF) at=200u
meas tran va_zero max v(xdut.va) from=0 to=200u
meas tran vq_zero max v(xdut.xcore.vq) from=0 to=200u
meas tran vc_zero max v(xdut.xbias.cx) from=0 to=200u
set end2 = "$&end_zero" va2 = "$&va_zero" vq2 = "$&vq_zero" vc2 = "$&vc_zero"

* 1 MS RAMP
alterparam ramp=1m full=0
reset
* a 0.2 us step ceiling: with larger steps Q1 stops the run near VDDA = 1 V with "timestep too small"
tran 1u 1.2m 0 0.2u uic
meas tran end_slow find v(VREF) at=1.2m
meas tran va_slow max v(xdut.va) from=0 to=1.2m
meas tran vq_slow max v(xdut.xcore.vq) from=0 to=1.2m
meas tran vc_slow max v(xdut.xbias.cx) from=0 to=1.2m
set end3 = "$&end_slow" va3 = "$&va_slow" vq3 = "$&vq_slow" vc3 = "$&vc_slow"

* FIGURES
* each tran opens a new plot, so the measures travel as variables
let ends = vector(3)
let ends[0] = $end1
let ends[1] = $end2
let ends[2] = $end3
* the bias block's copy of Q1 has its collector on cx, every other npn13G2 is diode-connected
compose stress values $va1 $va2 $va3 $vq1 $vq2 $vq3 $vc1 $vc2 $vc3
let settle_us = $settle
let vref_end_v = vecmin(ends)
let vref_spread_pct = (vecmax(ends) - vecmin(ends)) / vecmax(ends) * 100
let vce_max_v = vecmax(stress)
print settle_us vref_end_v vref_spread_pct vce_max_v
.endc
.end
