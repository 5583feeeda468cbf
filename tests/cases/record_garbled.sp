garbled deck: the control block is never closed
vdd vdd 0 1.2
xbias vbn vdd vbp bias
.control
tran 0.1n 1.5u
.end
