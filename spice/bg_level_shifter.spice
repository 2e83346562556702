.subckt bg_level_shifter vdda vssa vddd in absent rest out outb

* INPUT INVERTER
XMinp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinn inb in vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH
XMp1 out outb vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long and weak so a 1.08 V input overpowers it at 3.6 V
XMp2 outb out vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn1 outb in vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ wide for the low overdrive, the latch alone flips down to 0.85 V VDDD at ss, -40 C, 3.6 V
XMn2 out inb vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REST STATE
* The rest pin is strapped to VDDA for a bit that rests high and to VSSA for one that rests low.
XMsp restb rest vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsn restb rest vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlow out absent lowm vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the width, in series with the strap select
XMlows lowm restb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhigh outb absent highm vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhighs highm rest vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cw_inb inb vssa 2f
Cw_out out vssa 4f
Cw_outb outb vssa 4f
Cw_restb restb vssa 1f
Cw_lowm lowm vssa 0.5f
Cw_highm highm vssa 0.5f

.ends bg_level_shifter
