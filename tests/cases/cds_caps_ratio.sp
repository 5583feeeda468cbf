* array with known groups: cin of eight 5.72 um units and 4 fF of wiring, groups A, B, C and D of
* one, one, two and four units with 1, 3, 0.5 and 2 fF of wiring, and couplings that count for none
.subckt cds_switches col sum fbp sb sc sd
csw1 sum col 100f
csw2 sb fbp 100f
.ends

.subckt cds_caps col sum fbp sb sc sd
xcin1 sum col cap_cmim w=5.72u l=5.72u
xcin2 sum col cap_cmim w=5.72u l=5.72u
xcin3 col sum cap_cmim l=5.72u w=5.72u
xcin4 sum col cap_cmim w=5.72e-6
+ l=5.72e-6
xcin5 sum col cap_cmim w=5.72u l=5.72u
xcin6 sum col cap_cmim w=5.72u l=5.72u
xcin7 sum col cap_cmim w=5.72u l=5.72u
xcin8 sum col cap_cmim w=5.72u l=5.72u
xcfa sum fbp cap_cmim w=5.72u l=5.72u
xcfb sb fbp cap_cmim w=5.72u l=5.72u
xcfc1 sc fbp cap_cmim w=5.72u l=5.72u
xcfc2 fbp sc cap_cmim w=5.72u l=5.72u
xcfd1 sd fbp cap_cmim w=5.72u l=5.72u
xcfd2 sd fbp cap_cmim w=5.72u l=5.72u
xcfd3 sd fbp cap_cmim w=5.72u l=5.72u
xcfd4 sd fbp cap_cmim w=5.72u l=5.72u
xdummy1 col col cap_cmim w=5.72u l=5.72u
xdummy2 col col cap_cmim w=5.72u l=5.72u
cw0 col sum 3f
cw1 sum col 1e-15
cw2 sum fbp 1.0f
cw3 fbp sb 3e-15 ; B's top plate wiring
cw4 sc fbp 0.5f
cw5 sd fbp 2f
cw6 sb sum 0.7f
cw7 col fbp 2f
cw8 sum 0 7f
cw9 sd untied_substrate 9f
rsub untied_substrate 0 1m
.ends cds_caps
