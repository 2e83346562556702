.subckt bg_vddd_detect vdda vssa vddd absent

* PULL-DOWN WHILE VDDD IS PRESENT
XMdet sensed vddd vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WEAK PULL-UP
* Three diodes above Mweak share VDDA less VDDD with it, so that with VDDD present every device sits
* in weak inversion and the stack carries leakage. Each device has its own well on its source,
* because with the wells on VDDA the body effect starved the stack even with VDDD at 0 V.
XMdrop1 drop1 drop1 vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdrop2 drop2 drop2 drop1 drop1 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdrop3 drop3 drop3 drop2 drop2 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMweak sensed vddd drop3 drop3 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* KEEPER
XMkeep sensed present vdda vdda sg13_hv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds sensed high once VDDD is gone
XMpp present sensed vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, with a wide NMOS, for a low threshold that the stack still reaches at ss, -40 C, 2.7 V
XMpn present sensed vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcouple vdda sensed vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate capacitance lifts sensed with VDDA during a ramp

* OUTPUT
* The sensed node is kept small for the weak pull-up, so a separate inverter drives the rest devices
* of the seven shifters.
XMap absent present vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan absent present vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
Cw_sensed sensed vssa 1f
Cw_drop1 drop1 vssa 0.5f
Cw_drop2 drop2 vssa 0.5f
Cw_drop3 drop3 vssa 0.5f
Cw_present present vssa 1f
Cw_absent absent vssa 2f
.ends bg_vddd_detect
