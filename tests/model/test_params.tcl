#!/usr/bin/env tclsh
# usage: tclsh tests/model/test_params.tcl [BUILD_FOLDER]
source [file join [file dirname [file normalize [info script]]] .. .. model params.tcl]

set root $params::root
set cases [file join $root tests cases]
set build [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build test_model]}]
source [file join $root tests expect.tcl]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# ngspice writes its tables beside the deck, so each case runs in its own folder
proc fit_case {name} {
    global build cases
    set folder [file join $build $name]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        params::run $folder $name [slurp [file join $cases $name.sp]]
        set voltage [loopgain::read_wrdata known_doublet_voltage.txt 3]
        set current [loopgain::read_wrdata known_doublet_current.txt 3]
    } finally {
        cd $here
    }
    params::fit_loop [loopgain::gain $voltage $current]
}

proc describe {fit} {
    format "unity %.4g MHz, doublet %.4g and %.4g MHz, pair %.4g and %.4g MHz, far pole %.4g MHz, rms %.2g" \
        [expr {[dict get $fit unity_hz] / 1e6}] [expr {[dict get $fit zero_hz] / 1e6}] \
        [expr {[dict get $fit pole_hz] / 1e6}] [expr {[dict get $fit high_zero_hz] / 1e6}] \
        [expr {[dict get $fit high_pole_hz] / 1e6}] [expr {[dict get $fit far_hz] / 1e6}] [dict get $fit rms]
}

# known loop
set known [fit_case known_doublet]
set text [describe $known]
expect "unity frequency" [near [dict get $known unity_hz] 30e6 0.002] $text
expect "doublet zero" [near [dict get $known zero_hz] 8.4e6 0.002] $text
expect "doublet pole" [near [dict get $known pole_hz] 8.0e6 0.002] $text
expect "upper zero" [near [dict get $known high_zero_hz] 60e6 0.005] $text
expect "upper pole" [near [dict get $known high_pole_hz] 80e6 0.005] $text
expect "far pole" [near [dict get $known far_hz] 450e6 0.01] $text
expect "loop gain at 1 kHz" [near [dict get $known dc] [expr {2000.0 / hypot(1.0, 1.0 / 15.0)}] 0.001] "[format %.1f [dict get $known dc]]"
expect "fit residual" [expr {[dict get $known rms] < 0.001}] $text

# doublet moved by a factor of 2
set moved [fit_case known_doublet_moved]
set text [describe $moved]
expect "moved zero" [near [dict get $moved zero_hz] 16.8e6 0.002] $text
expect "moved pole" [near [dict get $moved pole_hz] 16.0e6 0.002] $text
set ratio [expr {[dict get $moved pole_hz] / [dict get $known pole_hz]}]
expect "moved doublet told apart" [expr {abs($ratio - 2.0) < 0.01}] "pole ratio [format %.4f $ratio]"
expect "upper pair kept" [near [dict get $moved high_zero_hz] 60e6 0.005] $text
expect "unity frequency kept" [near [dict get $moved unity_hz] 30e6 0.002] $text

# capacitor groups from a netlist
# Every group differs from the others, so a swapped pair of groups fails as well as a wrong scale.
set groups [params::capacitors [file join $cases cds_caps_ratio.sp]]
set unit [expr {1.5e-15 * 5.72 * 5.72 + 0.04e-15 * 4.0 * 5.72}]
set known [dict create cin [expr {8.0 * $unit + 4e-15}] a [expr {$unit + 1e-15}] b [expr {$unit + 3e-15}] \
    c [expr {2.0 * $unit + 0.5e-15}] d [expr {4.0 * $unit + 2e-15}]]
foreach group {cin a b c d} {
    set value [dict get $groups $group]
    set expected [dict get $known $group]
    expect "capacitance of $group" [near $value $expected 1e-9] \
        "[format %.4f [expr {$value * 1e15}]] fF, expected [format %.4f [expr {$expected * 1e15}]] fF"
}
set ratios [params::ratios $groups]
foreach {mode members} {x1 {a b c d} x2 {a b c} x4 {a b} x8 {a}} {
    set cf 0.0
    foreach group $members { set cf [expr {$cf + [dict get $known $group]}] }
    set expected [expr {[dict get $known cin] / $cf}]
    expect "cin over cf at $mode" [near [dict get $ratios $mode] $expected 1e-9] \
        "[format %.6f [dict get $ratios $mode]], expected [format %.6f $expected]"
}
set ratios [params::ratios [params::capacitors [file join $root cells cds_caps.sp]]]
foreach {mode gain} {x1 1 x2 2 x4 4 x8 8} {
    expect "schematic array at $mode" [near [dict get $ratios $mode] $gain 1e-9] [format %.6f [dict get $ratios $mode]]
}
expect_error "array without groups" {params::capacitors [file join $cases cds_caps_old.sp]}
expect_error "garbled capacitor" {params::capacitors [file join $cases cds_caps_garbled.sp]}
expect_error "netlist without the array" {params::capacitors [file join $cases known_doublet.sp]}

# linearity of an exact and of a bowed ramp
set straight {}
set bowed {}
for {set k 0} {$k < 11} {incr k} {
    set x [expr {$k * 0.01}]
    lappend straight [list $x [expr {4.0 * $x}]]
    lappend bowed [list $x [expr {4.0 * $x + 0.004 * $x * (0.1 - $x) / 0.0025}]]
}
lassign [params::linearity $straight] inl dnl gain
expect "straight ramp" [expr {$inl < 1e-9 && abs($dnl) < 1e-9 && [near $gain 4.0 1e-12]}] "inl $inl %, dnl $dnl"
lassign [params::linearity $bowed] inl
expect "bowed ramp" [expr {abs($inl - 1.0) < 1e-6}] "inl [format %.6f $inl] %, expected 1 %"

set backward [lreplace $straight 5 5 [list 0.05 0.12]]
lassign [params::linearity $backward] inl dnl
expect "step backwards" [expr {$dnl <= -2.0}] "dnl [format %.3f $dnl] steps"

# drift of a known line after a decaying release, with uneven steps
proc drift_case {slope} {
    set rows {}
    set t 0.0
    while {$t < 600e-9} {
        lappend rows [list $t [expr {0.4 + $slope * $t + 2e-3 * exp(-$t / 10e-9)}]]
        set t [expr {$t + ($t < 300e-9 ? 0.3e-9 : 1.1e-9)}]
    }
    return $rows
}
set rising [params::drift [drift_case 12.5] 440e-9 499e-9]
expect "rising drift" [near $rising 12.5 1e-3] "[format %.4f $rising] V/s, expected 12.5"
set falling [params::drift [drift_case -33.0] 440e-9 499e-9]
expect "falling drift" [near $falling -33.0 1e-3] "[format %.4f $falling] V/s, expected -33"
expect_error "drift window reversed" {params::drift [drift_case 12.5] 499e-9 440e-9}
expect_error "drift window after the waveform" {params::drift [drift_case 12.5] 700e-9 800e-9}
expect_error "drift of a waveform out of order" {params::drift [lreverse [drift_case 12.5]] 440e-9 499e-9}

# leakage of the model's summing node: out drifts by -i/cf, cf = 400 fF over the ratio
set leak_parameters {gain_low_db 84.3 gain_mid_db 85.7 gain_high_db 86.0 feedback 0.1767
    gbw_mhz 157.4 doublet_zero_mhz 68.9 doublet_pole_mhz 61.9 high_zero_mhz 82.1
    high_pole_mhz 207.1 pole2_mhz 207.4 cin_cf 4.0 cin_cf_x1 1.0 cin_cf_x2 2.0 cin_cf_x8 8.0
    feedback_x1 0.44 feedback_x2 0.295 feedback_x8 0.099 slew_up_v_us 55.1 slew_down_v_us 30.8
    offset_mv 0.0 az_level_v 0.42 vdd_v 1.2 col_tau_ns 1.8 hold_ns 0.14}
proc leak_case {name current} {
    global build leak_parameters root
    set folder [file join $build leak_$name]
    file delete -force $folder
    file mkdir $folder
    set parameters $leak_parameters
    if {$current ne ""} {
        dict set parameters leak_pa $current
        dict set parameters cin_ff 400.0
    }
    set sources [list [file join $root model readout.sv] [file join $root benches model_tb.sv]]
    set path [file join $folder model.txt]
    params::simulate $folder leak_$name $sources model_tb $parameters \
        [list -Pmodel_tb.MODE=0 -Pmodel_tb.SETTLE_NS=600 "-Pmodel_tb.OUT_FILE=\"$path\""]
    set rows {}
    foreach row [params::table $path 3] {
        lappend rows [list [expr {[lindex $row 0] * 1e-9}] [lindex $row 1]]
    }
    params::drift $rows 800e-9 1090e-9
}
set without [leak_case none ""]
set outward [leak_case outward -2.0]
set inward [leak_case inward 2.0]
expect "model without leakage" [expr {abs($without) < 0.05}] "[format %.3f $without] V/s"
expect "current out of the summing node" [expr {abs($outward - $without - 20.0) < 0.2}] \
    "[format %.3f [expr {$outward - $without}]] V/s, expected 20"
expect "current into the summing node" [expr {abs($inward - $without + 20.0) < 0.2}] \
    "[format %.3f [expr {$inward - $without}]] V/s, expected -20"
expect_error "leakage that is not a number" {params::overrides model_tb [dict merge $leak_parameters {leak_pa nan cin_ff 400.0}]}

# missing and garbled output
expect_error "garbled netlist" {fit_case known_doublet_garbled}
expect_error "missing waveform" {params::transient [file join $build no_such_case out.txt] 1}
expect_error "garbled waveform" {params::transient [file join $cases known_pole_garbled.txt] 1}
expect_error "missing model output" {params::table [file join $build no_such_case model.txt] 3}
expect_error "garbled ota_dc log" {params::gain_levels "at out 0.4: gain 8a.1 dB\n"}
expect_error "ota_dc log without a level" {params::gain_levels "at out 0.4: gain 84.1 dB\nat out 0.6: gain 85.0 dB\n"}
expect_error "figure that is not a number" {params::figures "offset_mv = nan\n"}
expect_error "figure missing" {params::figure [params::figures "az_level_v = 0.4\n"] offset_mv}
expect_error "loop sweep too short" {params::fit_loop [lrange [loopgain::gain \
    [loopgain::read_wrdata [file join $build known_doublet known_doublet_voltage.txt] 3] \
    [loopgain::read_wrdata [file join $build known_doublet known_doublet_current.txt] 3]] 0 20]}

# the model's ota_dc deck runs the three levels that the model takes, and fails on a changed deck
set cases_netlist [file join $root tests cases known_pole.sp]
set levels_deck [params::ota_dc_deck /dev/null $cases_netlist]
expect "ota_dc deck at three levels" [expr {[regexp -all -line {^foreach target 0.4 0.6 0.8$} $levels_deck] == 1
    && [regexp -all {\(points = 3\)} $levels_deck] == 1 && [string first {0.5 0.55 0.6 0.65} $levels_deck] < 0}] "targets and count"
set saved_root $params::root
set params::root [file join $build no_project]
file mkdir [file join $params::root benches]
set handle [open [file join $params::root benches ota_dc.sp] w]
puts $handle "ota_dc\n.control\nforeach target 0.4 0.5 0.6\n.endc"
close $handle
expect_error "ota_dc deck without its nine levels" {params::ota_dc_deck /dev/null $cases_netlist}
set params::root $saved_root

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
