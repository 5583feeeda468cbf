.subckt channel vpix vdd vss pd col held vref iref rst tx sel az fb hold gain1 gain0
xpixel vpix vdd vss pd col rst tx sel pixel
xsink col vbsn vbsc vss column_sink
xbias iref vdd vpix vss vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd vss vbp iref vbnc vbpc vrefx vrefy vbpl vbns ota
xcds col sum out held vref az fb hold gain1 gain0 vdd vss vpix cds
.ends
