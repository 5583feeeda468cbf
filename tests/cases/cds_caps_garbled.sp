* the array with an unreadable wiring capacitor on group C
.subckt cds_caps col sum fbp sb sc sd
xcin1 sum col cap_cmim w=5.72u l=5.72u
xcfa sum fbp cap_cmim w=5.72u l=5.72u
xcfb sb fbp cap_cmim w=5.72u l=5.72u
xcfc sc fbp cap_cmim w=5.72u l=5.72u
xcfd sd fbp cap_cmim w=5.72u l=5.72u
cw4 sc fbp 0.5ff
.ends
