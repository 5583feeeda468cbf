* sign-off netlist with a schematic ota, followed by another subcircuit
.subckt ota in out vdd vss vbp vbn vbnc vbpc vrefx vrefy vbpl vbns
xm1 x in vss vss sg13_lv_nmos w=10u l=0.25u ng=5
xm2 out gn x vss sg13_lv_nmos w=24u l=0.7u ng=12
+ as=1p
xbn vrefx x gn vdd vss vbp vbpl vbns vbnc boost_ncascode
.ends
.subckt bias vbn vdd vpix vss
cw_vbn vbn vss 5f
.ends
