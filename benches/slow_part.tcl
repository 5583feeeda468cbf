# slow part of the held output: constant, drift and one exponential fitted after the step

namespace eval slow {
    variable skip 70e-9
    variable probe 60e-9
    variable tau_low 1e-9
}

proc slow::read_held {path} {
    if {![file readable $path]} {
        error "slow_part: no held output $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "slow_part: $path line $number: expected time and v(held): $line"
        }
        lassign $line time value
        foreach word [list $time $value] {
            if {![string is double -strict $word] || $word != $word || abs($word) > 1e30} {
                error "slow_part: $path line $number: not a number: $word"
            }
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "slow_part: $path line $number: time does not increase"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "slow_part: $path holds no waveform"
    }
    list $times $values
}

# Gaussian elimination with partial pivoting on a small dense system
proc slow::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "slow_part: singular fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Weighted least squares of c, d and a at one tau. Times are scaled to the window and the
# exponential starts at the window, so the normal equations stay well conditioned. Each
# point is weighted by its share of the time axis, because the simulator's steps are uneven.
proc slow::fit_at {window tau} {
    lassign $window times values weights start span fixed
    lassign $fixed s0 s1 s2 v0 v1 vv
    set e0 0.0
    set e1 0.0
    set e2 0.0
    set ev 0.0
    foreach time $times value $values weight $weights {
        set scaled [expr {($time - $start) / $span}]
        set decay [expr {$weight * exp(-($time - $start) / $tau)}]
        set e0 [expr {$e0 + $decay}]
        set e1 [expr {$e1 + $decay * $scaled}]
        set e2 [expr {$e2 + $decay * exp(-($time - $start) / $tau)}]
        set ev [expr {$ev + $decay * $value}]
    }
    set normal [list [list $s0 $s1 $e0] [list $s1 $s2 $e1] [list $e0 $e1 $e2]]
    set right [list $v0 $v1 $ev]
    lassign [solve $normal $right] c d a
    set error [expr {max(0.0, $vv - $c * $v0 - $d * $v1 - $a * $ev)}]
    list $error $c $d $a
}

# fit from skip after the step to the end; returns slow_uv, tau_ns, drift_uv_per_us and rms_uv
proc slow::fit {times values step} {
    variable skip
    variable probe
    variable tau_low
    set start [expr {$step + $skip}]
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set times [lrange $times $first end]
    set values [lrange $values $first end]
    set count [llength $times]
    if {$count < 20} {
        error "slow_part: $count points from [expr {$skip * 1e9}] ns after the step, 20 needed"
    }
    set span [expr {[lindex $times end] - $start}]
    if {$span < 10 * $tau_low} {
        error "slow_part: the run ends too soon after the step"
    }

    # interval weights, and values about the last one
    set last [lindex $values end]
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        set left [lindex $times [expr {max($i - 1, 0)}]]
        set right [lindex $times [expr {min($i + 1, $count - 1)}]]
        lappend weights [expr {($right - $left) / 2.0 / $span}]
    }
    set values [lmap value $values {expr {$value - $last}}]
    set fixed [lrepeat 6 0.0]
    foreach time $times value $values weight $weights {
        set scaled [expr {($time - $start) / $span}]
        set terms [list $weight [expr {$weight * $scaled}] [expr {$weight * $scaled * $scaled}] \
            [expr {$weight * $value}] [expr {$weight * $scaled * $value}] [expr {$weight * $value * $value}]]
        set fixed [lmap sum $fixed term $terms {expr {$sum + $term}}]
    }
    set window [list $times $values $weights $start $span $fixed]

    # log grid of tau up to a third of the window, then golden section about the best point
    set tau_high [expr {$span / 3.0}]
    set steps 60
    set ratio [expr {pow($tau_high / $tau_low, 1.0 / $steps)}]
    set best -1
    set grid {}
    for {set k 0} {$k <= $steps} {incr k} {
        set tau [expr {$tau_low * pow($ratio, $k)}]
        set error [lindex [fit_at $window $tau] 0]
        lappend grid $tau $error
        if {$best < 0 || $error < $best_error} {
            set best $k
            set best_error $error
        }
    }
    set low [expr {log([lindex $grid [expr {2 * max($best - 1, 0)}]])}]
    set high [expr {log([lindex $grid [expr {2 * min($best + 1, $steps)}]])}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set one [expr {$high - $golden * ($high - $low)}]
    set two [expr {$low + $golden * ($high - $low)}]
    set error_one [lindex [fit_at $window [expr {exp($one)}]] 0]
    set error_two [lindex [fit_at $window [expr {exp($two)}]] 0]
    for {set k 0} {$k < 60} {incr k} {
        if {$error_one <= $error_two} {
            set high $two
            set two $one
            set error_two $error_one
            set one [expr {$high - $golden * ($high - $low)}]
            set error_one [lindex [fit_at $window [expr {exp($one)}]] 0]
        } else {
            set low $one
            set one $two
            set error_one $error_two
            set two [expr {$low + $golden * ($high - $low)}]
            set error_two [lindex [fit_at $window [expr {exp($two)}]] 0]
        }
    }
    set tau [expr {exp(($low + $high) / 2.0)}]
    lassign [fit_at $window $tau] error c d a

    # a is the size at the window's start; the figure is its size 60 ns after the step
    set slow [expr {abs($a) * exp(-($probe - $skip) / $tau)}]
    # v/s reads as uv/us
    set drift [expr {$d / $span}]
    list [expr {$slow * 1e6}] [expr {$tau * 1e9}] [expr {$drift}] [expr {sqrt($error) * 1e6}]
}

# current into the summing node in pA from the output's drift, which it sets through cf (400 fF over the gain)
proc slow::leak {drift gain} {
    if {$gain ni {1 2 4 8}} {
        error "slow_part: gain must be 1, 2, 4 or 8, not '$gain'"
    }
    expr {-$drift * 400.0 / $gain / 1000.0}
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/slow_part.tcl STEP_TIME_SECONDS"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "slow_part: SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {
    lassign [slow::read_held [file join $env(SIGNOFF_DIR) held.txt]] times values
    set gain [expr {[info exists env(SIGNOFF_GAIN)] ? $env(SIGNOFF_GAIN) : 4}]
    if {[string is double -strict $gain] && $gain == int($gain)} {
        set gain [expr {int($gain)}]
    }
    concat [slow::fit $times $values [lindex $argv 0]] [list $gain]
} result]} {
    puts "slow_part: FAILED, $result"
    exit 1
}
lassign $result slow tau drift rms gain
if {[catch {slow::leak $drift $gain} leak]} {
    puts "slow_part: FAILED, $leak"
    exit 1
}
puts [format "slow_uv = %.4g" $slow]
puts [format "slow_tau_ns = %.4g" $tau]
puts [format "drift_uv_per_us = %.4g" $drift]
puts [format "slow_rms_uv = %.3g" $rms]
puts [format "sum_leak_pa = %.4g" $leak]
