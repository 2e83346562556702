.subckt bg_amp vdda vssa inp inn tail vpb vpc vnc vg vtop

* INPUT PAIR
* 4 x 20u / 8u, 640 um2 a side: weak inversion at 2 uA, 0.18 mV sigma for the pair
XM1a f2 inp tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1b f2 inp tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1c f2 inp tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1d f2 inp tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2a f1 inn tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2b f1 inn tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2c f1 inn tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2d f1 inn tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* TOP SOURCES
* 400 um2 at 1 uA, on the bias block's reference gate; their mismatch adds under 0.03 mV at the input
XM7 s7 vpb vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM8 s8 vpb vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* The cascodes hold both sources near 0.4 V source-drain. Uncascoded, M7 followed VDDA while M8 sat
* on Mout's gate, and the difference set the supply rejection at ff, 125 C and 2.7 V.
XM7c d1 vpc s7 vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8c vg vpc s8 vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CASCODES
* 4 um long: at 1 um their gm/gds of 100 to 130 capped the gain
XM5 d1 vnc f1 vssa sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6 vg vnc f2 vssa sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MIRROR
* 20u / 50u, 1000 um2 at 3 uA, 0.4 V overdrive so the folding nodes stay above its saturation
* The mirror takes its gate from the cascode drain d1, so it carries whatever the top sources give and
* the gain needs no matched current from the bias block.
XM3 f1 d1 vssa vssa sg13_hv_nmos w=20u l=50u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM4 f2 d1 vssa vssa sg13_hv_nmos w=20u l=50u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* OUTPUT DEVICE
* about 8 uA into both core branches
XMout vtop vg vdda vdda sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* COMPENSATION
* Cc with Rz near 1/gm of Mout splits the poles; Cs holds Vsg of Mout still on supply edges
XCc vgz vtop cap_cmim w=24u l=24u  $ 0.9 pF, crossover 220 to 390 kHz; 0.7 pF left 58 deg at fast
XRz vg vgz vssa rppd w=2u l=40u  $ about 5.2 kohm
XCs vdda vg cap_cmim w=54u l=54u  $ 4.4 pF, five times Cc

* WIRE LOADS
Cw_f1 f1 vssa 5f
Cw_f2 f2 vssa 5f
Cw_d1 d1 vssa 3f
Cw_s7 s7 vssa 2f
Cw_s8 s8 vssa 2f
Cw_vg vg vssa 5f
Cw_vgz vgz vssa 2f
.ends bg_amp
