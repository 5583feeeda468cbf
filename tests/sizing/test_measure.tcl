#!/usr/bin/env tclsh
# usage: tclsh tests/sizing/test_measure.tcl BUILD_FOLDER

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing lib spice.tcl]
source [file join $root sizing lib measure.tcl]

set build [file normalize [lindex $argv 0]]
if {$build eq ""} {
    set build [file join $root build sizing test]
}
set cases [file join $root tests cases]
source [file join $root tests expect.tcl]

proc run_case {name} {
    global build cases
    set f [open [file join $cases $name.sp]]
    set text [read $f]
    close $f
    set folder [file join $build $name]
    file delete -force $folder
    spice::run $folder $name $text
    return $folder
}

# The pole check used by the sizing record: measured pole against an expected one.
proc pole_check {folder expected tolerance} {
    lassign [spice::read_wrdata [file join $folder known_pole.txt] 2] f out amp
    set pole [measure::pole $f $out]
    return [list [measure::within $pole $expected $tolerance] $pole]
}

# rc pole

set folder [run_case known_pole]
lassign [pole_check $folder 10.0e6 0.02] ok pole
expect "rc pole at 10 MHz" $ok "measured [format %.4g $pole] Hz"

lassign [spice::read_wrdata [file join $folder known_pole.txt] 2] f out amp
set unity [measure::unity $f $amp]
expect "unity gain at 159.15 MHz" [measure::within $unity 159.155e6 0.02] "measured [format %.4g $unity] Hz"
set gain [measure::dc_gain_db $amp]
expect "dc gain 60 dB" [expr {abs($gain - 60.0) < 0.1}] "measured [format %.3f $gain] dB"

# the same check on a copy with the pole moved by a factor of 2 must report a mismatch
set folder [run_case known_pole_moved]
lassign [pole_check $folder 10.0e6 0.02] ok pole
expect "moved pole reported as a mismatch" [expr {!$ok}] "measured [format %.4g $pole] Hz against 10 MHz"
expect "moved pole found at 5 MHz" [measure::within $pole 5.0e6 0.02] "measured [format %.4g $pole] Hz"

# loop gain by double injection against the analytic loop

set folder [run_case known_pole_loop]
lassign [spice::read_wrdata [file join $folder loop1.txt] 3] f va vb -
lassign [spice::read_wrdata [file join $folder loop2.txt] 3] f - - ip
lassign [measure::margin $f [measure::loop_gain $va $vb $ip]] fc pm

proc analytic_loop {f} {
    set p1 1.0e3
    set p2 [expr {1.0 / (2.0 * 3.14159265358979 * 5.0e3 * 1.0e-12)}]
    set magnitude [expr {500.0 / sqrt(1.0 + ($f / $p1) ** 2) / sqrt(1.0 + ($f / $p2) ** 2)}]
    set phase [expr {-(atan($f / $p1) + atan($f / $p2)) * 180.0 / 3.14159265358979}]
    return [list $magnitude $phase]
}
set low 1.0e3
set high 1.0e9
for {set k 0} {$k < 100} {incr k} {
    set middle [expr {sqrt($low * $high)}]
    if {[lindex [analytic_loop $middle] 0] > 1.0} {
        set low $middle
    } else {
        set high $middle
    }
}
set expected_fc [expr {sqrt($low * $high)}]
set expected_pm [expr {180.0 + [lindex [analytic_loop $expected_fc] 1]}]
expect "loop crossover" [measure::within $fc $expected_fc 0.02] "measured [format %.4g $fc] Hz, expected [format %.4g $expected_fc] Hz"
expect "loop phase margin" [expr {abs($pm - $expected_pm) < 1.0}] "measured [format %.2f $pm] deg, expected [format %.2f $expected_pm] deg"

# a loop of the wrong sign is refused
set flipped {}
foreach t [measure::loop_gain $va $vb $ip] {
    lappend flipped [measure::cscale $t -1.0]
}
expect_error "positive feedback refused" {measure::margin $f $flipped}

# missing and garbled output

expect_error "missing data file" {spice::read_wrdata [file join $build no_such_case known_pole.txt] 2}
expect_error "garbled data file" {spice::read_wrdata [file join $cases known_pole_garbled.txt] 2}
expect_error "data file with too few columns" {spice::read_wrdata [file join $folder loop1.txt] 4}
expect_error "garbled netlist" {run_case known_pole_garbled}
expect_error "figure missing from the output" {spice::figures "fig gain 80.1\n" {gain gbw}}
expect_error "figure that is not a number" {spice::figures "fig gain 8o.1\n" {gain}}
expect_error "response that never falls 3 dB" {
    measure::pole {1e3 1e4 1e5} {{1.0 0.0} {0.99 0.0} {0.98 0.0}}
}

# worst case in both orders

lassign [measure::worst {{0.4 80.2} {0.8 79.9}} lowest] level value
expect "lowest, second of two" [expr {$level == 0.8 && $value == 79.9}] "picked $level V at $value dB"
lassign [measure::worst {{0.8 79.9} {0.4 80.2}} lowest] level value
expect "lowest, first of two" [expr {$level == 0.8 && $value == 79.9}] "picked $level V at $value dB"
lassign [measure::worst {{a 1.2} {b 3.4}} highest] label value
expect "highest, second of two" [expr {$label eq "b"}] "picked $label"
lassign [measure::worst {{b 3.4} {a 1.2}} highest] label value
expect "highest, first of two" [expr {$label eq "b"}] "picked $label"
expect_error "worst of nothing" {measure::worst {}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
