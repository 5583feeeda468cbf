#!/usr/bin/env tclsh
# usage: tclsh plots/prepare.tcl settle|modes|ota_gain|loop_gain|offset RUN FOLDER

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ss_hot ff_hot}
    variable loops {main az boostn boostp}
}

proc plots::fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc plots::lines_of {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# string is double takes nan and inf, which no figure may hold
proc plots::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# the view as the bench saw it: signoff heads each extracted cell with "NAME, extracted by"
proc plots::view_of {folder} {
    set extracted {}
    foreach line [lines_of [file join $folder cells.spice]] {
        if {[regexp {^\* (\S+), extracted by } $line -> cell]} {
            lappend extracted $cell
        }
    }
    expr {[llength $extracted] > 0 ? "extracted" : "schematic"}
}

# shown names the bench's folders in the run, and the view is read from one of them
proc plots::caption {run shown one} {
    return "make plots: $run, $shown, [view_of [file join $run $one]] view"
}

# gnuplot variables for the figure's script
proc plots::write_variables {path variables} {
    set handle [open $path w]
    foreach {name value} $variables {
        if {[number $value]} {
            puts $handle "$name = $value"
        } else {
            puts $handle "$name = '[string map {' ''} $value]'"
        }
    }
    close $handle
}

proc plots::mean_sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($n - 1))}]
}

# settling error of transistors and model
proc plots::settle {run folder} {
    set path [file join $run spec model tt settle_overlay.dat]
    set rows {}
    foreach line [lines_of $path] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![number [lindex $words 0]] || ![number [lindex $words 1]] || ![number [lindex $words 2]]} {
            fail "$path: not t_ns, transistor and model error: $line"
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        fail "$path holds no settling curve"
    }

    set at60 {}
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        lassign $before t0 a0 b0
        lassign $after t1 a1 b1
        if {$t0 <= 60.0 && $t1 >= 60.0 && $t1 > $t0} {
            set share [expr {(60.0 - $t0) / ($t1 - $t0)}]
            set at60 [list [expr {$a0 + $share * ($a1 - $a0)}] [expr {$b0 + $share * ($b1 - $b0)}]]
            break
        }
    }
    if {$at60 eq ""} {
        fail "$path does not reach 60 ns"
    }

    set handle [open [file join $folder settle.dat] w]
    puts $handle "# t_ns transistor_uv model_uv"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    write_variables [file join $folder settle.vars] [list \
        data [file join $folder settle.dat] \
        transistor60 [lindex $at60 0] \
        model60 [lindex $at60 1] \
        caption [caption $run spec/model/tt spec/model/tt]]
}

# held output of the settle bench at tt in each mode, against its 1.5 us value
proc plots::modes {run folder} {
    set step 500e-9
    set curves {}
    foreach gain {1 2 4 8} {
        set name [expr {$gain == 4 ? "tt" : "tt_gain_$gain"}]
        set path [file join $run spec settle $name held.txt]
        set rows {}
        foreach line [lines_of $path] {
            set words [regexp -all -inline {\S+} $line]
            if {$words eq ""} continue
            if {[llength $words] != 2 || ![number [lindex $words 0]] || ![number [lindex $words 1]]} {
                fail "$path: not time and held output: $line"
            }
            lappend rows $words
        }
        set final ""
        foreach row $rows {
            if {[lindex $row 0] >= 1.5e-6} {
                set final [lindex $row 1]
                break
            }
        }
        if {$final eq ""} {
            fail "$path does not reach 1.5 us"
        }

        # one point a nanosecond from the step to 200 ns after it
        set points {}
        set next 0
        foreach row $rows {
            lassign $row time value
            set after [expr {($time - $step) * 1e9}]
            if {$after >= $next && $next <= 200} {
                lappend points [list $next [format %.2f [expr {($value - $final) * 1e6}]]]
                incr next
            }
        }
        if {[llength $points] < 200} {
            fail "$path holds no settling curve"
        }
        dict set curves $gain $points
    }

    set handle [open [file join $folder modes.dat] w]
    puts $handle "# t_ns x1_uv x2_uv x4_uv x8_uv"
    foreach one [dict get $curves 1] two [dict get $curves 2] four [dict get $curves 4] eight [dict get $curves 8] {
        puts $handle [join [list [lindex $one 0] [lindex $one 1] [lindex $two 1] [lindex $four 1] [lindex $eight 1]] " "]
    }
    close $handle
    write_variables [file join $folder modes.vars] [list \
        data [file join $folder modes.dat] \
        caption [caption $run "spec/settle/tt and tt_gain_*" spec/settle/tt]]
}

# open-loop gain against output level, one block a corner
proc plots::ota_gain {run folder} {
    variable corners
    set handle [open [file join $folder ota_gain.dat] w]
    foreach corner $corners {
        set path [file join $run spec ota_dc $corner run.log]
        set points {}
        foreach line [lines_of $path] {
            if {[string match "ota_dc: FAILED*" $line]} {
                fail "$path: $line"
            }
            if {![string match "at out *" $line]} continue
            # a level that missed its working point is tried again from another start
            if {[regexp {^at out \S+, input start \S+ V: no working point} $line]} continue
            if {![regexp {^at out (\S+): gain (\S+) dB, } $line -> level gain] || ![number $level] || ![number $gain]} {
                fail "$path: not a gain line: $line"
            }
            if {[dict exists $points $level]} {
                fail "$path: output level $level twice"
            }
            dict set points $level $gain
        }
        if {[dict size $points] < 2} {
            fail "$path holds no gain sweep"
        }
        puts $handle "# $corner: out_v gain_db"
        dict for {level gain} $points {
            puts $handle "$level $gain"
        }
        puts $handle "\n"
    }
    close $handle
    write_variables [file join $folder ota_gain.vars] [list \
        data [file join $folder ota_gain.dat] \
        corners $corners \
        caption [caption $run spec/ota_dc/* spec/ota_dc/tt]]
}

# magnitude and phase of each loop at tt, phase unwrapped from the lowest frequency
proc plots::loop_gain {run folder} {
    variable root
    variable loops
    # stab.tcl returns before its bench part only when sourced at the top level
    uplevel #0 [list source [file join $root benches stab.tcl]]
    set bench [file join $run spec stab tt]
    set pi [expr {acos(-1)}]
    set titles {}
    set handle [open [file join $folder loop_gain.dat] w]
    foreach loop $loops {
        set sweeps {}
        foreach injection {voltage current} {
            set path [file join $bench ${loop}_$injection.txt]
            if {![file readable $path]} {
                fail "no file $path"
            }
            if {[catch {loopgain::read_wrdata $path 5} sweep]} {
                fail $sweep
            }
            dict set sweeps $injection $sweep
        }
        if {[catch {loopgain::gain [dict get $sweeps voltage] [dict get $sweeps current]} gain]} {
            fail "$loop loop: $gain"
        }

        puts $handle "# $loop: f_hz magnitude_db phase_deg"
        set unwrapped ""
        foreach point $gain {
            lassign $point frequency value
            lassign $value re im
            set phase [expr {atan2($im, $re) * 180.0 / $pi}]
            if {$unwrapped eq ""} {
                set unwrapped $phase
            } else {
                set step [expr {$phase - $last}]
                set step [expr {$step - 360.0 * round($step / 360.0)}]
                set unwrapped [expr {$unwrapped + $step}]
            }
            set last $phase
            set row [format "%.6e %.4f %.3f" $frequency [expr {20.0 * log10(hypot($re, $im))}] $unwrapped]
            if {![number [lindex $row 1]] || ![number [lindex $row 2]]} {
                fail "$loop loop: no finite gain at $frequency Hz"
            }
            puts $handle $row
        }
        puts $handle "\n"

        if {[catch {loopgain::margin $gain} found]} {
            lappend titles title_$loop "$loop, no crossing"
        } else {
            lassign $found margin crossing
            lappend titles title_$loop [format "%s: margin %.1f deg at %.3g MHz" $loop $margin [expr {$crossing / 1e6}]]
        }
    }
    close $handle
    write_variables [file join $folder loop_gain.vars] [list \
        data [file join $folder loop_gain.dat] \
        loops $loops \
        {*}$titles \
        caption [caption $run spec/stab/tt spec/stab/tt]]
}

# residual offset of each mismatch sample at tt
proc plots::offset {run folder} {
    set bench [file join $run spec offset]
    set samples [glob -nocomplain -types d -directory $bench tt_sample_*]
    if {[llength $samples] < 2} {
        fail "no mismatch samples at tt in $bench"
    }
    set values {}
    for {set k 1} {$k <= [llength $samples]} {incr k} {
        set path [file join $bench tt_sample_$k run.log]
        set found {}
        foreach line [lines_of $path] {
            if {[string match "offset: FAILED*" $line]} {
                fail "$path: $line"
            }
            if {![string match "offset_mv*" $line]} continue
            if {![regexp {^offset_mv = (\S+)$} $line -> value] || ![number $value]} {
                fail "$path: not an offset line: $line"
            }
            lappend found $value
        }
        if {[llength $found] != 1} {
            fail "$path: [llength $found] offset lines, not one"
        }
        lappend values [lindex $found 0]
    }

    lassign [mean_sigma $values] mean sigma
    set handle [open [file join $folder offset.dat] w]
    puts $handle "# offset_mv"
    puts $handle [join $values \n]
    close $handle
    write_variables [file join $folder offset.vars] [list \
        data [file join $folder offset.dat] \
        samples [llength $values] \
        mean $mean \
        sigma $sigma \
        caption [caption $run spec/offset/tt_sample_* spec/offset/tt_sample_1]]
}

lassign $argv figure run folder
if {$figure ni {settle modes ota_gain loop_gain offset} || $run eq "" || $folder eq ""} {
    puts stderr "usage: tclsh plots/prepare.tcl settle|modes|ota_gain|loop_gain|offset RUN FOLDER"
    exit 2
}
if {![file isdirectory $run]} {
    plots::fail "no run folder $run"
}
file mkdir $folder
plots::$figure [string trimright $run /] $folder
