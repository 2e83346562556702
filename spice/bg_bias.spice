.subckt bg_bias vdda vssa va tail vpb vpc vnc pd pdb

* REPLICA OF THE Q2 BRANCH
* Six units over a copy of R1, their bases on VA, which the amplifier holds at VB, carry a copy of
* the branch current that holds its ratio at every corner because both branches drop NF VT ln 8
* across R1. The emitter resistor removes about two thirds of the units' area mismatch against Q2,
* so by hand the copy spreads about 5.5 %, nearly all of it the core's own current through Q1's
* single unit. Each unit is its own instance, so that each draws its own mismatch. Their base
* currents, about 0.15 % of the copy's, load VA and so take part in the magic voltage.
XQb0 cx vr ve vssa npn13G2 selft=0
XQb1 cx vr ve vssa npn13G2 selft=0
XQb2 cx vr ve vssa npn13G2 selft=0
XQb3 cx vr ve vssa npn13G2 selft=0
XQb4 cx vr ve vssa npn13G2 selft=0
XQb5 cx vr ve vssa npn13G2 selft=0

* BASE FILTER
* The copy's current reaches the amplifier's tail and top sources, so a VTOP change on the bases
* would close a second loop through vpb that the mirror cancels only below its pole. VA takes a
* third of VB's share of VTOP, and Rb with Cb puts a pole near 54 kHz, under a quarter of the
* slowest crossover (note "Loop"). A longer Rb quiets the loop further but slows the start-up,
* because the bias follows VA with this time constant (99 us at slow with 1.3 Mohm). The bases'
* 6 nA drops about 4 mV across Rb at tt, which lowers the copy by about 5 %. A filter on vpb
* itself lost the operating point (note "Operating point lost behind the vpb filter").
XRb va vr vssa rhigh w=0.5u l=240u  $ 0.65 Mohm
XCb vr vssa cap_cmim w=55u l=55u  $ 4.5 pF
XRe0 ve rm vssa rppd w=2u l=53u
XRe1 rm vssa vssa rppd w=2u l=53u
XMcn vpb vcn cx vssa sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* With only a wire load on the collector, the solver stalled on Q1 at -40 C while the core had no
* current, so the node carries 0.2 pF.
XCx cx vssa cap_cmim w=11.5u l=11.5u

* COLLECTOR CLAMP
* two NMOS diodes on a 0.2 uA pull-up, which pd turns off: the collector sits near VB when the core
* runs and stays near 1 V or less during start-up, under the npn13G2's 1.4 V
XMw vcn pd vdda vdda sg13_hv_pmos w=0.45u l=200u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd1 vcn vcn cd vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 cd cd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS REFERENCE
* W/L 3.6 at 3.6 uA, about 0.25 V overdrive, so the cascoded copies fit at ss, -40 C and 2.7 V
XMr vpb vpb vdda vdda sg13_hv_pmos w=14.5u l=4u ng=1 as=4.93p ad=4.93p ps=29.68u pd=29.68u

* POWER-DOWN
* vpb at VDDA turns off Mr, the tail, Mn, Mkf and the amplifier's top sources
XMoff vpb pdb vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL
* 1.21 times Mr, so the tail carries 1.1 times the branch current. The crossover at ss, -40 C and
* code 63 needs the extra tenth, and the lower currents of Mr and the clamp keep the supply current
* where it was.
XMt tc vpb vdda vdda sg13_hv_pmos w=17.6u l=4u ng=1 as=5.984p ad=5.984p ps=35.88u pd=35.88u
XMtc tail vpc tc vdda sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* PMOS CASCODE BIAS
* no cascode on the branch that feeds vnb: through vpc it would close a loop that rests at zero current
XMn vnb vpb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb vnb vnb vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbc vpc vnb vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak diode: the sources under each cascode keep about 0.4 V
XMp vpc vpc vdda vdda sg13_hv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS CASCODE BIAS
* weak diode: puts the folding nodes between the mirror's saturation and the input pair's, with
* 130 mV or more to each in every case of the note "Amplifier operating point"
XMkf vnc vpb vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk vnc vnc vssa vssa sg13_hv_nmos w=1u l=44u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cw_ve ve vssa 3f
Cw_rm rm vssa 2f
Cw_vcn vcn vssa 2f
Cw_cd cd vssa 1f
Cw_tc tc vssa 2f
Cw_vpc vpc vssa 10f
Cw_vnb vnb vssa 5f
Cw_vpb vpb vssa 10f
Cw_vnc vnc vssa 10f
Cw_tail tail vssa 5f
.ends bg_bias
