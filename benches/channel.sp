channel: whole channel with the sequencer, dark, half and full-scale rows, then a mode change and an over-range row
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
* Each charge is a 4 nA pulse whose width sets it, from 520 ns into the row, after the release. The
* x1 and x2 rows scale the current with the charge, so the pulse ends before the transfer.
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
xseq clk rst_n gin1 gin0 rst tx sel az fb hold gain1 gain0 vdd sequencer_drive

* gain input, taken by the sequencer as each row opens
* rows 1 to 4 at x4, row 5 at x8, row 6 at x4, row 7 at x2 and row 8 at x1
vgin1 gin1s 0 pwl(0 0 50n {vdd} {start+6*row-640n} {vdd} {start+6*row-639.5n} 0)
vgin0 gin0s 0 pwl(0 0 {start+4*row-640n} 0 {start+4*row-639.5n} {vdd} {start+5*row-640n} {vdd}
+ {start+5*row-639.5n} 0 {start+6*row-640n} 0 {start+6*row-639.5n} {vdd} {start+7*row-640n} {vdd}
+ {start+7*row-639.5n} 0)
rgin1 gin1s gin1 2k
rgin0 gin0s gin0 2k
cclk clk 0 5f
crstn rst_n 0 5f

* photodiode and the half and full rows' charges
* Every tx edge pumps charge between the diode and the gate, so a diode that has just been read holds
* 0.5 to 0.8 fC below its pinning voltage. It starts with 1.2 fC, and row 1 takes the rest.
xdiode pd 0 pinned_diode
.ic v(pd)=1.08 v(xdiode.store)=-0.12
ihalf pd 0 pulse(0 {iphoto} {start+2*row+chargeat} 1n 1n {qhalf/iphoto-1n} 1)
ifull pd 0 pulse(0 {iphoto} {start+3*row+chargeat} 1n 1n {qfull/iphoto-1n} 1)
* over-range at x8, the x4 full-scale charge asks for 1.2 V above the reference
iover pd 0 pulse(0 {iphoto} {start+4*row+chargeat} 1n 1n {qfull/iphoto-1n} 1)
* the x1 row comes last, because the bench diode leaves part of its largest charge for the next row
ihalf2 pd 0 pulse(0 {2*iphoto} {start+6*row+chargeat} 1n 1n {qhalf/iphoto-1n} 1)
ifull1 pd 0 pulse(0 {4*iphoto} {start+7*row+chargeat} 1n 1n {qfull/iphoto-1n} 1)

* the channel's blocks as in the channel cell, with its 0.5 pF column and the ADC's 200 fF
xpixel vpix vdd 0 pd col rst tx sel pixel
xsink col vbsn vbsc 0 column_sink
xbias iref vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
xota sum out vdd 0 vbp iref vbnc vbpc vrefx vrefy vbpl vbns ota
xcds col sum out held vref az fb hold gain1 gain0 vdd 0 vpix cds
ccol col 0 0.5p
chold held 0 200f

.options method=gear reltol=1e-4 abstol=1e-12
.control
set num_threads=1
save col held vref az hold tx vdd vpix i(vdd) i(vpix) vbp vbnc vbpc vrefx vrefy vbpl vbns iref
tran 0.1n 10.65u 0 1n uic
let supply = v(vdd)[length(v(vdd)) - 1]
let pixsupply = v(vpix)[length(v(vpix)) - 1]
let half = supply / 2
let unrecovered = 0
let slowest = -1

* each row's gain as the bench asks for it, and its swing band at the column in mV
* row 1 only brings the diode to the state a read leaves, row 5 rails the output at x8
let gains = vector(9)
let low = vector(9)
let high = vector(9)
let gains[2] = 4
let low[2] = -3
let high[2] = 3
let gains[3] = 4
let low[3] = 40
let high[3] = 60
let gains[4] = 4
let low[4] = 80
let high[4] = 110
let gains[5] = 8
let gains[6] = 4
let low[6] = -3
let high[6] = 3
let gains[7] = 2
let low[7] = 80
let high[7] = 120
let gains[8] = 1
let low[8] = 320
let high[8] = 440
let errors = vector(9) * 0 - 1
let swings = vector(9) * 0

foreach row 2 3 4 5 6 7 8
  let trel = -1
  let thold = -1
  let ttx = -1
  let ttxrise = -1
  meas tran trel when v(az)=half fall=$row
  meas tran thold when v(hold)=half fall=$row
  meas tran ttx when v(tx)=half fall=$row
  meas tran ttxrise when v(tx)=half rise=$row
  if (trel < 0) or (thold < 0) or (ttx < 0) or (ttxrise < 0)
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
    let gain = gains[$row]

    if (colrel < 0) or (colhold < 0) or (heldv < 0) or (vrefv < 0) or (heldedge < 0)
      echo "channel: FAILED, a measure found nothing in row $row"
    else
      let swing = colrel - colhold
      let swings[$row] = swing * 1e3
      let error = abs(heldv - vrefv - gain * swing) / gain
      let errors[$row] = error
      let swing_mv = swing * 1e3
      let error_mv = error * 1e3
      echo "row $row at x$&gain: column swing $&swing_mv mV, held $&heldv V, error $&error_mv mV"
    end

    * recovery after the transfer overload, last sample outside a 200 uV band around the hold edge's value
    * a sample test rather than meas, because a crossing that is never made would fail the whole run
    if $row < 5
      let lastout = -1
      if heldedge > 0
        let outside = (abs(v(held) - heldedge) gt 200e-6) * (time gt ttx) * (time lt thold)
        let lastout = vecmax(outside * time)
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

    * shared bias nets after the transfer overload, against their level before tx rises
    let tquiet = ttxrise - 10n
    let tafter = ttx + 60n
    foreach net vbp vbnc vbpc vrefx vrefy vbpl vbns iref
      let quiet = 0
      let after = 0
      let edge = 0
      meas tran quiet find v($net) at=tquiet
      meas tran after find v($net) at=tafter
      meas tran edge find v($net) at=thold
      let dafter = (after - quiet) * 1e6
      let dedge = (edge - quiet) * 1e6
      echo "row $row bias $net: $&dafter uV 60 ns after tx falls, $&dedge uV at the hold edge"
    end
  end
end

* figures, specification rows from rows 2 to 4 at x4, mode rows from rows 6 to 8
let e_vdd = 1
let e_vpix = 1
meas tran e_vdd integ i(vdd) from=1540n to=5440n
meas tran e_vpix integ i(vpix) from=1540n to=5440n
if (errors[2] < 0) or (errors[3] < 0) or (errors[4] < 0) or (e_vdd > 0) or (e_vpix > 0)
  echo "channel: FAILED, rows 2 to 4 not read or no supply current"
else
  let dark = swings[2]
  let halfscale = swings[3]
  let full = swings[4]
  echo "dark_mv = $&dark"
  echo "half_mv = $&halfscale"
  echo "full_mv = $&full"
  if (dark < low[2]) or (dark > high[2]) or (halfscale < low[3]) or (halfscale > high[3]) or (full < low[4]) or (full > high[4])
    echo "channel: FAILED, the column swing is outside the dark, half or full-scale band (dead pixel, shifter or sink)"
  else
    let worst = vecmax(errors[2,4])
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

* the mode change and over-range rows
if (errors[6] < 0) or (errors[7] < 0) or (errors[8] < 0)
  echo "channel: FAILED, rows 6 to 8 not read"
else
  let inside = 1
  foreach row 6 7 8
    if (swings[$row] < low[$row]) or (swings[$row] > high[$row])
      echo "channel: FAILED, the column swing of row $row is outside its band"
      let inside = 0
    end
  end
  if inside > 0
    let err_modes_mv = vecmax(errors[6,8]) * 1e3
    echo "err_modes_mv = $&err_modes_mv"
  end
end

* power in each mode over one row, row 5 at x8, row 7 at x2 and row 8 at x1
foreach mode 8 2 1
  if $mode = 8
    let from = 5440n
    set figure = power_x8_uw
  end
  if $mode = 2
    let from = 8040n
    set figure = power_x2_uw
  end
  if $mode = 1
    let from = 9340n
    set figure = power_x1_uw
  end
  let to = from + 1300n
  let e_row = 1
  let e_rowpix = 1
  meas tran e_row integ i(vdd) from=$&from to=$&to
  meas tran e_rowpix integ i(vpix) from=$&from to=$&to
  if (e_row < 0) and (e_rowpix < 0)
    let power_mode = -(supply * e_row + pixsupply * e_rowpix) / 1300e-9 * 1e6
    echo "$figure = $&power_mode"
  else
    echo "channel: FAILED, no supply current in the x$mode row"
  end
end
.endc
.end
