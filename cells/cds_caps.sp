.subckt cds_caps col sum fbp sb sc sd
* 5.72 um square unit is 50 fF with its edge
* top plates on the summing side, so sum and the gain switches' nodes see no bottom-plate parasitic
xcin1 sum col cap_cmim w=5.72u l=5.72u
xcin2 sum col cap_cmim w=5.72u l=5.72u
xcin3 sum col cap_cmim w=5.72u l=5.72u
xcin4 sum col cap_cmim w=5.72u l=5.72u
xcin5 sum col cap_cmim w=5.72u l=5.72u
xcin6 sum col cap_cmim w=5.72u l=5.72u
xcin7 sum col cap_cmim w=5.72u l=5.72u
xcin8 sum col cap_cmim w=5.72u l=5.72u

* feedback groups of one, one, two and four units
xcfa sum fbp cap_cmim w=5.72u l=5.72u
xcfb sb fbp cap_cmim w=5.72u l=5.72u
xcfc1 sc fbp cap_cmim w=5.72u l=5.72u
xcfc2 sc fbp cap_cmim w=5.72u l=5.72u
xcfd1 sd fbp cap_cmim w=5.72u l=5.72u
xcfd2 sd fbp cap_cmim w=5.72u l=5.72u
xcfd3 sd fbp cap_cmim w=5.72u l=5.72u
xcfd4 sd fbp cap_cmim w=5.72u l=5.72u

* dummy ring around the 4 by 4 array
xdummy1 col col cap_cmim w=5.72u l=5.72u
xdummy2 col col cap_cmim w=5.72u l=5.72u
xdummy3 col col cap_cmim w=5.72u l=5.72u
xdummy4 col col cap_cmim w=5.72u l=5.72u
xdummy5 col col cap_cmim w=5.72u l=5.72u
xdummy6 col col cap_cmim w=5.72u l=5.72u
xdummy7 col col cap_cmim w=5.72u l=5.72u
xdummy8 col col cap_cmim w=5.72u l=5.72u
xdummy9 col col cap_cmim w=5.72u l=5.72u
xdummy10 col col cap_cmim w=5.72u l=5.72u
xdummy11 col col cap_cmim w=5.72u l=5.72u
xdummy12 col col cap_cmim w=5.72u l=5.72u
xdummy13 col col cap_cmim w=5.72u l=5.72u
xdummy14 col col cap_cmim w=5.72u l=5.72u
xdummy15 col col cap_cmim w=5.72u l=5.72u
xdummy16 col col cap_cmim w=5.72u l=5.72u
xdummy17 col col cap_cmim w=5.72u l=5.72u
xdummy18 col col cap_cmim w=5.72u l=5.72u
xdummy19 col col cap_cmim w=5.72u l=5.72u
xdummy20 col col cap_cmim w=5.72u l=5.72u
.ends
