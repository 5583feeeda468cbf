* sign-off netlist with an extracted ota
.subckt ota in out vdd vss vbp vbn vbnc vbpc vrefx vrefy vbpl vbns
X0 vss in x vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.25u
X1 out gn x vss sg13_lv_nmos w=2u l=0.7u
Cw0 gn out 2.56e-15
Cw1 x vss 1.1e-15
.ENDS
