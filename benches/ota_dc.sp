ota_dc: open-loop gain over the output range, operating point held by a bench servo
.include $ROOT/cells/ota.sp
.include $ROOT/cells/bias.sp
.param vtarget=0.6

vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
iref vdd vbn dc 5u
xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias

* servo: sets the input so that out sits at vtarget, far below 1 Hz. The 1 GOhm
* also lets the solver's gmin steps open the loop at first and close it slowly.
.param vinit=0.5
vtgt tgt 0 {vtarget}
vmid mid 0 0.5
eservo drive mid out tgt 1000
rservo drive hold 1g
cservo hold 0 1
vac in hold dc 0 ac 1
* Diodes hold the input between about -1.6 and 2.6 V: unclamped, the servo has a false solution
* with out near ground and the input hundreds of volts below it. They carry about 10 fA here.
vclamplo clamplo 0 -1
vclamphi clamphi 0 2
dclamplo clamplo hold dclamp
dclamphi hold clamphi dclamp
.model dclamp d is=1e-14
xota in out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota
* cds load in the amplify phase
cload out 0 320f

* booster replicas driven to their output limits
eoffn xlow 0 vrefx 0 1
voffn xlow xlow2 0.05
xbnmax vrefx xlow2 bnmax vdd 0 vbp vbpl vbns vbnc boost_ncascode
eoffp ylow 0 vrefy 0 1
voffp ylow2 ylow 0.05
xbpmin vrefy ylow2 bpmin vdd 0 vbp vbn vbpc boost_pcascode

* the boosted cascode has false operating points with a booster at a rail, so the solver starts near the working one;
* where it still falls to its transient fallback, which never charges the servo's capacitor, the level is tried
* again from another input start
.nodeset v(xota.x)=0.15 v(xota.gn)=0.6 v(xota.gp)=0.5 v(out)={vtarget} v(in)={vinit} v(hold)={vinit} v(drive)={vinit}
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
let lowest = 1e9
let headn = 1e9
let headp = 1e9
let points = 0
* each level starts afresh from the nodesets; an attempt counts only when the
* small-signal run and the operating point agree on a working OTA: out within
* 5 mV of the level and a gain above 40 dB (a false point reads far below)
foreach target 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  let found = 0
  foreach start 0.5 0.45 0.55 0.4 0.6
    if found = 0
      alterparam vtarget = $target
      alterparam vinit = $start
      reset
      ac lin 1 1 1
      let gac = db(abs(v(out)/v(in)))
      set gain_text = $&gac
      op
      let gdb0 = $gain_text
      let outlevel = v(out)
      let hn = (v(bnmax) - v(xota.gn)) * 1e3
      let hp = (v(xota.gp) - v(bpmin)) * 1e3
      if (abs(outlevel - $target) < 0.005) and (gdb0 > 40)
        let found = 1
        echo "at out $target: gain $&gdb0 dB, out $&outlevel V, boostn headroom $&hn mV, boostp headroom $&hp mV, input start $start V"
        if gdb0 < lowest
          let lowest = gdb0
        end
        if hn < headn
          let headn = hn
        end
        if hp < headp
          let headp = hp
        end
        let points = points + 1
      else
        echo "at out $target, input start $start V: no working point (out $&outlevel V, gain $&gdb0 dB)"
      end
    end
  end
  if found = 0
    echo "ota_dc: FAILED, the servo missed out = $target from every start"
  end
end
if (points = 9) and (lowest > -1e8) and (lowest < 1e8)
  echo "gain_db = $&lowest"
  echo "boostn_headroom_mv = $&headn"
  echo "boostp_headroom_mv = $&headp"
else
  echo "ota_dc: FAILED, no gain figure"
end
.endc
.end
