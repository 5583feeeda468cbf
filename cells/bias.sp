.subckt bias vbn vdd vpix vss vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns
* the 5 uA reference enters at vbn
xmn0 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.53p ad=0.53p ps=4.06u pd=4.06u ; 1 um fingers, the nmos current unit at 2.5 ua
xmn1 vbp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 ua into the vbp diode
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.98p ad=0.98p ps=6.06u pd=6.06u ; 2 um fingers at 1.25 ua, the unit of m4-free pmos mirrors

* long pmos reference for m4
* y's swing kicks vbpl through m4's own gate-drain capacitance, and at 2.5 ua the net recovered in
* about 20 ns, which was the slow part of the held output. 5 ua halves that time.
xmn7 vbpl vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.53p ad=0.53p ps=4.06u pd=4.06u ; two units, 5 ua
xmp6 vbpl vbpl vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.46p ad=3.46p ps=18.12u pd=18.12u ; 4 um fingers at 1.25 ua, the length of m4

* nmos reference for the n booster fold
xmp7 vbns vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.98p ad=0.98p ps=6.06u pd=6.06u ; 2.5 ua
xmn8 vbns vbns vss vss sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one fold finger at its current

* nmos cascode gate
xmp1 vbnc vbp vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit finger, 1.25 ua
xmn2 vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; leaves the fold node about 0.2 v above vss

* pmos cascode gate
xmn3 vbpc vbn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half a unit finger, 1.25 ua
xmp2 vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; narrow, for a vsg over two saturation voltages

* vrefx from a self-cascode, tracks the saturation voltage of m1
xmp3 gx vbp vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit finger, 1.25 ua
xmn4 gx gx vrefx vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wide top device
xmn5 vrefx gx vss vss sg13_lv_nmos w=0.3u l=3.75u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; long bottom device sets about 0.19 v

* vrefy from a pmos self-cascode, follows vdd
xmn6 gy vbn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half a unit finger, 1.25 ua
xmp4 vrefy gy vdd vdd sg13_lv_pmos w=0.6u l=1.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; long top device sets about 0.19 v below vdd, which centres y between m3 and m4 at ss_hot
xmp5 gy gy vrefy vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.98p ad=0.98p ps=6.06u pd=6.06u ; wide bottom device

* 1 uA into the column sink bias on vpix
xmp8 isink vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u pd=3.88u ; 0.8 of a unit finger
xsink isink vbsn vbsc vpix vss sink_bias

* wire estimates
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
cw_vbpl vbpl vss 5f
cw_vbns vbns vss 5f
cw_refx vrefx vss 5f
cw_refy vrefy vss 5f
.ends
