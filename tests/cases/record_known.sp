known deck: a bias cell, an amplifier on sum and a switch to a plate
.subckt bias vbn vdd vbp
xmn0 vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends
.subckt amp in out vdd vbp
* input device, gate on the summing node
xm1 x in 0 0 sg13_lv_nmos w=10u l=0.25u
xm2 out vbp x 0 sg13_lv_nmos
+ w=4u l=0.5u
.ends
.param tstep=500n
vdd vdd 0 1.2
iref vdd vbn dc 5u
xbias vbn vdd vbp bias
xamp sum out vdd vbp amp
xsw plate gate sum 0 sg13_hv_nmos w=1u l=0.6u ; plate switch
xcin sum col cap_cmim w=5u l=5u
cw sum 0 10f
.control
set num_threads=1
tran 0.1n 1.5u
meas tran after find v(out) at=1.5e-6
.endc
.end
