.subckt cds col sum out held vref az fb hold gain1 gain0 vdd vss vpix
xcaps col sum fbp sb sc sd cds_caps
xswitches sum out held vref fbp sb sc sd az fb hold gain1 gain0 vdd vss vpix cds_switches
.ends
