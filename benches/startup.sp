startup: supplies and reference ramp from zero, time until bias nets and output settle
.include $ROOT/cells/ota.sp
.include $ROOT/cells/cds.sp
.param tramp=1u

* supplies and the reference current ramp together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpix vpix 0 pwl(0 0 {tramp} {vpix})
bref vdd vbn i = 5u * min(time / {tramp}, 1)
vrefsrc vrefs 0 pwl(0 0 {tramp} 0.4)
rref vrefs vref 200
vcolsrc cols 0 pwl(0 0 {tramp} 1.0)
rcol cols col 2k
ccol col 0 0.5p

* auto-zero held, the logic inputs follow vdd through 2 kohm
raz vdd az 2k
rfb fb 0 2k
rho hold 0 2k
rg1 vdd gain1 2k
rg0 gain0 0 2k

xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota
xcds col sum out held vref az fb hold gain1 gain0 vdd 0 vpix cds
chold held 0 200f

.options method=gear reltol=1e-4
.ic v(vdd)=0
.control
set num_threads=1
save vdd vbp vbn vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns out xota.bn_tailbias xota.bn_loadbias xota.bp_foldbias xota.bp_tailbias
tran 1n 20u uic
let supply = v(vdd)[length(v(vdd)) - 1]
let t90 = -1
meas tran t90 when v(vdd)=0.9*supply rise=1
let names = 0
let total = 0 * v(out)
foreach net vbp vbn vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns out xota.bn_tailbias xota.bn_loadbias xota.bp_foldbias xota.bp_tailbias
  let final = v($net)[length(v($net)) - 1]
  let total = total + abs(v($net) - final) / 0.005
end
let tready = -1
meas tran tready when total=1 fall=last
if (t90 < 0) or (tready < 0)
  echo "startup: FAILED, no supply crossing or no settling found"
else
  let ready_us = (tready - t90) * 1e6
  echo "ready_us = $&ready_us"
end
.endc
.end
