settle: full-scale column step through 2 kohm, held output with hold closed
.include $ROOT/cells/ota.sp
.include $ROOT/cells/cds.sp
.include $ROOT/cells/bias.sp
.param tstep=500n
* gain mode, full scale at the column is 0.4 V over the gain
.param gain=4

* supplies and references
vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
iref vdd vbn dc 5u
vrefsrc vrefs 0 0.4
rref vrefs vref 200

* column line driven by the bench through 2 kohm
vcolsrc cols 0 pwl(0 1.0 {tstep} 1.0 {tstep+0.3n} {1.0-0.4/gain})
rcol cols col 2k
ccol col 0 0.5p

* phases: auto-zero, then release at 300 ns with fb and hold closed
vazsrc azs 0 pwl(0 {vdd} 300n {vdd} 300.3n 0)
vfbsrc fbs 0 pwl(0 0 300n 0 300.3n {vdd})
vhosrc hos 0 pwl(0 0 300n 0 300.3n {vdd})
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

xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota
* the boosted cascode has false operating points with a booster at a rail
.nodeset v(xota.x)=0.15 v(xota.gn)=0.6 v(xota.gp)=0.5 v(sum)=0.36
xcds col sum out held vref az fb hold gain1 gain0 vdd 0 vpix cds
chold held 0 200f

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 0.05n 1.505u 0 0.5n
wrdata held.txt v(held)
let t0 = 500e-9
let before = -1
let after = -1
let colbefore = -1
let colafter = -1
let err60 = -1
let err100 = -1
let tail = -1
meas tran before find v(held) at=499e-9
meas tran colbefore find v(col) at=499e-9
meas tran after find v(held) at=1.5e-6
meas tran colafter find v(col) at=1.5e-6
let error = abs(v(held) - after)
meas tran err60 max error from=560e-9 to=1.5e-6
meas tran err100 max error from=600e-9 to=1.5e-6
meas tran tail max error from=650e-9 to=1.5e-6
if (err60 < 0) or (err100 < 0) or (tail < 0) or (before < 0) or (after < 0) or (colbefore < 0) or (colafter < 0)
  echo "settle: FAILED, a measure found nothing"
else
  let err60_uv = err60 * 1e6
  let err100_uv = err100 * 1e6
  let tail_uv = tail * 1e6
  let gain = (after - before) / (colbefore - colafter)
  let swing_mv = (after - before) * 1e3
  echo "err60_uv = $&err60_uv"
  echo "err100_uv = $&err100_uv"
  echo "tail_uv = $&tail_uv"
  echo "gain = $&gain"
  echo "swing_mv = $&swing_mv"

  * settling times to 0.05% and 0.01% of the full-scale output step, last sample outside the band
  let outside05 = (error gt 200e-6) * (time gt t0)
  let outside01 = (error gt 40e-6) * (time gt t0)
  let last05 = vecmax(outside05 * time)
  let last01 = vecmax(outside01 * time)
  if (last05 > t0) and (last01 > t0)
    let t05_ns = (last05 - t0) * 1e9
    let t01_ns = (last01 - t0) * 1e9
    echo "t05_ns = $&t05_ns"
    echo "t01_ns = $&t01_ns"
  else
    echo "settle: FAILED, the output never leaves its settling band after the step"
  end
end

* shared bias nets against their own 1.5 us level, no row
foreach net vbp vbn vbnc vbpc vrefx vrefy vbpl vbns
  let level = 0
  let at10 = 0
  let at40 = 0
  let at60 = 0
  let at150 = 0
  meas tran level find v($net) at=1.5e-6
  meas tran at10 find v($net) at=510e-9
  meas tran at40 find v($net) at=540e-9
  meas tran at60 find v($net) at=560e-9
  meas tran at150 find v($net) at=650e-9
  let d10 = (at10 - level) * 1e6
  let d40 = (at40 - level) * 1e6
  let d60 = (at60 - level) * 1e6
  let d150 = (at150 - level) * 1e6
  echo "bias $net after the step: $&d10 $&d40 $&d60 $&d150 uV at 10, 40, 60 and 150 ns"
end
.endc
.end
