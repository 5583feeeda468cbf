pixel read with column line, column sink and sink bias, dark, full, dark and dark rows
.include $ROOT/cells/level_shifter.sp
.include $ROOT/cells/pixel.sp
.include $ROOT/cells/column_sink.sp
.include $ROOT/cells/sink_bias.sp
.options method=gear reltol=1e-4
* The supplies ramp from zero and the run skips the operating point, which would leave pd and fd,
* between off devices, wherever the solver's fallback puts them. Every shifter latch has a driven input.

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

* row timing and charges
* Rows follow the sequencer's 1.3 us row, with rst for its first 200 ns and tx from 760 to 960 ns.
* The charge is a 4 nA pulse whose width sets it, from 520 ns into the row, after the reset settles.
.param row=1300n start=200n
.param iphoto=4n qfull=0.45f
.param chargeat=520n

* supplies
* vpix ramps after vdd, because the shifters pass a glitch onto tx while their inputs have no supply
vvdd vdd 0 pwl(0 0 50n {vdd})
vvpix vpix 0 pwl(0 0 50n 0 150n {vpix})
vbiassense vpix vpixbias 0

* row controls, 1 ns edges through 1 kOhm
* row 1 only brings the diode to the state that a read leaves, then rows 2 to 5 read dark, full,
* dark and dark
vrst rstdrive 0 pulse(0 {vdd} {start} 1n 1n 199n {row})
vtx txdrive 0 pulse(0 {vdd} {start+760n} 1n 1n 199n {row})
vsel seldrive 0 pwl(0 0 50n 0 51n {vdd})
rrst rstdrive rst 1k
rtx txdrive tx 1k
rsel seldrive sel 1k

* photodiode and the full row's charge
* Every tx edge pumps charge between the diode and the gate, so a diode that has just been read holds
* 0.5 to 0.8 fC below its pinning voltage. It starts with 1.2 fC, and row 1 takes the rest.
xdiode pd 0 pinned_diode
.ic v(pd)=1.08 v(xdiode.store)=-0.12
ipd pd 0 pulse(0 {iphoto} {start+2*row+chargeat} 1n 1n {qfull/iphoto-1n} 1)

* pixel and column line
xpixel vpix vdd 0 pd col rst tx sel pixel
ccol col 0 0.5p

* sink and its bias
iref vdd iin 1u
xbias iin vbn vbc vpixbias 0 sink_bias
vsinksense col sinktop 0
xsink sinktop vbn vbc 0 column_sink

.control
set num_threads=1
save col pd iin vbc i(vsinksense) i(vvpix) i(vbiassense)
tran 0.2n 6.7u 0 1n uic

* report
* a window past the end of the run averages to zero without an error, so the end time is checked too
let missing = 0
let tstop = time[length(time)-1]
if tstop < 6.65e-6
  echo "pixel_read: FAILED, the run stopped at $&tstop s"
  let missing = missing + 1
end

* column swing of each row, reset level before tx against the level at the hold edge
let swings = vector(4)
let resets = vector(4)
let index = 0
foreach rowstart 1.5e-6 2.8e-6 4.1e-6 5.4e-6
  let colreset = 1e30
  let colsignal = 1e30
  let ta = $rowstart + 700e-9
  let tb = $rowstart + 750e-9
  let tc = $rowstart + 1200e-9
  let td = $rowstart + 1250e-9
  meas tran colreset avg v(col) from=$&ta to=$&tb
  meas tran colsignal avg v(col) from=$&tc to=$&td
  if (colreset > 1e29) or (colsignal > 1e29)
    echo "pixel_read: FAILED, no column level in the row from $rowstart s"
    let missing = missing + 1
  else
    let swings[index] = (colreset - colsignal) * 1e3
    let resets[index] = colreset
  end
  let index = index + 1
end

* levels
let coltx = 1e30
let isink = 1e30
let ivpix = 1e30
let ibias = 1e30
let iinlevel = 1e30
let vbclevel = 1e30
let pdempty = 1e30
let pdfull = 1e30
meas tran coltx max v(col) from=3.56e-6 to=3.76e-6
meas tran isink avg i(vsinksense) from=3.95e-6 to=4.0e-6
meas tran ivpix avg i(vvpix) from=3.95e-6 to=4.0e-6
meas tran ibias avg i(vbiassense) from=3.95e-6 to=4.0e-6
meas tran iinlevel avg v(iin) from=3.95e-6 to=4.0e-6
meas tran vbclevel avg v(vbc) from=3.95e-6 to=4.0e-6
meas tran pdempty find v(pd) at=3.3e-6
meas tran pdfull find v(pd) at=3.55e-6
foreach name coltx isink ivpix ibias iinlevel vbclevel pdempty pdfull
  if $name > 1e29
    echo "pixel_read: FAILED, measure $name did not resolve"
    let missing = missing + 1
  end
end

if missing = 0
  let darkfirst = swings[0]
  let full = swings[1]
  let darkafter = swings[2]
  let darklast = swings[3]
  let lag = darkafter - darkfirst
  let colreset = resets[1]
  let txkick = (coltx - colreset) * 1e3
  let sinkua = isink * 1e6
  let vpixua = -ivpix * 1e6
  let biasua = ibias * 1e6
  echo "dark_first_mv = $&darkfirst"
  echo "full_mv = $&full"
  echo "dark_after_mv = $&darkafter"
  echo "dark_last_mv = $&darklast"
  echo "lag_mv = $&lag"
  echo "col_reset_v = $&colreset"
  echo "tx_kick_mv = $&txkick"
  echo "pd_empty_v = $&pdempty"
  echo "pd_full_v = $&pdfull"
  echo "sink_ua = $&sinkua"
  echo "vpix_ua = $&vpixua"
  echo "sink_bias_vpix_ua = $&biasua"
  echo "iin_v = $&iinlevel"
  echo "vbc_v = $&vbclevel"
  if (abs(darkfirst) > 3) or (abs(darkafter) > 3) or (abs(darklast) > 3)
    echo "pixel_read: FAILED, a dark row swings the column by more than 3 mV"
  end
  if (full < 80) or (full > 110)
    echo "pixel_read: FAILED, the full row swings the column outside 80 to 110 mV"
  end
end
.endc
.end
