Anira start-up with VDDD absent through the VDDA ramp
.include ../spice/anira.spice
.param code=0

* SUPPLIES
* VDDA ramps in 10 us while VDDD stays at 0 V, and VDDD comes up only at 150 us.
Vdd vdd_source 0 pwl(0 0 10u {vdd})
Rdd vdd_source VDDA 10
Vddd VDDD 0 pwl(0 0 150u 0 151u {vddd})

* TRIM DRIVERS
* The register that drives the pins sits on VDDD, so the pins follow it up.
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vt0 trim0_source 0 pwl(0 0 150u 0 151u {vddd*bit(0)})
Vt1 trim1_source 0 pwl(0 0 150u 0 151u {vddd*bit(1)})
Vt2 trim2_source 0 pwl(0 0 150u 0 151u {vddd*bit(2)})
Vt3 trim3_source 0 pwl(0 0 150u 0 151u {vddd*bit(3)})
Vt4 trim4_source 0 pwl(0 0 150u 0 151u {vddd*bit(4)})
Vt5 trim5_source 0 pwl(0 0 150u 0 151u {vddd*bit(5)})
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

.option method=gear reltol=1e-4

.control
save v(VREF) v(xdut.tap0) v(xdut.tap32) v(xdut.tap63) v(code_level) i(Vdd)
* from 0 V, as the supplies come up; no operating point
* a 20 ns step ceiling: with larger steps Q1 stops the run in the ramp at slow and when VDDD rises at fast
tran 0.1u 250u 0 20n uic

* VDDD ABSENT
* the shifters rest at the reset code, so VREF sits on tap 32 and the decoders draw no crowbar current
let error_rest = abs(v(VREF) - v(xdut.tap32))
meas tran rest_error find error_rest at=145u
meas tran idd_rest avg i(Vdd) from=100u to=145u
let rest_error_mv = rest_error * 1000
let idd_rest_ua = -idd_rest * 1e6

* VDDD PRESENT
let selected = (v(code_level) eq 0) * v(xdut.tap0) + (v(code_level) eq 63) * v(xdut.tap63)
let error_code = abs(v(VREF) - selected)
meas tran code_error find error_code at=245u
let code_error_mv = code_error * 1000
print rest_error_mv idd_rest_ua code_error_mv
.endc
.end
