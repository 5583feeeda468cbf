.subckt ota in out vdd vss vbp vbn vbnc vbpc vrefx vrefy vbpl vbns w1=10u l1=0.25u n1=5 w2=24u l2=0.7u n2=12 w3=40u l3=0.4u n3=16 w4=88u l4=1u n4=22
* 2.5 um2 of gate keeps its tunnelling near 3 pa at ff_hot, 0.25 um for output resistance
xm1 x in vss vss sg13_lv_nmos w={w1} l={l1} ng={n1} as={w1/n1*(0.34u+(n1-1)*0.19u)} ad={w1/n1*(0.34u+(n1-1)*0.19u)} ps={w1/n1*(n1+1)+0.68u+(n1-1)*0.38u} pd={w1/n1*(n1+1)+0.68u+(n1-1)*0.38u}
* wide for a low saturation voltage at out 0.4 v, 0.7 um for output resistance
xm2 out gn x vss sg13_lv_nmos w={w2} l={l2} ng={n2} as={w2/n2*(0.34u+(n2-1)*0.19u)} ad={w2/n2*(0.34u+(n2-1)*0.19u)} ps={w2/n2*(n2+1)+0.68u+(n2-1)*0.38u} pd={w2/n2*(n2+1)+0.68u+(n2-1)*0.38u}
* weak inversion for the margin at out 0.8 v
xm3 out gp y vdd sg13_lv_pmos w={w3} l={l3} ng={n3} as={w3/n3*(0.34u+(n3-1)*0.19u)} ad={w3/n3*(0.34u+(n3-1)*0.19u)} ps={w3/n3*(n3+1)+0.68u+(n3-1)*0.38u} pd={w3/n3*(n3+1)+0.68u+(n3-1)*0.38u}
* 22 fingers of the vbpl unit for about 26 ua, 1 um for its output resistance
xm4 y vbpl vdd vdd sg13_lv_pmos w={w4} l={l4} ng={n4} as={w4/n4*(0.34u+(n4-1)*0.19u)} ad={w4/n4*(0.34u+(n4-1)*0.19u)} ps={w4/n4*(n4+1)+0.68u+(n4-1)*0.38u} pd={w4/n4*(n4+1)+0.68u+(n4-1)*0.38u}

* the boosters' tail, load and fold sources, whose drains swing while a booster slews, take their
* gates from diodes of their own, so the kick stays off the nets that m4 and the bias tree share
xbn vrefx x gn vdd vss bn_tailbias bn_loadbias vbns vbnc boost_ncascode
xbp vrefy y gp vdd vss bp_foldbias bp_tailbias vbpc boost_pcascode

* own booster diodes, 1.25 ua each
* a half unit is two whole units in series, which holds its ratio over the corners, where a
* half-width finger moves by -8 to +7% through the narrow-width effect
xdnt bn_tailbias bn_tailbias vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one vbp finger
xsnt1 bn_tailbias vbn bn_tailsink vss sg13_lv_nmos w=1.05u l=2u as=0.357p ad=0.357p ps=2.78u pd=2.78u ; half a vbn unit, 1.05 um for the drain-induced current that the shared diodes' feeds carry at 0.77 v
xsnt2 bn_tailsink vbn vss vss sg13_lv_nmos w=1.05u l=2u as=0.357p ad=0.357p ps=2.78u pd=2.78u
xdnl bn_loadbias bn_loadbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one vbpl finger
xsnl1 bn_loadbias vbn bn_loadsink vss sg13_lv_nmos w=1.05u l=2u as=0.357p ad=0.357p ps=2.78u pd=2.78u ; as xsnt1
xsnl2 bn_loadsink vbn vss vss sg13_lv_nmos w=1.05u l=2u as=0.357p ad=0.357p ps=2.78u pd=2.78u
xdpt1 bp_tailbias bp_tailbias bp_taildiode vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a vbn unit
xdpt2 bp_taildiode bp_tailbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* from vbp, since a vbpl feed carries m4's own kick into this booster
xspt bp_tailbias vbp vdd vdd sg13_lv_pmos w=1.75u l=0.5u as=0.595p ad=0.595p ps=4.18u pd=4.18u ; 1.75 um takes off the 14% that a vbp finger gains at its 0.8 v drop
* the fold diode is fed from the tail diode, so that fold, tail and load currents carry one
* mirror error, which cancels in the booster's offset and so in the split of y between m3 and m4
xdpf bp_foldbias bp_foldbias vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one vbp finger
xspf1 bp_foldbias bp_tailbias bp_foldsink vss sg13_lv_nmos w=1.05u l=2u as=0.357p ad=0.357p ps=2.78u pd=2.78u ; as xsnt1
xspf2 bp_foldsink bp_tailbias vss vss sg13_lv_nmos w=1.05u l=2u as=0.357p ad=0.357p ps=2.78u pd=2.78u

.ends
