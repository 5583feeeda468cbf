# synthetic held outputs with a known slow part, written as ngspice's wrdata writes v(held)

namespace eval slow_case {}

# Level 0.4 V before the step at t0, then final + drift (t - t0) + slow exponential and,
# when given, the main settling exponential. Steps are uneven like the simulator's:
# 0.05 ns for 20 ns after the step, then 0.1 to 0.9 ns in a fixed pattern.
proc slow_case::write {path t0 final a tau drift {main_a 0.0} {main_tau 6e-9} {stop 1.7e-6}} {
    set handle [open $path w]
    set time 0.0
    set pattern {0.1e-9 0.9e-9 0.3e-9 0.6e-9 0.2e-9 0.8e-9}
    set k 0
    while {$time <= $stop} {
        if {$time < $t0} {
            set value 0.4
        } else {
            set since [expr {$time - $t0}]
            set value [expr {$final + $drift * $since + $a * exp(-$since / $tau)}]
            if {$main_a != 0.0} {
                set value [expr {$value + $main_a * exp(-$since / $main_tau)}]
            }
        }
        puts $handle [format " %.15e  %.15e" $time $value]
        if {$time >= $t0 && $time < $t0 + 20e-9} {
            set time [expr {$time + 0.05e-9}]
        } else {
            set time [expr {$time + [lindex $pattern [expr {[incr k] % [llength $pattern]}]]}]
        }
    }
    close $handle
    return $path
}

# the same waveform at a fixed pitch, for runs with too few points
proc slow_case::sparse {path t0 pitch stop} {
    set handle [open $path w]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $pitch}]} {
        set value 0.4
        if {$time >= $t0} {
            set value [expr {0.8 - 0.4 * exp(-($time - $t0) / 6e-9)}]
        }
        puts $handle [format " %.15e  %.15e" $time $value]
    }
    close $handle
    return $path
}

# a copy with one line replaced
proc slow_case::garble {source path number text} {
    set handle [open $source r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lset lines [expr {$number - 1}] $text
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
