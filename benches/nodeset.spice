* OPERATING POINT HINTS
* Without them the operating point near -40 C can miss, and ngspice then falls back to a slow transient.
* The values lie between the typical and both corner solutions. Never use them with uic.
.nodeset v(xdut.vtop)=1.25 v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.vg)={vdd-0.9}
.nodeset v(xdut.tail)=1.4 v(xdut.vnc)=1.4 v(xdut.vpb)={vdd-0.9} v(xdut.vpc)={vdd-1.3} v(xdut.xbias.vnb)=0.9
.nodeset v(xdut.xbias.vcn)=1.5 v(xdut.xbias.cx)=0.7
* PD's shifter rests high, so gmin and source stepping can wander into power-down. At ff, 125 C,
* 2.7 V and code 63 the psrr bench then had no operating point until PD's state was hinted.
.nodeset v(xdut.pd_a)=0 v(xdut.pdb_a)={vdd} v(xdut.absent)=0
