.subckt bg_bias vdda vssa va tail vpb vpc vnc

* COPY OF Q1
* Its base sits on Q1's diode, so every bias current is a copy of the core's PTAT current and no
* path runs from VG back into the amplifier's bias. The base current loads VA by I / beta.
XQb cx va vssa vssa npn13G2 selft=0
XMcn vpb vcn cx vssa sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* With only a wire load on the collector, the solver stalled on Q1 at -40 C while the core had no
* current, so the node carries 0.2 pF.
XCx cx vssa cap_cmim w=11.5u l=11.5u

* COLLECTOR CLAMP
* two NMOS diodes from a weak pull-up: the collector sits within 0.03 V of VA when the core runs
* and stays near 1 V or less during start-up, under the npn13G2's 1.4 V
XMw vcn vssa vdda vdda sg13_hv_pmos w=0.45u l=100u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd1 vcn vcn cd vssa sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2 cd cd vssa vssa sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS REFERENCE
* W/L 4 at 4 uA, about 0.25 V overdrive, so the cascoded copies fit at ss, -40 C and 2.7 V
XMr vpb vpb vdda vdda sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* TAIL
XMt tc vpb vdda vdda sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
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
Cw_vcn vcn vssa 2f
Cw_cd cd vssa 1f
Cw_tc tc vssa 2f
Cw_vpc vpc vssa 10f
Cw_vnb vnb vssa 5f
Cw_vpb vpb vssa 10f
Cw_vnc vnc vssa 10f
Cw_tail tail vssa 5f
.ends bg_bias
