sequencer drive, two rows through d_cosim
.param vdd=1.2
.include $ROOT/benches/sequencer.inc
.model seq_logic d_cosim(simulation="$ROOT/build/seq/sequencer.so" delay=10p)

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_src clk 100
cclk clk 0 20f
vrst_n rst_n_src 0 pwl(0 0 50n 0 50.5n {vdd})
rrst_n rst_n_src rst_n 100
crst_n rst_n 0 20f

* gain_in at x2 through reset, so the first row takes it, then x4 from inside the first read
vgin1 gin1_src 0 pwl(0 0 1000n 0 1000.5n {vdd})
vgin0 gin0_src 0 pwl(0 {vdd} 1000n {vdd} 1000.5n 0)
rgin1 gin1_src gin1 100
rgin0 gin0_src gin0 100
cgin1 gin1 0 20f
cgin0 gin0 0 20f

xseq clk rst_n gin1 gin0 rst tx sel az fb hold gain1 gain0 vdd sequencer_drive

crst rst 0 20f
ctx tx 0 20f
csel sel 0 20f
caz az 0 20f
cfb fb 0 20f
chold hold 0 20f
cgain1 gain1 0 20f
cgain0 gain0 0 20f

.options noacct
.control
set num_threads=1
save vdd clk rst_n rst tx sel az fb hold gain1 gain0
tran 20p 2700n

let supply = mean(v(vdd))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let failures = 0

* edge table: signal, direction, occurrence, count of clocks since release
* Three clock edges fall inside reset, so count k is clock rise k + 4.
set sigs = ( sel rst rst rst rst az az az az fb fb fb fb hold hold hold hold tx tx tx tx gain1 gain0 gain1 gain0 )
set dirs = ( rise rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall fall rise rise fall )
set names = ( sel_rise1_ns rst_rise1_ns rst_fall1_ns rst_rise2_ns rst_fall2_ns az_rise1_ns az_fall1_ns az_rise2_ns az_fall2_ns fb_rise1_ns fb_fall1_ns fb_rise2_ns fb_fall2_ns hold_rise1_ns hold_fall1_ns hold_rise2_ns hold_fall2_ns tx_rise1_ns tx_fall1_ns tx_rise2_ns tx_fall2_ns gain1_fall1_ns gain0_rise1_ns gain1_rise2_ns gain0_fall1_ns )
compose occ values 1 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 1
compose clock values 0 0 10 65 75 0 25 65 90 25 65 90 130 25 63 90 128 38 48 103 113 0 0 65 65

let i = 0
repeat 25
  let j = i + 1
  set sig = $sigs[$&j]
  set dir = $dirs[$&j]
  set name = $names[$&j]
  let n = occ[i]
  let k = clock[i]
  let clock_rise = k + 4
  let t_clk = -1
  let t_edge = -1
  meas tran t_clk when v(clk)=$&half rise=$&clock_rise
  meas tran t_edge when v($sig)=$&half $dir=$&n
  let delay_ns = (t_edge - t_clk)*1e9
  if t_clk < 0 | t_edge < 0
    echo "*** FAILURE: $sig $dir $&n at clock $&k not found"
    let failures = failures + 1
  else
    if delay_ns < 0 | delay_ns > 2
      echo "*** FAILURE: $sig $dir $&n not at clock $&k, $&delay_ns ns after it"
      let failures = failures + 1
    else
      echo "$name = $&delay_ns"
    end
  end
  let i = i + 1
end

* every output low while rst_n is low, but gain at its reset value 10
foreach sig rst tx sel az fb hold gain0
  let v_max = -1
  meas tran v_max max v($sig) from=0 to=64n
  if v_max < 0 | v_max > 0.1*supply
    echo "*** FAILURE: $sig not low during reset"
    let failures = failures + 1
  end
end
let gain1_min = -1
meas tran gain1_min min v(gain1) from=10n to=64n
if gain1_min < 0.9*supply
  echo "*** FAILURE: gain1 not high during reset"
  let failures = failures + 1
end

* gain moves on those two edges alone, after gain1 has risen from the bridge's start
let gain1_extra = -1
let gain0_extra = -1
meas tran gain1_extra when v(gain1)=$&half cross=4
meas tran gain0_extra when v(gain0)=$&half cross=3
if gain1_extra > 0 | gain0_extra > 0
  echo "*** FAILURE: gain moves more than twice"
  let failures = failures + 1
end

* sel held at the supply through both rows
let sel_min = -1
let sel_max = -1
meas tran sel_min min v(sel) from=70n to=2700n
meas tran sel_max max v(sel) from=70n to=2700n
if sel_min < 0.99*supply | sel_max > 1.01*supply
  echo "*** FAILURE: sel leaves the supply level during the rows"
  let failures = failures + 1
end

* rst and tx never high together
let overlap = vecmax(v(rst)*v(tx))/(supply*supply)
if overlap > 0.01
  echo "*** FAILURE: rst and tx overlap"
  let failures = failures + 1
else
  echo "rst_tx_overlap = $&overlap"
end

* edge rate at the load
let tx_rise = -1
let tx_fall = -1
meas tran tx_rise trig v(tx) val=$&low rise=1 targ v(tx) val=$&high rise=1
meas tran tx_fall trig v(tx) val=$&high fall=1 targ v(tx) val=$&low fall=1
let tx_rise_ns = tx_rise*1e9
let tx_fall_ns = tx_fall*1e9
if tx_rise < 0 | tx_fall < 0
  echo "*** FAILURE: tx edge rate not measured"
  let failures = failures + 1
else
  if tx_rise_ns > 1 | tx_fall_ns > 1
    echo "*** FAILURE: tx edges slower than 1 ns"
    let failures = failures + 1
  else
    echo "tx_rise_ns = $&tx_rise_ns"
    echo "tx_fall_ns = $&tx_fall_ns"
  end
end

echo "failures = $&failures"
.endc
.end
