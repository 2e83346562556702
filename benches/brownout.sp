Anira recovery from a supply brown-out
.include ../spice/anira.spice
.param code=32
.include macro.spice
.include nodeset.spice

* SUPPLY
* VDDA falls to 1.5 V over 1 us at 60 us, stays there for 20 us and is back at 82 us. The trim pins
* step from 0 in the first nanosecond, and at ff with wcs passives and code 63 VREF was still 0.15 mV
* off 15 us later, so the dip waits for 60 us.
Vsupply supply 0 pwl(0 {vdd} 60u {vdd} 61u 1.5 81u 1.5 82u {vdd})
Rsupply supply VDDA 10

.control
save v(VREF)
tran 20n 240u

* SETTLED REFERENCE
meas tran vref_early avg v(VREF) from=50u to=55u
meas tran before avg v(VREF) from=55u to=60u
meas tran after find v(VREF) at=240u
let drift = abs(before - vref_early) / before

* RETURN
let deviation = abs(v(VREF) - before) / before
meas tran last_out when deviation=1e-3 cross=last
let recovery_us = (last_out - 82u) * 1e6
* The last crossing is the return only if VREF was settled before the dip and ends inside the band.
if drift < 1e-4 and abs(after - before) / before < 1e-3
  print recovery_us
else
  echo VREF was not settled before the dip or has not come back within 0.1 % by 240 us
end
.endc
.end
