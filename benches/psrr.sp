anira supply rejection
.include ../spice/anira.spice
.param code=32
.include macro.spice
.include nodeset.spice

* SUPPLY
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply VDDA 10

.control
save v(VREF)
ac dec 50 1 10meg
let psrr_db = -db(v(VREF)[0])

* MID-BAND
* Above the loop's crossover the supply reaches VREF through Mout until the 10 pF filters it.
meas ac vref_peak_db max vdb(VREF) from=10k to=5meg
let psrr_min_db = -vref_peak_db
print psrr_db psrr_min_db
.endc
.end
