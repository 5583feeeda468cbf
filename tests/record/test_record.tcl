#!/usr/bin/env tclsh
# usage: tclsh tests/record/test_record.tcl
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root record lib runs.tcl]
source [file join $root record lib leak.tcl]
source [file join $root tests expect.tcl]

set known [deck::slurp [file join $root tests cases record_known.sp]]
set garbled [deck::slurp [file join $root tests cases record_garbled.sp]]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected) + 1e-20}
}

# deck parts and numbers
set parts [deck::parts $known]
expect "title" [expr {[string match "known deck*" [dict get $parts title]]}] [dict get $parts title]
expect "control block" [expr {[llength [dict get $parts control]] == 5}] "[llength [dict get $parts control]] lines"
expect "tstep" [expr {[near [deck::param $known tstep] 500e-9]}] [deck::param $known tstep]
expect "suffixes" [expr {[near [deck::value 2k] 2e3] && [near [deck::value 3meg] 3e6] && [near [deck::value 0.1n] 1e-10]}] "2k 3meg 0.1n"
expect_error "number with a unit that is not one" {deck::value 5x}
expect_error "missing parameter" {deck::param $known tstop}

# holding a bias net
set held [deck::hold $known vbp 0.9150752123]
set holdparts [deck::parts $held]
expect "source in the circuit" [expr {"vhold_vbp vbp 0 dc 0.9150752123" in [dict get $holdparts circuit]}] "level kept to 10 digits"
expect "control block kept" [expr {[dict get $holdparts control] eq [dict get $parts control]}] "unchanged"
expect "bias instance kept" [expr {[deck::instance $held bias] eq {xbias {vbn vdd vbp}}}] [deck::instance $held bias]
expect_error "net not on the bias instance" {deck::hold $known vrefx 0.19}
expect_error "level not a number" {deck::hold $known vbp 0.9x}
expect_error "no bias instance" {deck::hold [string map {" bias\n" " bias2\n"} $known] vbp 0.9}
expect_error "two bias instances" {deck::hold [string map {"xbias vbn vdd vbp bias" "xbias vbn vdd vbp bias\nxbias2 vbn vdd vbp bias"} $known] vbp 0.9}
expect_error "garbled deck, control block not closed" {deck::hold $garbled vbp 0.9}
expect_error "garbled deck, no control block" {deck::hold [string map {.control * .endc *} $known] vbp 0.9}
expect_error "garbled deck, subcircuit not closed" {deck::subckts [string map {".ends\n.param" ".param"} $known]}

# control lines added before .endc
set extended [deck::parts [deck::extend $known {{print x}}]]
expect "added before .endc" [expr {[lrange [dict get $extended control] end-1 end] eq {{print x} .endc}}] [lrange [dict get $extended control] end-1 end]

# leaves named from the top
set leaves [deck::leaves $known {}]
set byname {}
foreach leaf $leaves {
    dict set byname [lindex $leaf 0] [lrange $leaf 1 2]
}
expect "input device" [expr {[dict get $byname xamp.xm1] eq {sg13_lv_nmos {xamp.x sum 0 0}}}] [dict get $byname xamp.xm1]
expect "continuation joined" [expr {[dict get $byname xamp.xm2] eq {sg13_lv_nmos {out vbp xamp.x 0}}}] [dict get $byname xamp.xm2]
expect "capacitor" [expr {[dict get $byname xcin] eq {cap_cmim {sum col}}}] [dict get $byname xcin]
expect "plain element" [expr {[dict get $byname cw] eq {c {sum 0}}}] [dict get $byname cw]
set probed [lmap leaf [leak::probed $leaves sum] {lindex $leaf 0}]
expect "devices on sum" [expr {$probed eq {xamp.xm1 xsw}}] $probed
expect_error "ports against nodes" {deck::leaves [string map {"xamp sum out vdd vbp amp" "xamp sum out vdd amp"} $known] {}}

# terms of a device with drain, gate, source and bulk figures that add up (A)
set op [dict create sdint 1 vgt 2.0 ids 2e-12 idb 0.3e-12 isb 0.1e-12 igs 1e-12 igd 0.5e-12 igb 0.01e-12 \
    igidl 0 igisl 0 iavl 0 ide 1.8e-12 ise -2.9e-12 ige 1.51e-12 ibe -0.41e-12]
set leaf {xm sg13_lv_nmos {d g s b}}
set gate [leak::into $leaf $op g]
expect "gate on the node" [expr {[near [dict get $gate total] -1.51e-12] && [near [dict get $gate gate] -1.51e-12]}] [dict get $gate total]
set source [leak::into $leaf $op s]
expect "source on the node" [expr {[near [dict get $source total] 2.9e-12] && [near [dict get $source channel] 2e-12]
    && [near [dict get $source gate] 1e-12] && [near [dict get $source junction] -0.1e-12]}] $source
set swapped [leak::into $leaf [dict replace $op sdint -1] s]
expect "source taken as drain inside" [expr {[near [dict get $swapped total] -1.8e-12] && [near [dict get $swapped channel] -2e-12]
    && [near [dict get $swapped gate] 0.5e-12] && [near [dict get $swapped junction] -0.3e-12]}] $swapped
set both [leak::into $leaf $op {d s}]
expect "drain and source on the node" [expr {[near [dict get $both total] 1.1e-12] && [dict get $both channel] == 0.0}] $both
expect_error "terms against terminal currents" {leak::into $leaf [dict replace $op ide 1.9e-12] d}
expect_error "sdint missing its sign" {leak::into $leaf [dict replace $op sdint 0] d}

# nets joined through on switches
set switches {{xon sg13_hv_nmos {plate g1 sum 0}} {xoff sg13_hv_nmos {plate2 g2 sum 0}}}
set ops [list [dict create vgt 2.5] [dict create vgt -0.9]]
set nodes [leak::joined sum $switches $ops]
expect "on switch joins its plate" [expr {$nodes eq {sum plate}}] $nodes
expect_error "on switch to a rail" {leak::joined sum {{xon sg13_hv_nmos {vss g1 sum 0}}} [list [dict create vgt 2.5]]}

# figures of a run log
set figures [runs::read_figures "a = 1.5\nb = 2e-12\nlevel = 3 at= 4\nb = 2.0000e-12\nc = 1\nc = 2\nd = nan\n"]
expect "figure" [expr {[runs::figure $figures a] == 1.5}] [runs::figure $figures a]
expect "repeated figure of one value" [expr {[runs::figure $figures b] == 2e-12}] [runs::figure $figures b]
expect "meas line with its time left out" [expr {![dict exists $figures level]}] [dict keys $figures]
expect_error "figure printed with two values" {runs::figure $figures c}
expect_error "figure that is not a number" {runs::figure $figures d}
expect_error "figure missing" {runs::figure $figures e}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
