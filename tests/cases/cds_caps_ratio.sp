* array with a known ratio: four 8.11 um units and 4 fF of wiring on cin, one unit and 1 fF on cf
.subckt cds_caps col sum fb
xcin1 sum col cap_cmim w=8.11u l=8.11u
xcin2 sum col cap_cmim w=8.11u l=8.11u
xcin3 sum col cap_cmim w=8.11u l=8.11u
xcin4 sum col cap_cmim w=8.11u l=8.11u
xcf fb sum cap_cmim w=8.11u l=8.11u
xdummy1 col col cap_cmim w=8.11u l=8.11u
c1 col sum 4f
c2 sum fb 1.0f
c3 col fb 2f
c4 sum 0 7f
.ends
