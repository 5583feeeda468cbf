#!/usr/bin/env tclsh
# usage: tclsh tests/bench/test_slow_part.tcl [BUILD_FOLDER]
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches slow_part.tcl]
source [file join $root tests cases slow_part_cases.tcl]
source [file join $root tests expect.tcl]

set cases [file join $root tests cases]
set build [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build test_slow_part]}]
file delete -force $build
file mkdir $build

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc fit_case {name args} {
    global build
    set path [slow_case::write [file join $build $name.txt] 500e-9 0.8 {*}$args]
    lassign [slow::read_held $path] times values
    slow::fit $times $values 500e-9
}

# the script as signoff runs it, in a folder of its own
proc run_script {folder args} {
    global root
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches slow_part.tcl] {*}$args 2>@1} output]
    list $status $output
}

# rising exponential, rising drift: 2 mV at the step, 15 ns, 20 uV/us
set expected [expr {2e-3 * exp(-60.0 / 15.0) * 1e6}]
lassign [fit_case rising 2e-3 15e-9 20.0] slow tau drift
expect "size at 60 ns" [near $slow $expected 0.02] "$slow uV, expected $expected"
expect "tau" [near $tau 15.0 0.02] "$tau ns, expected 15"
expect "drift" [near $drift 20.0 0.02] "$drift uV/us, expected 20"

# falling exponential, falling drift: the size is absolute and the drift keeps its sign
set expected [expr {1e-3 * exp(-60.0 / 25.0) * 1e6}]
lassign [fit_case falling -1e-3 25e-9 -10.0] slow tau drift
expect "size at 60 ns, falling" [near $slow $expected 0.02] "$slow uV, expected $expected"
expect "tau, falling" [near $tau 25.0 0.02] "$tau ns, expected 25"
expect "drift, falling" [near $drift -10.0 0.02] "$drift uV/us, expected -10"

# what is left of a 6 ns main settling, 0.4 uV at 70 ns against 14 uV of the slow part
set expected [expr {1.5e-3 * exp(-60.0 / 15.0) * 1e6}]
lassign [fit_case beside_main 1.5e-3 15e-9 30.0 -0.05 6e-9] slow tau drift
expect "size beside the main pole" [near $slow $expected 0.1] "$slow uV, expected $expected"
expect "tau beside the main pole" [near $tau 15.0 0.1] "$tau ns, expected 15"
expect "drift beside the main pole" [near $drift 30.0 0.02] "$drift uV/us, expected 30"

# drift alone
lassign [fit_case drift_only 0.0 15e-9 30.0] slow tau drift
expect "no exponential" [expr {$slow < 0.05}] "$slow uV"
expect "drift alone" [near $drift 30.0 0.01] "$drift uV/us, expected 30"

# the script's printed figures and its failures
set folder [file join $build script]
file mkdir $folder
slow_case::write [file join $folder held.txt] 500e-9 0.8 2e-3 15e-9 20.0
lassign [run_script $folder 500e-9] status output
expect "script passes" [expr {$status == 0}] "exit $status"
expect "script prints the size" [regexp {slow_uv = ([0-9.e+-]+)} $output -> printed] $output
expect "printed size" [near $printed [expr {2e-3 * exp(-4.0) * 1e6}] 0.02] "$printed uV"
expect "script prints tau and drift" [expr {[regexp {slow_tau_ns = ([0-9.e+-]+)} $output -> tau]
    && [regexp {drift_uv_per_us = ([0-9.e+-]+)} $output -> drift]}] $output
expect "printed tau and drift" [expr {[near $tau 15.0 0.02] && [near $drift 20.0 0.02]}] "$tau ns, $drift uV/us"

file delete [file join $folder held.txt]
lassign [run_script $folder 500e-9] status output
expect "missing file fails" [expr {$status != 0 && [string match "*no held output*" $output]}] $output
file copy -force [file join $cases held_garbled.txt] [file join $folder held.txt]
lassign [run_script $folder 500e-9] status output
expect "garbled file fails" [expr {$status != 0 && [string match "*expected time and v(held)*" $output]}] $output
lassign [run_script $folder] status output
expect "missing step time fails" [expr {$status != 0}] $output

expect_error "missing file" {slow::read_held [file join $build none.txt]}
expect_error "short line" {slow::read_held [file join $cases held_garbled.txt]}
expect_error "not a number" {slow::read_held [file join $cases held_nan.txt]}
expect_error "run ends 50 ns after the step" {fit_case short 2e-3 15e-9 20.0 0.0 6e-9 550e-9}

# leakage into the summing node from the drift: 20 uV/us falling over 100 fF at x4 is 2 pA in
set leak [slow::leak -20.0 4]
expect "leak at x4" [near $leak 2.0 1e-9] "$leak pA, expected 2"
set leak [slow::leak -20.0 8]
expect "leak at x8, half the cf" [near $leak 1.0 1e-9] "$leak pA, expected 1"
set leak [slow::leak 10.0 1]
expect "leak out of the node at x1" [near $leak -4.0 1e-9] "$leak pA, expected -4"
expect_error "gain of 3" {slow::leak 10.0 3}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
