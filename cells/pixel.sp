.subckt pixel vpix vdd vss pd col rst tx sel

* gate level shifters
xrstshift vpix vdd vss rst rsth level_shifter
xtxshift vpix vdd vss tx txh level_shifter
xselshift vpix vdd vss sel selh level_shifter

* pixel devices
xmrst vpix rsth fd vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow to keep reset feedthrough off fd
* The diode is the transfer gate's source, so that side has no junction of its own. A junction there
* holds charge above the pinning voltage, which a dark row after a full one reads as 3.2 mV at the hot
* corners. as=0 would make the kit compute an area, so it is given as 1e-20.
xmtx fd txh pd vss sg13_hv_nmos w=1u l=2u as=1e-20 ad=0.34p ps=0 pd=2.68u ; long for a lower barrier, and its edge lifts fd about 0.15 V clear of it
xmsf vpix fd source vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on fd for conversion gain
xmsel source selh col vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drops little at 8 uA

* wire estimates
cwirefd fd vss 2f
cwirerst rsth vss 1f
cwiretx txh vss 1f
cwiresel selh vss 1f
.ends
