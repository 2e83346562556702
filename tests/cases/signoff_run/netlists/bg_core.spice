* bg_core, cut down to three devices
.subckt bg_core vtop va vssa
X0 vtop va vssa rppd l=53u w=2u b=0
X1 va vssa vssa rppd l=6.5u w=2u b=0
X2 vssa vssa va vssa npn13g2
.ends bg_core
