# slow part of the held output: constant, drift, main pole and slow exponential fitted after the step

namespace eval slow {
    variable skip 20e-9
    variable probe 60e-9
    variable reach 250e-9
    variable floor 0.5e-6
    variable tau_low 1e-9
    variable steps 36
    variable apart 1.3
    variable better 1.5
    variable carry 0.1
    variable trace 1e-4
    variable resolution 0.05e-6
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

# Window from skip after the step to the end, as offsets from the last value. Each point is
# weighted by its share of the time axis, because the simulator's steps are uneven, over the
# square of the settling error still ahead of it plus a floor. The main settling is tens of mV
# at the window's start and the slow part some uV, so plain weights let the first nanoseconds
# choose both time constants. The floor keeps the tail's bend (up to 0.3 uV over the last us)
# from posing as a slow exponential.
proc slow::window {times values step} {
    variable skip
    variable reach
    variable floor
    set before [lsearch -sorted -real -bisect $times $step]
    if {$before < 0} {
        error "slow_part: no level before the step"
    }
    set level [lindex $values $before]
    set start [expr {$step + $skip}]
    set stop [lindex $times end]
    if {$stop < $step + $reach} {
        error [format "slow_part: the run ends %.4g ns after the step, %.4g ns needed" \
            [expr {($stop - $step) * 1e9}] [expr {$reach * 1e9}]]
    }
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set times [lrange $times $first end]
    set values [lrange $values $first end]
    set count [llength $times]
    if {$count < 100} {
        error "slow_part: $count points from [expr {$skip * 1e9}] ns after the step, 100 needed"
    }
    set span [expr {$stop - $start}]
    set last [lindex $values end]

    # offsets, scaled times and interval shares
    set offsets {}
    set scaled {}
    set ys {}
    set shares {}
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set left [lindex $times [expr {max($i - 1, 0)}]]
        set right [lindex $times [expr {min($i + 1, $count - 1)}]]
        lappend offsets [expr {$time - $start}]
        lappend scaled [expr {($time - $start) / $span}]
        lappend ys [expr {[lindex $values $i] - $last}]
        lappend shares [expr {($right - $left) / 2.0 / $span}]
    }

    # end level and drift from the second half
    set sums [lrepeat 5 0.0]
    foreach x $scaled y $ys share $shares {
        if {$x < 0.5} continue
        set terms [list $share [expr {$share * $x}] [expr {$share * $x * $x}] \
            [expr {$share * $y}] [expr {$share * $x * $y}]]
        set sums [lmap sum $sums term $terms {expr {$sum + $term}}]
    }
    lassign $sums s0 s1 s2 v0 v1
    lassign [solve [list [list $s0 $s1] [list $s1 $s2]] [list $v0 $v1]] end slope

    # error still ahead of each point, then the weights
    set ahead 0.0
    set envelope {}
    foreach x [lreverse $scaled] y [lreverse $ys] {
        set ahead [expr {max($ahead, abs($y - $end - $slope * $x))}]
        lappend envelope $ahead
    }
    set weights [lmap share $shares ahead [lreverse $envelope] {
        expr {$share / pow($ahead + $floor, 2)}
    }]
    set total [tcl::mathop::+ {*}$weights]
    set weights [lmap weight $weights {expr {$weight / $total}}]

    set fixed [lrepeat 6 0.0]
    foreach x $scaled y $ys weight $weights {
        set terms [list $weight [expr {$weight * $x}] [expr {$weight * $x * $x}] \
            [expr {$weight * $y}] [expr {$weight * $x * $y}] [expr {$weight * $y * $y}]]
        set fixed [lmap sum $fixed term $terms {expr {$sum + $term}}]
    }
    dict create offsets $offsets scaled $scaled ys $ys shares $shares weights $weights \
        fixed $fixed span $span size [expr {abs($last - $level)}]
}

# one exponential over the window, cut where it falls under 1e-25
proc slow::decay {window tau} {
    set limit [expr {57.6 * $tau}]
    set decays {}
    set weighted {}
    set e0 0.0
    set e1 0.0
    set ey 0.0
    set ee 0.0
    foreach offset [dict get $window offsets] x [dict get $window scaled] \
            y [dict get $window ys] weight [dict get $window weights] {
        if {$offset > $limit} break
        set decay [expr {exp(-$offset / $tau)}]
        set term [expr {$weight * $decay}]
        lappend decays $decay
        lappend weighted $term
        set e0 [expr {$e0 + $term}]
        set e1 [expr {$e1 + $term * $x}]
        set ey [expr {$ey + $term * $y}]
        set ee [expr {$ee + $term * $decay}]
    }
    list $decays $weighted $e0 $e1 $ey $ee
}

proc slow::cross {first second} {
    set decays [lindex $first 0]
    set weighted [lindex $second 1]
    set count [expr {min([llength $decays], [llength $weighted]) - 1}]
    set sum 0.0
    foreach decay [lrange $decays 0 $count] term [lrange $weighted 0 $count] {
        set sum [expr {$sum + $decay * $term}]
    }
    return $sum
}

# Weighted least squares of the constant, the drift and one or two exponentials whose decays
# are given; returns the weighted mean square error and the coefficients.
proc slow::combine {window parts {cross 0.0}} {
    lassign [dict get $window fixed] s0 s1 s2 v0 v1 vv
    set matrix [list [list $s0 $s1] [list $s1 $s2]]
    set right [list $v0 $v1]
    set row 2
    foreach part $parts {
        lassign $part - - e0 e1 ey ee
        lset matrix 0 end+1 $e0
        lset matrix 1 end+1 $e1
        set line [list $e0 $e1]
        foreach other $parts {
            lappend line [expr {$other eq $part ? $ee : $cross}]
        }
        lappend matrix $line
        lappend right $ey
        incr row
    }
    set coefficients [solve $matrix $right]
    set error $vv
    foreach coefficient $coefficients term $right {
        set error [expr {$error - $coefficient * $term}]
    }
    list [expr {max(0.0, $error)}] $coefficients
}

# sums of one or two exponentials in a single pass, for the refinement
proc slow::evaluate {window logs} {
    set rates [lmap log $logs {expr {exp(-$log)}}]
    lassign $rates first second
    set sums [lrepeat 9 0.0]
    lassign $sums a0 a1 ay aa b0 b1 by bb ab
    foreach offset [dict get $window offsets] x [dict get $window scaled] \
            y [dict get $window ys] weight [dict get $window weights] {
        set decay [expr {exp(-$offset * $first)}]
        set term [expr {$weight * $decay}]
        set a0 [expr {$a0 + $term}]
        set a1 [expr {$a1 + $term * $x}]
        set ay [expr {$ay + $term * $y}]
        set aa [expr {$aa + $term * $decay}]
        if {$second eq ""} continue
        set other [expr {exp(-$offset * $second)}]
        set term [expr {$weight * $other}]
        set b0 [expr {$b0 + $term}]
        set b1 [expr {$b1 + $term * $x}]
        set by [expr {$by + $term * $y}]
        set bb [expr {$bb + $term * $other}]
        set ab [expr {$ab + $term * $decay}]
    }
    set parts [list [list {} {} $a0 $a1 $ay $aa]]
    if {$second ne ""} {
        lappend parts [list {} {} $b0 $b1 $by $bb]
    }
    combine $window $parts $ab
}

# fit at one vertex; out of range or out of order scores as no fit
proc slow::score {window logs low high} {
    foreach log $logs {
        if {$log < $low || $log > $high} {
            return [list Inf $logs {}]
        }
    }
    if {[llength $logs] == 2 && [lindex $logs 0] >= [lindex $logs 1]} {
        return [list Inf $logs {}]
    }
    lassign [evaluate $window $logs] error coefficients
    list $error $logs $coefficients
}

# Nelder-Mead on the logarithms of the time constants, from a simplex one grid step wide
proc slow::refine {window logs step low high} {
    set size [llength $logs]
    set scored [list [score $window $logs $low $high]]
    for {set index 0} {$index < $size} {incr index} {
        set vertex $logs
        lset vertex $index [expr {[lindex $logs $index] + ($index == $size - 1 ? $step : -$step) / 2.0}]
        lappend scored [score $window $vertex $low $high]
    }
    for {set round 0} {$round < 200} {incr round} {
        set scored [lsort -real -index 0 $scored]
        set best [lindex $scored 0]
        set spread 0.0
        foreach entry [lrange $scored 1 end] {
            foreach value [lindex $entry 1] center [lindex $best 1] {
                set spread [expr {max($spread, abs($value - $center))}]
            }
        }
        if {$spread < 1e-5} break

        set worst [lindex $scored end]
        set centroid [lrepeat $size 0.0]
        foreach entry [lrange $scored 0 end-1] {
            set centroid [lmap sum $centroid value [lindex $entry 1] {expr {$sum + $value / $size}}]
        }
        set reflected [score $window [lmap c $centroid w [lindex $worst 1] {expr {2.0 * $c - $w}}] $low $high]
        if {[lindex $reflected 0] < [lindex $best 0]} {
            set expanded [score $window [lmap c $centroid w [lindex $worst 1] {expr {3.0 * $c - 2.0 * $w}}] $low $high]
            lset scored end [expr {[lindex $expanded 0] < [lindex $reflected 0] ? $expanded : $reflected}]
            continue
        }
        if {[lindex $reflected 0] < [lindex $scored end-1 0]} {
            lset scored end $reflected
            continue
        }
        set contracted [score $window [lmap c $centroid w [lindex $worst 1] {expr {($c + $w) / 2.0}}] $low $high]
        if {[lindex $contracted 0] < [lindex $worst 0]} {
            lset scored end $contracted
            continue
        }

        # shrink towards the best
        set shrunk [list $best]
        foreach entry [lrange $scored 1 end] {
            lappend shrunk [score $window [lmap b [lindex $best 1] v [lindex $entry 1] {expr {($b + $v) / 2.0}}] $low $high]
        }
        set scored $shrunk
    }
    lindex [lsort -real -index 0 $scored] 0
}

# plain rms of the fit's residual from the given offset on, in V
proc slow::residual {window logs coefficients from} {
    set rates [lmap log $logs {expr {exp(-$log)}}]
    set sum 0.0
    set total 0.0
    foreach offset [dict get $window offsets] x [dict get $window scaled] \
            y [dict get $window ys] share [dict get $window shares] {
        if {$offset < $from} continue
        set model [expr {[lindex $coefficients 0] + [lindex $coefficients 1] * $x}]
        foreach rate $rates coefficient [lrange $coefficients 2 end] {
            set model [expr {$model + $coefficient * exp(-$offset * $rate)}]
        }
        set sum [expr {$sum + $share * ($y - $model) ** 2}]
        set total [expr {$total + $share}]
    }
    expr {sqrt($sum / $total)}
}

# size of a component {tau, size at the window's start} at a time after the step
proc slow::at {component time} {
    variable skip
    lassign $component tau start
    if {$tau <= 0.0} {
        return 0.0
    }
    expr {$start * exp(-($time - $skip) / $tau)}
}

# The main pole carries the step: taken back to the step time its exponential holds a tenth of
# the step or more, where the bias kick holds a few mV. It must also hold 1e-4 of the step at
# the window's start, so that a vanishing fast term does not pass by extrapolation.
proc slow::carries {component size} {
    variable carry
    variable trace
    lassign $component tau start
    expr {$tau > 0.0 && $start >= $trace * $size && [at $component 0.0] >= $carry * $size}
}

# One and two exponentials on a log grid of time constants up to a fifth of the window, each
# refined from its best grid point. Returns slow_uv, slow_tau_ns, drift_uv_per_us, slow_rms_uv
# (from the probe on), main_tau_ns and a note, which is empty unless the slow part is decided
# absent or the main pole is not seen.
proc slow::fit {times values step} {
    variable skip
    variable probe
    variable tau_low
    variable steps
    variable apart
    variable better
    variable resolution
    set window [window $times $values $step]
    set span [dict get $window span]
    set low [expr {log($tau_low)}]
    set high [expr {log($span / 5.0)}]
    set pitch [expr {($high - $low) / ($steps - 1)}]

    # grid
    set parts {}
    for {set k 0} {$k < $steps} {incr k} {
        lappend parts [decay $window [expr {exp($low + $k * $pitch)}]]
    }
    set best_one {}
    set best_two {}
    for {set i 0} {$i < $steps} {incr i} {
        set error [lindex [combine $window [list [lindex $parts $i]]] 0]
        if {$best_one eq "" || $error < [lindex $best_one 0]} {
            set best_one [list $error $i]
        }
        for {set j [expr {$i + 1}]} {$j < $steps} {incr j} {
            set pair [list [lindex $parts $i] [lindex $parts $j]]
            set error [lindex [combine $window $pair [cross {*}$pair]] 0]
            if {$best_two eq "" || $error < [lindex $best_two 0]} {
                set best_two [list $error $i $j]
            }
        }
    }

    # refinement
    lassign $best_one - i
    lassign [refine $window [list [expr {$low + $i * $pitch}]] $pitch $low $high] \
        error_one logs_one coefficients_one
    lassign $best_two - i j
    lassign [refine $window [list [expr {$low + $i * $pitch}] [expr {$low + $j * $pitch}]] \
        $pitch $low $high] error_two logs_two coefficients_two
    foreach value [concat $error_one $logs_one $coefficients_one $error_two $logs_two $coefficients_two] {
        if {$value != $value || abs($value) > 1e300} {
            error "slow_part: the fit gave no number"
        }
    }

    # components as {tau, size at the window's start}
    set size [dict get $window size]
    set pair [lmap log $logs_two coefficient [lrange $coefficients_two 2 end] {
        list [expr {exp($log)}] [expr {abs($coefficient)}]
    }]
    lassign $pair main slow
    set single [list [expr {exp($logs_one)}] [expr {abs([lindex $coefficients_one 2])}]]
    set rms_one [expr {sqrt($error_one)}]
    set rms_two [expr {sqrt($error_two)}]

    # separation
    set reason ""
    if {[lindex $slow 0] < $apart * [lindex $main 0]} {
        set reason [format "the time constants %.3g and %.3g ns lie within a ratio of %.3g" \
            [expr {[lindex $main 0] * 1e9}] [expr {[lindex $slow 0] * 1e9}] $apart]
    } elseif {[carries $single $size] && $rms_one <= $better * $rms_two} {
        set reason [format "two exponentials fit %.3g times better than one, under %.3g" \
            [expr {$rms_two > 0.0 ? $rms_one / $rms_two : 1.0}] $better]
    }

    # roles
    set note ""
    set none [list 0.0 0.0]
    if {$reason ne ""} {
        set logs $logs_one
        set coefficients $coefficients_one
        if {[carries $single $size]} {
            set main $single
            set slow [list [lindex $single 0] 0.0]
            set note "no slow part distinct from the main pole, $reason"
        } else {
            set slow $single
            set main $none
            set note "no main pole in the window, $reason"
        }
    } else {
        set logs $logs_two
        set coefficients $coefficients_two
        if {![carries $main $size] && [carries $slow $size]} {
            set note [format "no slow part, the exponential beside the main pole is the faster one (%.3g ns)" \
                [expr {[lindex $main 0] * 1e9}]]
            set main $slow
            set slow [list [lindex $main 0] 0.0]
        } elseif {![carries $main $size]} {
            if {[at $main $probe] > [at $slow $probe]} {
                set slow $main
            }
            set main $none
            set note "no main pole in the window, neither exponential carries the step"
        }
    }
    set slow_tau [lindex $slow 0]
    set slow_size [at $slow $probe]
    if {$slow_size > 0.0 && $slow_size < $resolution} {
        set note [format "slow part of %.3g uV at %.3g ns, under the %.3g uV the fit resolves" \
            [expr {$slow_size * 1e6}] [expr {$slow_tau * 1e9}] [expr {$resolution * 1e6}]]
        set slow_size 0.0
    }

    # v/s reads as uv/us
    set drift [expr {[lindex $coefficients 1] / $span}]
    set rms [residual $window $logs $coefficients [expr {$probe - $skip}]]
    list [expr {$slow_size * 1e6}] [expr {$slow_tau * 1e9}] $drift [expr {$rms * 1e6}] \
        [expr {[lindex $main 0] * 1e9}] $note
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
    lassign [slow::fit $times $values [lindex $argv 0]] slow tau drift rms main note
    slow::leak $drift $gain
} leak]} {
    puts "slow_part: FAILED, $leak"
    exit 1
}
if {$note ne ""} {
    puts "slow_part: $note"
}
puts [format "slow_uv = %.4g" $slow]
puts [format "slow_tau_ns = %.4g" $tau]
puts [format "main_tau_ns = %.4g" $main]
puts [format "drift_uv_per_us = %.4g" $drift]
puts [format "slow_rms_uv = %.3g" $rms]
puts [format "sum_leak_pa = %.4g" $leak]
