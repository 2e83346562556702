Anira start-up with VDDD absent through the VDDA ramp
.include ../spice/anira.spice
.param code=0
.include nodeset.spice

* SUPPLIES
* full = 0 ramps VDDA in 10 us from 0 V, full = 1 starts from the operating point at full VDDA
.param full=0
Vdd vdd_source 0 pwl(0 {vdd*full} 10u {vdd})
Rdd vdd_source VDDA 10

* VDDD goes from vddd_start to vddd_end between vddd_edge and vddd_edge + vddd_slope
.param vddd_start=0 vddd_end=1 vddd_edge=150u vddd_slope=1u
Vddd VDDD 0 pwl(0 {vddd*vddd_start} {vddd_edge} {vddd*vddd_start} {vddd_edge+vddd_slope} {vddd*vddd_end})

* TRIM DRIVERS
* The register that drives the pins sits on VDDD, so the pins follow it.
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Et0 trim0_source 0 VDDD 0 {bit(0)}
Et1 trim1_source 0 VDDD 0 {bit(1)}
Et2 trim2_source 0 VDDD 0 {bit(2)}
Et3 trim3_source 0 VDDD 0 {bit(3)}
Et4 trim4_source 0 VDDD 0 {bit(4)}
Et5 trim5_source 0 VDDD 0 {bit(5)}
Rt0 trim0_source TRIM0 1k
Rt1 trim1_source TRIM1 1k
Rt2 trim2_source TRIM2 1k
Rt3 trim3_source TRIM3 1k
Rt4 trim4_source TRIM4 1k
Rt5 trim5_source TRIM5 1k
Vpd pd_source 0 0
Rpd pd_source PD 1k

* DEVICE
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira
Cload VREF 0 10p

* CODE
* carries the code into the control section, which compares VREF with tap 0 or tap 63
Vcode code_level 0 {code}

.control
save v(VREF) v(VDDD) v(VDDA) v(xdut.pd_a) v(xdut.tap0) v(xdut.tap63) v(code_level) i(Vdd)

* VDDD LATE
* The operating point at VDDA = 0 V is all zeros, so the hints do no harm here. A 20 ns step
* ceiling: with larger steps Q1 stopped the first version of this run in the ramp at slow and when
* VDDD rose at fast.
tran 0.1u 250u 0 20n

* VDDD ABSENT
* PD rests high, so VREF is pulled to VSSA and the supply current is the power-down current
let vref_distance = abs(v(VREF))
meas tran vref_rest max vref_distance from=100u to=145u
meas tran idd_rest avg i(Vdd) from=100u to=145u
let rest_vref_mv = vref_rest * 1000
let idd_rest_na = -idd_rest * 1e9

* VDDD PRESENT
let selected = (v(code_level) eq 0) * v(xdut.tap0) + (v(code_level) eq 63) * v(xdut.tap63)
let error_code = abs(v(VREF) - selected)
meas tran code_error find error_code at=245u
let code_error_mv = code_error * 1000
print rest_vref_mv idd_rest_na code_error_mv

* SLOW VDDD FALL
* A DC sweep of VDDD downward from the running reference, each point starting from the one before,
* so that the detector's keeper keeps its state. The level at which pd_a crosses half of VDDA is
* where the macro powers down once VDDD has fallen slowly.
alterparam full=1
alterparam vddd_start=1
alterparam vddd_edge=10u
reset
dc Vddd 1.4 0 -5m
let pd_ratio = v(xdut.pd_a) / v(VDDA)
meas dc fall_vddd find v(VDDD) when pd_ratio=0.5 rise=1
let detect_level_v = fall_vddd
print detect_level_v

* 1 US VDDD DROP
* A 20 ns step ceiling: coarser steps stopped the run with "Timestep too small" at the detector's
* flip, or delayed the flip.
alterparam vddd_end=0
reset
tran 0.1u 160u 0 20n
let pd_ratio = v(xdut.pd_a) / v(VDDA)
meas tran drop_time when pd_ratio=0.5 rise=1
let detect_drop_us = (drop_time - 10u) * 1e6
print detect_drop_us
.endc
.end
