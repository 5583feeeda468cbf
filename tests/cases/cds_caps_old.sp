* the array before the gain modes: cin and one cf on fb, no groups
.subckt cds_caps col sum fb
xcin1 sum col cap_cmim w=8.11u l=8.11u
xcin2 sum col cap_cmim w=8.11u l=8.11u
xcin3 sum col cap_cmim w=8.11u l=8.11u
xcin4 sum col cap_cmim w=8.11u l=8.11u
xcf fb sum cap_cmim w=8.11u l=8.11u
.ends
