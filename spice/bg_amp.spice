.subckt bg_amp vdda vssa inp inn tail vpb vpc vnc vg vtop cs

* OFFSET BUDGET
* Input-referred sigma from the kit's threshold mismatch (hv PMOS 4.5 mV um, hv NMOS 7 mV um) and
* the gm at tt in the note "Amplifier operating point": pair 0.13, mirror 0.09, top sources 0.05,
* mobility mismatch and cascodes 0.02, 0.17 mV in all. signoff sim signoff/anira.toml offset
* --corner tt --samples 100 on the extracted core gave 0.16 mV.

* INPUT PAIR
* 8 x 50u/6u, 2,400 um2 a side: 4.5 mV um / sqrt(2,400) x sqrt(2) = 0.13 mV.
* Moderate inversion at 2.1 uA, gm 43 uS a side.
* The gates, 4.9 pF a side, put poles near 1.7 MHz on VB and 5 MHz on VA at tt (note "Loop").
XM1a f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1b f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1c f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1d f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1e f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1f f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1g f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM1h f2 inp tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2a f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2b f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2c f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2d f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2e f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2f f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2g f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u
XM2h f1 inn tail tail sg13_hv_pmos w=50u l=6u ng=1 as=17p ad=17p ps=100.68u pd=100.68u

* TOP SOURCES
* 400 um2 at 0.90 uA, gm 6.4 uS: 0.32 mV x 6.4 / 43 = 0.05 mV at the input
XM7 s7 vpb vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM8 s8 vpb vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* The cascodes hold both sources near 0.4 V source-drain. Uncascoded, M7 followed VDDA while M8 sat
* on Mout's gate, and the difference set the supply rejection at ff, 125 C and 2.7 V.
XM7c d1 vpc s7 vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8c vg vpc s8 vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CASCODES
* 16u wide for a low saturation voltage: at 8u on the first circuit, M5 kept 58 mV at fast in the
* deck of the note "Amplifier operating point"
XM5 d1 vnc f1 vssa sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM6 m6d vnc f2 vssa sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* M6b shares the 2 V between VG and the folding node with M6, whose impact ionization alone loaded
* VG with about 1.5 Gohm at fast (note "Loop gain held by impact ionization"). Its gate sits on s7,
* within 0.55 V of VDDA, because on vpb a high-current sample at fast and 2.7 V left M6 in triode
* (note "Output cascode out of saturation under mismatch").
XM6b vg s7 m6d vssa sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* MIRROR
* 16u/60u, 960 um2, gm 12.5 uS at 3.0 uA: 0.32 mV x 12.5 / 43 = 0.09 mV at the input.
* The gate sits on the cascode drain d1, so the mirror carries whatever the top sources give.
* 5.9 pF of gate against 1/gm3 puts a pole near 340 kHz at tt on half the signal (note "Loop").
XM3 f1 d1 vssa vssa sg13_hv_nmos w=16u l=60u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM4 f2 d1 vssa vssa sg13_hv_nmos w=16u l=60u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* OUTPUT DEVICE
* about 8 uA into both core branches; the start-up's sense is half of it
XMout vtop vg vdda vdda sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* COMPENSATION
* The dominant pole is Cs on VG, tied to VDDA so that Mout's gate follows the supply above the
* crossover. There is no Miller capacitor to VTOP, which held VG to VTOP and let 17 % of a
* supply tone reach Mout's gate. With the bias copy filtered, the amplifier alone sets the
* crossover, 8 x 5.3 uS x 0.082 x 55.8 uS x 77 kohm / (2 pi Cs), about 430 kHz at tt and code 0.
* Rs puts a left-half-plane zero near 550 kHz against the pole of the 10 pF load behind the tap
* (210 to 310 kHz). A smaller Rs gave more mid-band supply rejection but under 50 deg at fast and
* code 63 (note "Loop").
XCs vdda cs cap_cmim w=61u l=61u  $ 5.6 pF
XRs cs vg vssa rppd w=2u l=400u  $ 52 kohm

* WIRE LOADS
Cw_f1 f1 vssa 5f
Cw_f2 f2 vssa 5f
Cw_d1 d1 vssa 3f
Cw_s7 s7 vssa 2f
Cw_s8 s8 vssa 2f
Cw_m6d m6d vssa 3f
Cw_cs cs vssa 2f
Cw_vg vg vssa 5f
.ends bg_amp
