Anira VREF deviation under 20 MHz supply ripple
.include ../spice/anira.spice

* SUPPLIES
* 100 mV peak to peak square ripple at 20 MHz with 1 ns edges, centred on {vdd} and
* starting at 1 us. Vcentre drops by half the swing as the first edge rises, so the
* ripple adds no step to the mean supply.
Vdd vdd_dc 0 {vdd}
Vcentre vdd_mid vdd_dc pulse(0 -0.05 1u 1n 1n 1 2)
Vripple vdd_source vdd_mid pulse(0 0.1 1u 1n 1n 24n 50n)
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
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira
Cl VREF 0 10p

.include nodeset.spice

.option method=gear reltol=1e-4

.control
* Four microseconds of ripple hold the onset, which gives the peak at every corner, and most of
* the slow shift of the mean that follows it and stays below that peak.
tran 0.1n 5u 0 0.5n

* SETTLED REFERENCE
* A failed operating point falls back to a transient one, which may still be moving
* or sitting at zero current, so the two windows before the ripple must agree.
meas tran vref_early avg v(vref) from=0.2u to=0.5u
meas tran vref_before avg v(vref) from=0.7u to=1u
let drift = abs(vref_before - vref_early)

* PEAK DEVIATION
let deviation = abs(v(vref) - vref_before)
meas tran peak max deviation from=1u to=5u
let dev_mv = 1000*peak
if drift < 1e-4 and vref_before > 0.8 and vref_before < 1.4
  print dev_mv
else
  echo reference not settled before the ripple
end
.endc
.end
