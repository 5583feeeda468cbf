channel: whole channel with the sequencer, dark, half and full-scale rows
.include $ROOT/benches/sequencer.inc
.model seq_logic d_cosim(simulation="$ROOT/build/seq/sequencer.so" delay=10p)
.include $ROOT/cells/pixel.sp
.include $ROOT/cells/ota.sp
.include $ROOT/cells/cds.sp

* pinned photodiode
* The well's charge follows q = cwell min(v - vpin, 0), smoothed over vsoft. A linear capacitor
* integrates it on the node store and the F source returns its current to pd, so the charge is
* conserved. Above vpin only clin is left, so an empty diode floats up to the transfer gate's
* pinch-off and never pulls on the floating diffusion.
.subckt pinned_diode pd vss cwell=10f vpin=1.2 vsoft=10m clin=5a
bwell level vss v = min(v(pd,vss)-vpin, 0) - vsoft*ln(1 + exp(-abs(v(pd,vss)-vpin)/vsoft))
vwell level store 0
cstore store vss {cwell}
fwell pd vss vwell 1
clin pd vss {clin}
.ends

* row charges
* Each charge is a 4 nA pulse whose width sets it, from 520 ns into the row, after the release.
.param iphoto=4n qhalf=0.23f qfull=0.45f
.param row=1300n start=240n chargeat=520n

* supplies, reference current and output reference
* supplies ramp from zero, so no operating point is needed
* vpix ramps after vdd, because the shifters pass a glitch onto tx while their inputs have no supply
vdd vdd 0 pwl(0 0 50n {vdd})
vpix vpix 0 pwl(0 0 50n 0 150n {vpix})
iref vdd iref dc 5u
vrefsrc vrefs 0 pwl(0 0 100n 0.4)
rref vrefs vref 200

* 50 MHz clock and reset through the bench's source impedance
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rclk clks clk 100
vrstn rstns 0 pwl(0 0 230n 0 230.5n {vdd})
rrstn rstns rst_n 100
xseq clk rst_n rst tx sel az fb hold vdd sequencer_drive
cclk clk 0 5f
crstn rst_n 0 5f

* photodiode and the half and full rows' charges
* Every tx edge pumps charge between the diode and the gate, so a diode that has just been read holds
* 0.5 to 0.8 fC below its pinning voltage. It starts with 1.2 fC, and row 1 takes the rest.
xdiode pd 0 pinned_diode
.ic v(pd)=1.08 v(xdiode.store)=-0.12
ihalf pd 0 pulse(0 {iphoto} {start+2*row+chargeat} 1n 1n {qhalf/iphoto-1n} 1)
ifull pd 0 pulse(0 {iphoto} {start+3*row+chargeat} 1n 1n {qfull/iphoto-1n} 1)

* the channel's blocks as in the channel cell, with its 0.5 pF column and the ADC's 200 fF
xpixel vpix vdd 0 pd col rst tx sel pixel
xsink col vbsn vbsc 0 column_sink
xbias iref vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd 0 vbp iref vbnc vbpc vrefx vrefy vbpl vbns ota
xcds col sum out held vref az fb hold gain1 gain0 vdd 0 vpix cds
rg1 vdd gain1 2k
rg0 gain0 0 2k
ccol col 0 0.5p
chold held 0 200f

.options method=gear reltol=1e-4 abstol=1e-12
.control
set num_threads=1
save col held vref az hold tx vdd vpix i(vdd) i(vpix)
tran 0.1n 5.45u 0 0.5n uic
let supply = v(vdd)[length(v(vdd)) - 1]
let pixsupply = v(vpix)[length(v(vpix)) - 1]
let half = supply / 2
let worst = -1
let slowest = -1
let unrecovered = 0
let rows = 0
let swings = vector(3)

* rows 2 to 4 read dark, half and full scale, row 1 only brings the diode to the state a read leaves
foreach row 2 3 4
  let trel = -1
  let thold = -1
  let ttx = -1
  meas tran trel when v(az)=half fall=$row
  meas tran thold when v(hold)=half fall=$row
  meas tran ttx when v(tx)=half fall=$row
  if (trel < 0) or (thold < 0) or (ttx < 0)
    echo "channel: FAILED, no release, transfer or hold edge in row $row"
    let unrecovered = unrecovered + 1
  else
    let tr = trel + 1n
    let th = thold - 1n
    let ts = thold + 10n
    let colrel = -1
    let colhold = -1
    let heldv = -1
    let vrefv = -1
    let heldedge = -1
    meas tran colrel find v(col) at=tr
    meas tran colhold find v(col) at=th
    meas tran heldv find v(held) at=ts
    meas tran vrefv find v(vref) at=ts
    meas tran heldedge find v(held) at=thold

    * recovery after the transfer overload, last sample outside a 200 uV band around the hold edge's value
    * a sample test rather than meas, because a crossing that is never made would fail the whole run
    let lastout = -1
    if heldedge > 0
      let outside = (abs(v(held) - heldedge) gt 200e-6) * (time gt ttx) * (time lt thold)
      let lastout = vecmax(outside * time)
    end

    if (colrel < 0) or (colhold < 0) or (heldv < 0) or (vrefv < 0) or (heldedge < 0)
      echo "channel: FAILED, a measure found nothing in row $row"
    else
      let swing = colrel - colhold
      let error = abs(heldv - vrefv - 4 * swing) / 4
      let swing_mv = swing * 1e3
      let error_mv = error * 1e3
      echo "row $row: column swing $&swing_mv mV, held $&heldv V, error $&error_mv mV"
      let swings[rows] = swing
      let rows = rows + 1
      if error > worst
        let worst = error
      end
    end

    if lastout <= ttx
      echo "channel: FAILED, the held output never leaves its 200 uV band after the transfer in row $row"
      let unrecovered = unrecovered + 1
    else
      let recovery = lastout - ttx
      let recovery_ns = recovery * 1e9
      echo "row $row: held output within 200 uV of its hold value $&recovery_ns ns after tx falls"
      if recovery > slowest
        let slowest = recovery
      end
    end
  end
end

* figures
let e_vdd = 1
let e_vpix = 1
meas tran e_vdd integ i(vdd) from=1540n to=5440n
meas tran e_vpix integ i(vpix) from=1540n to=5440n
if (rows < 3) or (e_vdd > 0) or (e_vpix > 0)
  echo "channel: FAILED, $&rows rows read or no supply current"
else
  let dark = swings[0] * 1e3
  let halfscale = swings[1] * 1e3
  let full = swings[2] * 1e3
  echo "dark_mv = $&dark"
  echo "half_mv = $&halfscale"
  echo "full_mv = $&full"
  if (abs(dark) > 3) or (halfscale < 40) or (halfscale > 60) or (full < 80) or (full > 110)
    echo "channel: FAILED, the column swing is outside the dark, half or full-scale band (dead pixel, shifter or sink)"
  else
    let err_mv = worst * 1e3
    echo "err_mv = $&err_mv"
  end
  let power_uw = -(supply * e_vdd + pixsupply * e_vpix) / 3900e-9 * 1e6
  echo "power_uw = $&power_uw"
end
if (unrecovered = 0) and (slowest > 0)
  let recover_ns = slowest * 1e9
  echo "recover_ns = $&recover_ns"
end
.endc
.end
