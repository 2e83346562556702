trim_write
.include ../spice/anira.spice
.include ../spice/anira_trim.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source VDDA 10
Vddd VDDD 0 {vddd}

* TRIM REGISTER
* The bus signals come from 200 ohm drivers with 1 ns edges. Reset is released at 2 us. The clock
* gives an edge every 5 us: writes of 0, 63, 32, 25, 42 and 20 at 10 to 60 us, and between them
* edges with wr_en low and the written code's complement on the bus, which must not take. The last
* three codes give every bit its own pattern, so swapped trim lines show. Data changes 15 ns ahead
* of each edge, and wr_en falls 5 ns after the clock.
Vclk clk_source 0 pwl(0 0 5u 0 5.001u {vddd} 5.01u {vddd} 5.011u 0 10u 0 10.001u {vddd} 10.01u
+ {vddd} 10.011u 0 15u 0 15.001u {vddd} 15.01u {vddd} 15.011u 0 20u 0 20.001u {vddd} 20.01u {vddd}
+ 20.011u 0 25u 0 25.001u {vddd} 25.01u {vddd} 25.011u 0 30u 0 30.001u {vddd} 30.01u {vddd} 30.011u
+ 0 35u 0 35.001u {vddd} 35.01u {vddd} 35.011u 0 40u 0 40.001u {vddd} 40.01u {vddd} 40.011u 0 45u 0
+ 45.001u {vddd} 45.01u {vddd} 45.011u 0 50u 0 50.001u {vddd} 50.01u {vddd} 50.011u 0 55u 0 55.001u
+ {vddd} 55.01u {vddd} 55.011u 0 60u 0 60.001u {vddd} 60.01u {vddd} 60.011u 0 65u 0 65.001u {vddd}
+ 65.01u {vddd} 65.011u 0)
Vrst rst_source 0 pwl(0 0 2u 0 2.001u {vddd})
Ven en_source 0 pwl(0 0 9.985u 0 9.986u {vddd} 10.015u {vddd} 10.016u 0 19.985u 0 19.986u {vddd}
+ 20.015u {vddd} 20.016u 0 29.985u 0 29.986u {vddd} 30.015u {vddd} 30.016u 0 39.985u 0 39.986u
+ {vddd} 40.015u {vddd} 40.016u 0 49.985u 0 49.986u {vddd} 50.015u {vddd} 50.016u 0 59.985u 0
+ 59.986u {vddd} 60.015u {vddd} 60.016u 0)
Vd0 data0_source 0 pwl(0 0 4.985u 0 4.986u {vddd} 9.985u {vddd} 9.986u 0 14.985u 0 14.986u {vddd}
+ 24.985u {vddd} 24.986u 0 34.985u 0 34.986u {vddd} 44.985u {vddd} 44.986u 0 54.985u 0 54.986u
+ {vddd} 59.985u {vddd} 59.986u 0 64.985u 0 64.986u {vddd})
Vd1 data1_source 0 pwl(0 0 4.985u 0 4.986u {vddd} 9.985u {vddd} 9.986u 0 14.985u 0 14.986u {vddd}
+ 24.985u {vddd} 24.986u 0 34.985u 0 34.986u {vddd} 39.985u {vddd} 39.986u 0 44.985u 0 44.986u
+ {vddd} 54.985u {vddd} 54.986u 0 64.985u 0 64.986u {vddd})
Vd2 data2_source 0 pwl(0 0 4.985u 0 4.986u {vddd} 9.985u {vddd} 9.986u 0 14.985u 0 14.986u {vddd}
+ 24.985u {vddd} 24.986u 0 34.985u 0 34.986u {vddd} 39.985u {vddd} 39.986u 0 44.985u 0 44.986u
+ {vddd} 49.985u {vddd} 49.986u 0 54.985u 0 54.986u {vddd} 64.985u {vddd} 64.986u 0)
Vd3 data3_source 0 pwl(0 0 4.985u 0 4.986u {vddd} 9.985u {vddd} 9.986u 0 14.985u 0 14.986u {vddd}
+ 24.985u {vddd} 24.986u 0 34.985u 0 34.986u {vddd} 44.985u {vddd} 44.986u 0 49.985u 0 49.986u
+ {vddd} 54.985u {vddd} 54.986u 0 64.985u 0 64.986u {vddd})
Vd4 data4_source 0 pwl(0 0 4.985u 0 4.986u {vddd} 9.985u {vddd} 9.986u 0 14.985u 0 14.986u {vddd}
+ 24.985u {vddd} 24.986u 0 34.985u 0 34.986u {vddd} 44.985u {vddd} 44.986u 0 54.985u 0 54.986u
+ {vddd} 64.985u {vddd} 64.986u 0)
Vd5 data5_source 0 pwl(0 {vddd} 4.985u {vddd} 4.986u 0 14.985u 0 14.986u {vddd} 24.985u {vddd}
+ 24.986u 0 29.985u 0 29.986u {vddd} 34.985u {vddd} 34.986u 0 44.985u 0 44.986u {vddd} 54.985u
+ {vddd} 54.986u 0 64.985u 0 64.986u {vddd})
Rclk clk_source clk 200
Rrst rst_source rst_n 200
Ren en_source wr_en 200
Rd0 data0_source wr_data0 200
Rd1 data1_source wr_data1 200
Rd2 data2_source wr_data2 200
Rd3 data3_source wr_data3 200
Rd4 data4_source wr_data4 200
Rd5 data5_source wr_data5 200
Xreg VDDD 0 clk rst_n wr_en wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 anira_trim
* the register sits about 100 um from the macro's trim pins
Cw_trim0 TRIM0 0 10f
Cw_trim1 TRIM1 0 10f
Cw_trim2 TRIM2 0 10f
Cw_trim3 TRIM3 0 10f
Cw_trim4 TRIM4 0 10f
Cw_trim5 TRIM5 0 10f

* POWER-DOWN
Vpd pd_source 0 0
Rpd pd_source PD 1k

* DEVICE
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira
Cload VREF 0 10p
.include nodeset.spice

.option method=gear reltol=1e-4 noinit

.control
tran 10n 70u 0 20n

* SETTLED POINTS
* VREF is back within 0.1 mV of its tap about 2.3 us after a write, so 9.9 us is ample.
let error_tap0 = abs(v(vref) - v(xdut.tap0))
let error_tap32 = abs(v(vref) - v(xdut.tap32))
let error_tap63 = abs(v(vref) - v(xdut.tap63))
let error_tap25 = abs(v(vref) - v(xdut.tap25))
let error_tap42 = abs(v(vref) - v(xdut.tap42))
let error_tap20 = abs(v(vref) - v(xdut.tap20))
meas tran error_boot find error_tap32 at=9.9u
meas tran error_code0 find error_tap0 at=19.9u
meas tran error_code63 find error_tap63 at=29.9u
meas tran error_code32 find error_tap32 at=39.9u
meas tran error_code25 find error_tap25 at=49.9u
meas tran error_code42 find error_tap42 at=59.9u
meas tran error_code20 find error_tap20 at=69.9u

* WORST POINT
* An if chain would step over a failed measure and still print, so the maximum is
* written out and a missing measure leaves no figure.
let worst_early = (error_boot + error_code0 + abs(error_boot - error_code0)) / 2
let worst_late = (error_code63 + error_code32 + abs(error_code63 - error_code32)) / 2
let worst_pair = (error_code25 + error_code42 + abs(error_code25 - error_code42)) / 2
let worst_last = (worst_pair + error_code20 + abs(worst_pair - error_code20)) / 2
let worst_written = (worst_early + worst_late + abs(worst_early - worst_late)) / 2
let worst = (worst_written + worst_last + abs(worst_written - worst_last)) / 2
let tap_error_mv = 1000 * worst
print tap_error_mv
.endc

.end
