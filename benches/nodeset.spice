* OPERATING POINT HINTS
* Without them the operating point near -40 C can miss, and ngspice then falls back to a slow transient.
* The values lie between the typical and both corner solutions. Never use them with uic.
.nodeset v(xdut.vtop)=1.25 v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.vg)={vdd-0.9}
.nodeset v(xdut.tail)=1.4 v(xdut.vnc)=1.4 v(xdut.vpb)={vdd-0.9} v(xdut.vpc)={vdd-1.3} v(xdut.xbias.vnb)=0.9
.nodeset v(xdut.xbias.vcn)=1.5 v(xdut.xbias.cx)=0.7
