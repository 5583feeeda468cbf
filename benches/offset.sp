offset: zero-signal release and hold, residual offset referred to the column
.include $ROOT/cells/ota.sp
.include $ROOT/cells/cds.sp

* gain mode
.param gain=4

vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
iref vdd vbn dc 5u
vrefsrc vrefs 0 0.4
rref vrefs vref 200

* column held by the bench through 2 kohm
vcolsrc cols 0 1.0
rcol cols col 2k
ccol col 0 0.5p

* release at 100 ns, hold opens at 220 ns
vazsrc azs 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
vfbsrc fbs 0 pwl(0 0 100n 0 100.3n {vdd})
vhosrc hos 0 pwl(0 0 100n 0 100.3n {vdd} 220n {vdd} 220.3n 0)
raz azs az 2k
rfb fbs fb 2k
rho hos hold 2k

* gain bits, the base-two logarithm of the gain
* They start at x1 and move to the mode inside auto-zero, as the sequencer moves them, because an
* unused group's plate floats and has no operating point of its own.
vg1src g1s 0 pwl(0 0 50n 0 50.3n {gain>=4 ? vdd : 0})
vg0src g0s 0 pwl(0 0 50n 0 50.3n {(gain==2)||(gain==8) ? vdd : 0})
rg1 g1s gain1 2k
rg0 g0s gain0 2k
* the gain as a voltage, for the control section
vgainref gainref 0 {gain}

xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota
* the boosted cascode has false operating points with a booster at a rail
.nodeset v(xota.x)=0.15 v(xota.gn)=0.6 v(xota.gp)=0.5 v(sum)=0.36
xcds col sum out held vref az fb hold gain1 gain0 vdd 0 vpix cds
chold held 0 200f

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 0.05n 250n 0 0.5n
let held_v = -1
let vref_v = -1
let gain_v = -1
meas tran held_v avg v(held) from=230e-9 to=250e-9
meas tran vref_v avg v(vref) from=230e-9 to=250e-9
meas tran gain_v find v(gainref) at=250e-9
if (held_v < 0) or (vref_v < 0) or (gain_v < 1)
  echo "offset: FAILED, a measure found nothing"
else
  let offset_mv = (held_v - vref_v) / gain_v * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
