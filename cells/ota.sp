.subckt ota in out vdd vss vbp vbn vbnc vbpc vrefx vrefy vbpl vbns w1=10u l1=0.25u n1=5 w2=24u l2=0.7u n2=12 w3=40u l3=0.4u n3=16 w4=88u l4=1u n4=22
* 2.5 um2 of gate keeps its tunnelling near 3 pa at ff_hot, 0.25 um for output resistance
xm1 x in vss vss sg13_lv_nmos w={w1} l={l1} ng={n1} as={w1/n1*(0.34u+(n1-1)*0.19u)} ad={w1/n1*(0.34u+(n1-1)*0.19u)} ps={w1/n1*(n1+1)+0.68u+(n1-1)*0.38u} pd={w1/n1*(n1+1)+0.68u+(n1-1)*0.38u}
* wide for a low saturation voltage at out 0.4 v, 0.7 um for output resistance
xm2 out gn x vss sg13_lv_nmos w={w2} l={l2} ng={n2} as={w2/n2*(0.34u+(n2-1)*0.19u)} ad={w2/n2*(0.34u+(n2-1)*0.19u)} ps={w2/n2*(n2+1)+0.68u+(n2-1)*0.38u} pd={w2/n2*(n2+1)+0.68u+(n2-1)*0.38u}
* weak inversion for the margin at out 0.8 v
xm3 out gp y vdd sg13_lv_pmos w={w3} l={l3} ng={n3} as={w3/n3*(0.34u+(n3-1)*0.19u)} ad={w3/n3*(0.34u+(n3-1)*0.19u)} ps={w3/n3*(n3+1)+0.68u+(n3-1)*0.38u} pd={w3/n3*(n3+1)+0.68u+(n3-1)*0.38u}
* 22 fingers of the vbpl unit for about 26 ua, 1 um for its output resistance
xm4 y vbpl vdd vdd sg13_lv_pmos w={w4} l={l4} ng={n4} as={w4/n4*(0.34u+(n4-1)*0.19u)} ad={w4/n4*(0.34u+(n4-1)*0.19u)} ps={w4/n4*(n4+1)+0.68u+(n4-1)*0.38u} pd={w4/n4*(n4+1)+0.68u+(n4-1)*0.38u}

xbn vrefx x gn vdd vss vbp vbpl vbns vbnc boost_ncascode
xbp vrefy y gp vdd vss vbp vbn vbpc boost_pcascode

.ends
