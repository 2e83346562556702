trim_write
.include ../spice/anira.spice
.include ../spice/anira_trim.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source VDDA 10
Vddd VDDD 0 {vddd}

* TRIM REGISTER
* The bus signals come from 200 ohm drivers with 1 ns edges. Reset is released at 2 us, and the
* clock gives one edge for each write: 0 at 10 us, 63 at 20 us and 32 at 30 us.
Vclk clk_source 0 pwl(0 0 10u 0 10.001u {vddd} 10.01u {vddd} 10.011u 0
+ 20u 0 20.001u {vddd} 20.01u {vddd} 20.011u 0 30u 0 30.001u {vddd} 30.01u {vddd} 30.011u 0)
Vrst rst_source 0 pwl(0 0 2u 0 2.001u {vddd})
Ven en_source 0 pwl(0 0 9.99u 0 9.991u {vddd} 10.01u {vddd} 10.011u 0
+ 19.99u 0 19.991u {vddd} 20.01u {vddd} 20.011u 0 29.99u 0 29.991u {vddd} 30.01u {vddd} 30.011u 0)
* data changes 15 ns ahead of each edge: bits 0 to 4 are high for 63 only, bit 5 for 63 and 32
Vlow low_source 0 pwl(0 0 19.985u 0 19.986u {vddd} 29.985u {vddd} 29.986u 0)
Vhigh high_source 0 pwl(0 0 19.985u 0 19.986u {vddd})
Rclk clk_source clk 200
Rrst rst_source rst_n 200
Ren en_source wr_en 200
Rd0 low_source wr_data0 200
Rd1 low_source wr_data1 200
Rd2 low_source wr_data2 200
Rd3 low_source wr_data3 200
Rd4 low_source wr_data4 200
Rd5 high_source wr_data5 200
Xreg VDDD 0 clk rst_n wr_en wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 anira_trim
* the register sits about 100 um from the macro's trim pins
Cw_trim0 TRIM0 0 10f
Cw_trim1 TRIM1 0 10f
Cw_trim2 TRIM2 0 10f
Cw_trim3 TRIM3 0 10f
Cw_trim4 TRIM4 0 10f
Cw_trim5 TRIM5 0 10f

* DEVICE
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF anira
Cload VREF 0 10p
.include nodeset.spice

.option method=gear reltol=1e-4 noinit

.control
tran 10n 40u 0 20n

* SETTLED POINTS
* VREF is back within 0.1 mV of its tap about 2.3 us after a write, so 9.9 us is ample.
let error_tap0 = abs(v(vref) - v(xdut.tap0))
let error_tap32 = abs(v(vref) - v(xdut.tap32))
let error_tap63 = abs(v(vref) - v(xdut.tap63))
meas tran error_boot find error_tap32 at=9.9u
meas tran error_code0 find error_tap0 at=19.9u
meas tran error_code63 find error_tap63 at=29.9u
meas tran error_code32 find error_tap32 at=39.9u

* WORST POINT
* An if chain would step over a failed measure and still print, so the maximum is
* written out and a missing measure leaves no figure.
let worst_early = (error_boot + error_code0 + abs(error_boot - error_code0)) / 2
let worst_late = (error_code63 + error_code32 + abs(error_code63 - error_code32)) / 2
let worst = (worst_early + worst_late + abs(worst_early - worst_late)) / 2
let tap_error_mv = 1000 * worst
print tap_error_mv
.endc

.end
