.include bg_core.spice
.include bg_amp.spice
.include bg_bias.spice
.include bg_startup.spice
.include bg_vddd_detect.spice
.include bg_level_shifter.spice
.include bg_decoder.spice
.include bg_trim_switches.spice

.subckt anira VDDA VSSA VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF

* REFERENCE
Xcore vtop va vb
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ VSSA bg_core
* VB takes about 0.13 of a VTOP change and VA about 0.05, so VB goes to the inverting input and
* the bias copy's bases sit on VA
Xamp VDDA VSSA va vb tail vpb vpc vnc vg vtop cs bg_amp
Xbias VDDA VSSA va tail vpb vpc vnc pd_a pdb_a bg_bias
Xstart VDDA VSSA vg cs pd_a pdb_a bg_startup

* VDDD INPUTS
* bit 5 rests high and the others low, so the switches close code 32 while VDDD is absent
Xdetect VDDA VSSA VDDD absent bg_vddd_detect
Xls0 VDDA VSSA VDDD TRIM0 absent VSSA t0 t0b bg_level_shifter
Xls1 VDDA VSSA VDDD TRIM1 absent VSSA t1 t1b bg_level_shifter
Xls2 VDDA VSSA VDDD TRIM2 absent VSSA t2 t2b bg_level_shifter
Xls3 VDDA VSSA VDDD TRIM3 absent VSSA t3 t3b bg_level_shifter
Xls4 VDDA VSSA VDDD TRIM4 absent VSSA t4 t4b bg_level_shifter
Xls5 VDDA VSSA VDDD TRIM5 absent VDDA t5 t5b bg_level_shifter
* PD rests high, so the macro stays powered down until VDDD is up and PD is driven low. The
* converter that VREF serves runs on VDDD. Its VDDA copy is pd_a, as the netlist does not tell PD
* from pd.
Xls6 VDDA VSSA VDDD PD absent VDDA pd_a pdb_a bg_level_shifter

* DECODERS
Xfine VDDA VSSA t0 t0b t1 t1b t2 t2b
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7
+ fselb0 fselb1 fselb2 fselb3 fselb4 fselb5 fselb6 fselb7 bg_decoder
Xcoarse VDDA VSSA t3 t3b t4 t4b t5 t5b
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7
+ cselb0 cselb1 cselb2 cselb3 cselb4 cselb5 cselb6 cselb7 bg_decoder

* TAP SWITCHES
Xswitch VDDA VSSA
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fselb0 fselb1 fselb2 fselb3 fselb4 fselb5 fselb6 fselb7
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 cselb0 cselb1 cselb2 cselb3 cselb4 cselb5 cselb6 cselb7
+ pd_a VREF bg_trim_switches

* WIRE LOADS
* trim lines run about 150 um from the shifters to the decoders
Cw_t0 t0 VSSA 10f
Cw_t0b t0b VSSA 10f
Cw_t1 t1 VSSA 10f
Cw_t1b t1b VSSA 10f
Cw_t2 t2 VSSA 10f
Cw_t2b t2b VSSA 10f
Cw_t3 t3 VSSA 10f
Cw_t3b t3b VSSA 10f
Cw_t4 t4 VSSA 10f
Cw_t4b t4b VSSA 10f
Cw_t5 t5 VSSA 10f
Cw_t5b t5b VSSA 10f
* absent runs along the seven shifters, pd_a and pdb_a from the last of them to the bias, start-up and
* switches
Cw_absent absent VSSA 10f
Cw_pd_a pd_a VSSA 30f
Cw_pdb_a pdb_a VSSA 20f
* select lines run along the switch row
Cw_fsel0 fsel0 VSSA 20f
Cw_fsel1 fsel1 VSSA 20f
Cw_fsel2 fsel2 VSSA 20f
Cw_fsel3 fsel3 VSSA 20f
Cw_fsel4 fsel4 VSSA 20f
Cw_fsel5 fsel5 VSSA 20f
Cw_fsel6 fsel6 VSSA 20f
Cw_fsel7 fsel7 VSSA 20f
Cw_fselb0 fselb0 VSSA 20f
Cw_fselb1 fselb1 VSSA 20f
Cw_fselb2 fselb2 VSSA 20f
Cw_fselb3 fselb3 VSSA 20f
Cw_fselb4 fselb4 VSSA 20f
Cw_fselb5 fselb5 VSSA 20f
Cw_fselb6 fselb6 VSSA 20f
Cw_fselb7 fselb7 VSSA 20f
Cw_csel0 csel0 VSSA 10f
Cw_csel1 csel1 VSSA 10f
Cw_csel2 csel2 VSSA 10f
Cw_csel3 csel3 VSSA 10f
Cw_csel4 csel4 VSSA 10f
Cw_csel5 csel5 VSSA 10f
Cw_csel6 csel6 VSSA 10f
Cw_csel7 csel7 VSSA 10f
Cw_cselb0 cselb0 VSSA 10f
Cw_cselb1 cselb1 VSSA 10f
Cw_cselb2 cselb2 VSSA 10f
Cw_cselb3 cselb3 VSSA 10f
Cw_cselb4 cselb4 VSSA 10f
Cw_cselb5 cselb5 VSSA 10f
Cw_cselb6 cselb6 VSSA 10f
Cw_cselb7 cselb7 VSSA 10f
Cw_tail tail VSSA 10f
Cw_vpb vpb VSSA 10f
Cw_vpc vpc VSSA 10f
Cw_vnc vnc VSSA 10f
Cw_vg vg VSSA 15f
Cw_cs cs VSSA 10f
.ends anira
