* sign-off netlist of a stab run whose cell list left ota out
.subckt boost_ncascode inp inn out vdd vss vbp vbpl vbns vbc
xma fold inn tail vdd sg13_lv_pmos w=2u l=0.5u
.ends
.subckt bias vbn vdd vpix vss vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns
xmn0 vbn vbn vss vss sg13_lv_nmos w=2u l=2u
.ends
