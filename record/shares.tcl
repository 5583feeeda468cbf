#!/usr/bin/env tclsh
# usage: tclsh record/shares.tcl BUILD_FOLDER RECORD

lassign $argv build record
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh record/shares.tcl BUILD_FOLDER RECORD"
    exit 2
}
source [file join [file dirname [file normalize [info script]]] lib runs.tcl]
cd $runs::root
set started [clock seconds]

set nets {vbp vbn vbnc vbpc vrefx vrefy vbpl vbns}
set corners {tt ss_hot ff_hot}
set delays {40 60 150}
set output held

# step and reference times of the settle bench
set settle [deck::slurp benches/settle.sp]
set step [deck::param $settle tstep]
set reference {}
foreach line [deck::logical [join [dict get [deck::parts $settle] control] \n]] {
    if {[regexp "^meas\\s+tran\\s+after\\s+find\\s+v\\($output\\)\\s+at=(\\S+)$" $line -> time]} {
        set reference [deck::value $time]
    }
}
if {$reference eq ""} {
    error "shares: benches/settle.sp has no 'meas tran after find v($output)' line"
}

# the output's error and each net's deviation at the delays after the step, against the reference
set lines [list "set numdgt=10" "let share_m_ref = -1" "meas tran share_m_ref find v($output) at=$reference" \
    "let share_ref = share_m_ref" "print share_ref"]
foreach delay $delays {
    set time [expr {$step + $delay * 1e-9}]
    lappend lines "let share_m_$delay = -1" "meas tran share_m_$delay find v($output) at=$time" \
        "let share_at$delay = share_m_$delay" "print share_at$delay" \
        "let share_e${delay}_uv = (share_m_$delay - share_m_ref) * 1e6" "print share_e${delay}_uv"
}
foreach net $nets {
    lappend lines "let share_m_$net = -1" "meas tran share_m_$net find v($net) at=$reference" \
        "let share_level_$net = share_m_$net" "print share_level_$net"
    foreach delay $delays {
        set time [expr {$step + $delay * 1e-9}]
        lappend lines "let share_m_${net}_$delay = -1" "meas tran share_m_${net}_$delay find v($net) at=$time" \
            "let share_${net}_d${delay}_uv = (share_m_${net}_$delay - share_m_$net) * 1e6" "print share_${net}_d${delay}_uv"
    }
}
set measured [deck::extend $settle $lines]

proc errors {figures} {
    global delays
    if {[runs::figure $figures share_ref] <= 0} {
        error "shares: the held output was not found at the reference time"
    }
    set out {}
    foreach delay $delays {
        if {[runs::figure $figures share_at$delay] <= 0} {
            error "shares: the held output was not found $delay ns after the step"
        }
        lappend out [runs::figure $figures share_e${delay}_uv]
    }
    return $out
}

# the deck as it is
set deck [file join $build as_is share_as_is.sp]
runs::write $deck $measured
set config [file join $build as_is readout.toml]
runs::config $config {} [list share_as_is $deck]
puts "bias shares: as it is at [join $corners {, }]"
runs::sim $config share_as_is $corners [file join $build as_is runs] [file join $build as_is runs.log]
set levels {}
foreach corner $corners {
    set figures [runs::figures [file join $build as_is runs] share_as_is $corner]
    dict set results $corner as_is [errors $figures]
    foreach net $nets {
        set level [runs::figure $figures share_level_$net]
        if {$level <= 0} {
            error "shares: $net was not found at $corner"
        }
        dict set levels $corner $net $level
        set deviation {}
        foreach delay $delays {
            lappend deviation [runs::figure $figures share_${net}_d${delay}_uv]
        }
        dict set deviations $corner $net $deviation
    }
}

# each net held at its level of the same corner
foreach corner $corners {
    set folder [file join $build $corner]
    set benches {}
    foreach net $nets {
        set deck [file join $folder share_$net.sp]
        runs::write $deck [deck::hold $measured $net [dict get $levels $corner $net]]
        lappend benches share_$net $deck
    }
    runs::config [file join $folder readout.toml] {} $benches
    puts "bias shares: each net held at $corner"
    runs::sim [file join $folder readout.toml] [dict keys $benches] [list $corner] \
        [file join $folder runs] [file join $folder runs.log]
    foreach net $nets {
        dict set results $corner $net [errors [runs::figures [file join $folder runs] share_$net $corner]]
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# record
proc cells {values} {
    set out {}
    foreach value $values {
        lappend out [format %.1f $value]
    }
    return $out
}
set version [lindex [split [exec $runs::signoff --version] \n] 0]
set text [list "# Bias nets' shares of the settling" "" \
    "The settle bench is run as it is and then once for each shared bias net, with that net held by an ideal\
voltage source at its level of the same corner, [format %.0f [expr {$reference * 1e9}]] ns into the run as it is.\
The output error is the held output less its value at that time, [join $delays {, }] ns after the\
step. A net's share is the error as it is less the error with the net held, so it is the part of\
the output's slow settling that the net's own motion causes. The net's own deviation is its level less\
its level at the reference time, from the run as it is. The held net is a diagnostic and never a sign-off bench." "" \
    "Generated by `make bias-shares` (record/shares.tcl) with $version on the schematic view, x4, at\
[join $corners {, }], without mismatch samples. It took [format %.1f $minutes] minutes. The extracted view,\
the other modes and the other corners were not run." ""]
foreach corner $corners {
    set base [dict get $results $corner as_is]
    lappend text "## $corner" "" \
        "| Net held | Own deviation at [join $delays {, }] ns (uV) | Error at 40 ns (uV) | Error at 60 ns (uV) | Error at 150 ns (uV) | Share at 40 ns (uV) | Share at 60 ns (uV) | Share at 150 ns (uV) |" \
        "|---|---|---|---|---|---|---|---|" \
        "| none, as it is | | [join [cells $base] { | }] | | | |"
    set total {0.0 0.0 0.0}
    foreach net $nets {
        set held [dict get $results $corner $net]
        set share {}
        foreach a $base b $held {
            lappend share [expr {$a - $b}]
        }
        set total [lmap a $total b $share {expr {$a + $b}}]
        lappend text "| $net | [join [cells [dict get $deviations $corner $net]] {, }] | [join [cells $held] { | }] | [join [cells $share] { | }] |"
    }
    lappend text "| sum of the shares | | | | | [join [cells $total] { | }] |" ""
}
runs::write $record "[join $text \n]\n"
puts [join $text \n]
puts "bias shares: recorded in $record, [format %.1f $minutes] minutes"
