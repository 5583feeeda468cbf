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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
