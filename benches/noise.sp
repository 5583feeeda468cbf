noise: column-referred noise estimate from .noise in the auto-zero and amplify phases
.include $ROOT/cells/ota.sp
.include $ROOT/cells/cds.sp

* gain mode
.param gain=4

vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
iref vdd vbn dc 5u
vrefsrc vrefs 0 0.4
rref vrefs vref 200
vcolsrc cols 0 dc 1.0 ac 1
rcol cols col 2k
ccol col 0 0.5p
* phase levels as shares of vdd, so the control section can switch them
eaz azs 0 vdd 0 0
efb fbs 0 vdd 0 1
eho hos 0 vdd 0 1
raz azs az 2k
rfb fbs fb 2k
rho hos hold 2k
vg1src g1s 0 {gain>=4 ? vdd : 0}
vg0src g0s 0 {(gain==2)||(gain==8) ? vdd : 0}
* the gain and the summing node's capacitance in fF as voltages, for the control section
vgainref gainref 0 {gain}
vsumref sumref 0 {400+400/gain+50}
rg1 g1s gain1 2k
rg0 g0s gain0 2k

* servo through 1 tohm holds out at 0.6 V in the amplify phase
vtgt tgt 0 0.6
vmid mid 0 0.5
eservo servo mid out tgt 1000
rservo servo hold_servo 1g
cservo hold_servo 0 1
rsum hold_servo sum 1t

xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota
* the boosted cascode has false operating points with a booster at a rail
.nodeset v(xota.x)=0.15 v(xota.gn)=0.6 v(xota.gp)=0.5 v(sum)=0.36
xcds col sum out held vref az fb hold gain1 gain0 vdd 0 vpix cds
chold held 0 200f

* 1 tohm on every node gives the unused groups' floating plates an operating point, 1 pA/V
.options sparse rshunt=1e12
.control
set num_threads=1
op
let gain_op = v(gainref)
let sum_op = v(sumref)
set gain_value = "$&gain_op"
set sum_value = "$&sum_op"
setplot const
let held_noise = -1
let sum_noise = -1

* amplify phase: noise on the held output, hold kT/C included
noise v(held) vcolsrc dec 20 100k 100g
let held_noise = onoise_total

* auto-zero phase: noise on the summing node that the release samples
alter eaz gain = 1
alter efb gain = 0
alter eho gain = 0
alter rsum resistance = 1e18
noise v(sum) vcolsrc dec 20 100k 100g
let sum_noise = onoise_total

let gain_v = $gain_value
let sum_ff = $sum_value
if (held_noise < 0) or (sum_noise < 0) or (gain_v < 1)
  echo "noise: FAILED, no noise total"
else
  let amplify_uv = held_noise / gain_v * 1e6
  * charge sampled on the summing node, 550 fF at x4, referred through the 400 fF input capacitor
  let autozero_uv = sum_noise * sum_ff / 400 * 1e6
  let col_uv = sqrt(amplify_uv^2 + autozero_uv^2)
  echo "amplify_uv = $&amplify_uv"
  echo "autozero_uv = $&autozero_uv"
  echo "col_uv = $&col_uv"
end
.endc
.end
