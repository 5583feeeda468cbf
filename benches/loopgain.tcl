# loop gain by double injection (Middlebrook), from two ngspice wrdata files

source [file join [file dirname [file normalize [info script]]] .. sizing lib measure.tcl]

namespace eval loopgain {}

proc loopgain::read_wrdata {path vectors} {
    if {![file readable $path]} {
        error "loopgain: no ngspice output $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set columns [expr {3 * $vectors}]
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            error "loopgain: $path: expected $columns columns, got [llength $line]: $line"
        }
        set row [list [lindex $line 0]]
        for {set k 0} {$k < $vectors} {incr k} {
            set re [lindex $line [expr {3 * $k + 1}]]
            set im [lindex $line [expr {3 * $k + 2}]]
            if {![string is double -strict $re] || ![string is double -strict $im]
                    || $re != $re || $im != $im || abs($re) > 1e300 || abs($im) > 1e300} {
                error "loopgain: $path: not a number in: $line"
            }
            lappend row [list $re $im]
        }
        if {![string is double -strict [lindex $row 0]]} {
            error "loopgain: $path: bad frequency in: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "loopgain: $path holds no sweep"
    }
    return $rows
}

# Each run holds v(driver) v(load) i(vinj), with vinj from load (+) to driver (-).
# Run one injects 1 V in series, run two 1 A into the load node.
proc loopgain::gain {voltage_run current_run} {
    if {[llength $voltage_run] != [llength $current_run]} {
        error "loopgain: the two runs have different sweeps"
    }
    set result {}
    foreach one $voltage_run two $current_run {
        set frequency [lindex $one 0]
        if {abs([lindex $two 0] - $frequency) > 1e-6 * $frequency} {
            error "loopgain: frequencies differ, $frequency and [lindex $two 0]"
        }
        set tv [measure::cscale [measure::cdiv [lindex $one 1] [lindex $one 2]] -1.0]
        set forward [measure::cscale [lindex $two 3] -1.0]
        set ti [measure::cscale [measure::cdiv $forward [measure::cadd $forward {1.0 0.0}]] -1.0]
        set numerator [measure::cadd [measure::cmul $tv $ti] {-1.0 0.0}]
        set denominator [measure::cadd [measure::cadd $tv $ti] {2.0 0.0}]
        lappend result [list $frequency [measure::cdiv $numerator $denominator]]
    }
    return $result
}

# first fall of |T| through one, phase unwrapped from the lowest frequency
proc loopgain::margin {gain} {
    set pi [expr {acos(-1)}]
    set previous ""
    set unwrapped 0.0
    foreach point $gain {
        lassign $point frequency value
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq ""} {
            if {$magnitude <= 1.0} {
                error "loopgain: loop gain is [format %.3g $magnitude] at the lowest frequency"
            }
            if {abs($phase) > 45.0} {
                error "loopgain: phase is [format %.0f $phase] deg at the lowest frequency, not a negative-feedback loop"
            }
            set unwrapped $phase
        } else {
            set step [expr {$phase - $last_phase}]
            while {$step > 180.0} { set step [expr {$step - 360.0}] }
            while {$step < -180.0} { set step [expr {$step + 360.0}] }
            set unwrapped [expr {$unwrapped + $step}]
            lassign $previous f0 m0 p0
            if {$m0 > 1.0 && $magnitude <= 1.0} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set at [expr {$p0 + $share * ($unwrapped - $p0)}]
                return [list [expr {180.0 + $at}] $crossing]
            }
        }
        set last_phase $phase
        set previous [list $frequency $magnitude $unwrapped]
    }
    error "loopgain: loop gain never falls through one"
}
