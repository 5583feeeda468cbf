#!/usr/bin/env tclsh
# usage: tclsh sizing/size_switches.tcl BUILD_FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here lib benches.tcl]
source [file join $here lib record.tcl]

set build [file normalize [lindex $argv 0]]
if {$build eq ""} {
    puts stderr "usage: tclsh sizing/size_switches.tcl BUILD_FOLDER"
    exit 2
}

set corner ss_cold
set width 1u
set nlengths {0.13u 0.15u 0.18u 0.2u 0.25u 0.3u 0.35u 0.4u 0.5u 0.6u 0.8u 1u}
set plengths {0.13u 0.15u 0.18u 0.2u 0.25u 0.3u 0.4u 0.5u}

# gate: node levels in V, on-resistance budget in ohm (none for fbrst)
set gates {
    az    {levels {0.4 0.45 0.5 0.55 0.6 0.65} budget 20e3}
    fb    {levels {0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8} budget 2e3}
    hold  {levels {0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8} budget 3e3}
    fbrst {levels {0.4} budget 20e3}
}

# A gate conducts over its range when it meets its budget with devices of at
# most 10 um each, which keeps the phase drivers and the dummies small.
set widest 10.0

# On-resistance from the channel conductance of both devices at zero drain-source
# voltage, with both terminals on the node level. The channel charge is the gate
# capacitance times the overdrive of each device, summed, at the level where it is largest.
proc sweep {folder lengths_n lengths_p levels} {
    global corner width
    set text [spice::header "transmission gate at $corner" $corner {}]
    append text "\nvdd vdd 0 {vdd}\nva a 0 0.4\nvb b 0 0.4\n"
    append text "[netlist::device xn a vdd b 0 n $width [lindex $lengths_n 0] 1]\n"
    append text "[netlist::device xp a 0 b vdd p $width [lindex $lengths_p 0] 1]\n"
    append text ".control\nset num_threads=1\n"
    set k 0
    foreach ln $lengths_n lp $lengths_p {
        append text "alter @n.xn.nsg13_lv_nmos\[l\]=$ln\nalter @n.xp.nsg13_lv_pmos\[l\]=$lp\n"
        set j 0
        foreach level $levels {
            append text "alter va dc=$level\nalter vb dc=$level\nop\n"
            foreach {dev model} {xn sg13_lv_nmos xp sg13_lv_pmos} {
                foreach q {gds cgg vgs vth} {
                    append text "let t=@n.$dev.n$model\[$q\]\necho \"fig ${dev}_${q}_${k}_$j \$&t\"\n"
                }
            }
            incr j
        }
        incr k
    }
    append text ".endc\n.end\n"
    set output [spice::run $folder gate $text]
    set figs [spice::figures $output [list xn_gds_0_0 xp_gds_[expr {$k - 1}]_[expr {$j - 1}]]]
    set results {}
    for {set i 0} {$i < $k} {incr i} {
        set resistances {}
        for {set m 0} {$m < $j} {incr m} {
            set g [expr {[dict get $figs xn_gds_${i}_$m] + [dict get $figs xp_gds_${i}_$m]}]
            lappend resistances [list [lindex $levels $m] [expr {$g > 0 ? 1.0 / $g : 1e30}]]
        }
        set charge 0.0
        for {set m 0} {$m < $j} {incr m} {
            set sum 0.0
            foreach dev {xn xp} {
                set overdrive [expr {abs([dict get $figs ${dev}_vgs_${i}_$m]) - abs([dict get $figs ${dev}_vth_${i}_$m])}]
                set sum [expr {$sum + [dict get $figs ${dev}_cgg_${i}_$m] * max($overdrive, 0.0)}]
            }
            set charge [expr {max($charge, $sum)}]
        }
        lappend results [list $resistances $charge]
    }
    return $results
}

proc worst_r {resistances} {
    return [lindex [measure::worst $resistances highest] 1]
}

record::start [file join $here record switches.txt] sizing/size_switches.tcl "transmission-gate length sweep" \
    "schematic simulations of single kit devices with junction areas"
record::line "corner $corner, lv devices $width wide, NMOS gate at vdd, PMOS gate at vss, both terminals on the node level."
record::line "r is the gate's highest on-resistance over the node range for 1 um devices, q the largest channel charge of both"
record::line "devices over the range (gate capacitance times overdrive), and r*q does not depend on the width."
record::line "width for budget is the width of each device that meets the budget. a gate conducts when that is $widest um or less."
record::line "fbrst has no budget of its own and is held to the az budget."

set failures 0
dict for {gate spec} $gates {
    set levels [dict get $spec levels]
    set budget [dict get $spec budget]
    record::section "$gate: [lindex $levels 0] to [lindex $levels end] V, budget [format %.0f [expr {$budget / 1e3}]] kOhm"
    record::line "nmos_l  pmos_l  r_kohm    q_fc    rq_ps  width_for_budget_um"
    set chosen_n {}
    if {[catch {
        set rows [sweep [file join $build ${gate}_n] $nlengths [lrepeat [llength $nlengths] 0.13u] $levels]
    } message]} {
        record::failure "$gate nmos sweep" $message
        incr failures
        continue
    }
    foreach ln $nlengths row $rows {
        lassign $row resistances charge
        set r [worst_r $resistances]
        set w [expr {$r / $budget}]
        record::line [format "%-7s %-7s %-9.2f %-7.2f %-6.2f %.2f" $ln 0.13u [expr {$r / 1e3}] [expr {$charge * 1e15}] [expr {$r * $charge * 1e12}] $w]
        if {$chosen_n eq "" && $w <= $widest} {
            set chosen_n $ln
        }
    }
    if {$chosen_n eq ""} {
        record::line "FAILED $gate: no nmos length up to [lindex $nlengths end] meets the budget with a 0.13 um pmos"
        incr failures
        continue
    }
    record::line "shortest nmos length that conducts with a 0.13 um pmos: $chosen_n"

    if {[catch {
        set rows [sweep [file join $build ${gate}_p] [lrepeat [llength $plengths] $chosen_n] $plengths $levels]
    } message]} {
        record::failure "$gate pmos sweep" $message
        incr failures
        continue
    }
    set chosen_p {}
    foreach lp $plengths row $rows {
        lassign $row resistances charge
        set r [worst_r $resistances]
        set w [expr {$r / $budget}]
        record::line [format "%-7s %-7s %-9.2f %-7.2f %-6.2f %.2f" $chosen_n $lp [expr {$r / 1e3}] [expr {$charge * 1e15}] [expr {$r * $charge * 1e12}] $w]
        if {$chosen_p eq "" && $w <= $widest} {
            set chosen_p [list $lp $r $charge]
        }
    }
    if {$chosen_p eq ""} {
        record::line "FAILED $gate: no pmos length meets the budget with nmos $chosen_n"
        incr failures
        continue
    }
    lassign $chosen_p lp r charge
    record::line "$gate result: nmos $chosen_n, pmos $lp, r [format %.1f [expr {$r / 1e3}]] kOhm at 1 um, r*q [format %.2f [expr {$r * $charge * 1e12}]] ps, [format %.2f [expr {$r / $budget}]] um each for [format %.0f [expr {$budget / 1e3}]] kOhm"
}

# gain switches: hv nmos at the drawn length, gate at vpix, both terminals on the summing node
set gain_levels {0.4 0.45 0.5 0.55 0.6 0.65}
set gain_budget 2e3
set gain_length 0.6u

# widths as cds_switches draws them
set gain_switches [dict create]
set f [open [file join $here .. cells cds_switches.sp]]
foreach line [split [read $f] \n] {
    if {[regexp {^(xsg[bcd])\s.*sg13_hv_nmos\s+w=(\S+)\s+l=(\S+)} $line -> name width length]} {
        if {$length ne $gain_length} {
            error "$name is $length long, the record sweeps $gain_length"
        }
        dict set gain_switches $name $width
    }
}
close $f
if {[dict size $gain_switches] != 3} {
    error "cells/cds_switches.sp holds [dict size $gain_switches] of the three gain switches"
}

proc gain_sweep {folder levels switches length} {
    global corner
    set text [spice::header "gain switches at $corner" $corner {}]
    append text "\nvg g 0 {vpix}\nva a 0 0.4\nvb b 0 0.4\n"
    dict for {name width} $switches {
        append text "$name a g b 0 sg13_hv_nmos w=$width l=$length\n"
    }
    append text ".control\nset num_threads=1\n"
    set j 0
    foreach level $levels {
        append text "alter va dc=$level\nalter vb dc=$level\nop\n"
        foreach name [dict keys $switches] {
            append text "let t=@n.$name.nsg13_hv_nmos\[gds\]\necho \"fig ${name}_$j \$&t\"\n"
        }
        incr j
    }
    append text ".endc\n.end\n"
    set output [spice::run $folder gain $text]
    set names {}
    for {set m 0} {$m < $j} {incr m} {
        foreach name [dict keys $switches] {
            lappend names ${name}_$m
        }
    }
    set figs [spice::figures $output $names]
    set results {}
    dict for {name width} $switches {
        set resistances {}
        for {set m 0} {$m < $j} {incr m} {
            set g [dict get $figs ${name}_$m]
            lappend resistances [list [lindex $levels $m] [expr {$g > 0 ? 1.0 / $g : 1e30}]]
        }
        dict set results $name [list $width [worst_r $resistances]]
    }
    return $results
}

record::section "gain: [lindex $gain_levels 0] to [lindex $gain_levels end] V, budget [format %.0f [expr {$gain_budget / 1e3}]] kOhm"
record::line "hv nmos $gain_length long at the widths of cds_switches, gate at vpix, no pmos. r is the highest on-resistance over the range."
record::line "switch  width  r_kohm"
if {[catch {gain_sweep [file join $build gain] $gain_levels $gain_switches $gain_length} rows]} {
    record::failure "gain switches" $rows
    incr failures
} else {
    dict for {name row} $rows {
        lassign $row width r
        record::line [format "%-7s %-6s %.2f" $name $width [expr {$r / 1e3}]]
        if {$r > $gain_budget} {
            record::line "FAILED $name: [format %.2f [expr {$r / 1e3}]] kOhm over the budget"
            incr failures
        }
    }
}

record::finish
exit [expr {$failures > 0}]
