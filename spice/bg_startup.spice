.subckt bg_startup vdda vssa vg cs pd pdb

* CURRENT SENSE
* half a copy of Mout, about 4 uA when the core runs, against a 1 uA sink; a starved state in which
* Mout carries a few percent of its current must not release the pull-down
XMs sense vg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* two 0.45u / 70u in series: a weak sink that stays on from the first volt of VDDA
XMw1 sense vdda w1 vssa sg13_hv_nmos w=0.45u l=70u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMw2 w1 vdda vssa vssa sg13_hv_nmos w=0.45u l=70u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* KICK, NOR OF SENSE AND PD
* In power-down VG sits at VDDA and the sense carries nothing, so the kick must be held off by pd
* or the pull-down fights the pull-up on VG through Rs. The gate is static and keeps no state, so
* the kick returns as soon as pd falls.
XMipd kickp pd vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series at twice the width keep the inverter's threshold
XMip kick sense kickp vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinpd kick pd vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin kick sense vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PULL-DOWN ON CS
* The kick discharges Cs through its lower plate, so VG follows through Rs and Cs keeps what the
* kick gave once it lets go. On VG itself, behind the 52 kohm of Rs, the kick and the sense closed
* a fast loop that chattered at about 5 MHz while the bias came back after a power-down (note
* "Start-up kick chattering on VG"). 0.45u/20u sinks about 5 uA at tt and 3.3 V and 2.5 uA at
* 125 C and 2.7 V, against the 0.9 uA that M8 pulls up at tt, and moves Cs by about 0.9 V/us at tt.
XMk cs kick vssa vssa sg13_hv_nmos w=0.45u l=20u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Below about 1.7 V at ss and -40 C the amplifier has no headroom and the pull-down takes turns with
* the core. The 0.6 pF turns those turns into a slow wave, on which the solver no longer stalls.
XCk kick vssa cap_cmim w=20u l=20u

* PULL-UP ON VG IN POWER-DOWN
* turns Mout off; the amplifier's top sources are cut at the same time through vpb
XMpu vg pdb vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cw_sense sense vssa 3f
Cw_kickp kickp vssa 1f
Cw_kick kick vssa 3f
.ends bg_startup
