#!/usr/bin/env tclsh
# usage: tclsh record/leakage.tcl BUILD_FOLDER RECORD

lassign $argv build record
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh record/leakage.tcl BUILD_FOLDER RECORD"
    exit 2
}
source [file join [file dirname [file normalize [info script]]] lib runs.tcl]
source [file join [file dirname [file normalize [info script]]] lib leak.tcl]
cd $runs::root
set started [clock seconds]

set net sum
set column col
set output held
set modes {4 8}
set corners {ff_hot x_ff_cold}
set crossing {x_ff_cold {process ff vdd 1.26 temp -20 passives bcs vpix 3.6}}

# circuit of the settle bench, cells from their schematics
set settle [deck::slurp benches/settle.sp]
set library {}
foreach path [lsort [glob cells/*.sp]] {
    dict for {name cell} [deck::subckts [deck::slurp $path]] {
        if {[dict exists $library $name]} {
            error "leakage: subcircuit $name defined twice, again in $path"
        }
        dict set library $name $cell
    }
}
set leaves [deck::leaves $settle $library]
set probed [leak::probed $leaves $net]
if {![llength $probed]} {
    error "leakage: no transistor on $net in benches/settle.sp"
}
set inputs {}
foreach leaf $leaves {
    if {[lindex $leaf 1] eq "cap_cmim" && [lsort [lindex $leaf 2]] eq [lsort [list $net $column]]} {
        lappend inputs $leaf
    }
}
if {![llength $inputs]} {
    error "leakage: no cap_cmim between $net and $column"
}

# the tail row's window and the bench's own transient
set window {}
set tran {}
foreach line [deck::logical [join [dict get [deck::parts $settle] control] \n]] {
    if {[regexp {^meas\s+tran\s+tail\s+max\s+\S+\s+from=(\S+)\s+to=(\S+)$} $line -> from to]} {
        set window [list [deck::value $from] [deck::value $to]]
    }
    if {[regexp {^tran\s} $line]} {
        set tran $line
    }
}
if {$window eq "" || $tran eq ""} {
    error "leakage: benches/settle.sp has no tail measure or no tran line"
}
lassign $window from to

# own control block: the held output over the window, then every device's currents at the end
set lines [list "set num_threads=1" "set numdgt=10" $tran]
set middle [expr {($from + $to) / 2}]
foreach {name time} [list from $from middle $middle to $to] {
    lappend lines "let held_$name = -1" "meas tran held_$name find v($output) at=$time" \
        "let leak_$name = held_$name" "print leak_$name"
}
lappend lines {*}[leak::probe_lines $probed]
set k 0
foreach leaf $inputs {
    lappend lines "let leak_cin_$k = @[leak::device $leaf]\[capacitance\]" "print leak_cin_$k"
    incr k
}
set deck [file join $build leakage.sp]
runs::write $deck [deck::replace_control $settle "leakage: currents into the summing node with the output held" $lines]
set config [file join $build readout.toml]
runs::config $config $crossing [list leakage $deck]

# runs
set runs {}
foreach mode $modes {
    set out [file join $build x$mode]
    puts "leakage: x$mode at [join $corners {, }]"
    runs::sim $config {leakage settle} $corners $out $out.log --at gain=$mode
    foreach corner $corners {
        dict set runs $mode $corner leakage [runs::figures $out leakage $corner]
        dict set runs $mode $corner settle [runs::figures $out settle $corner]
    }
}

# currents into the summing node and every net that an on switch joins to it
proc pa {current} {
    set text [format %.4f [expr {$current * 1e12}]]
    expr {$text eq "-0.0000" ? "0.0000" : $text}
}
set summary {}
set details {}
foreach mode $modes {
    foreach corner $corners {
        set figures [dict get $runs $mode $corner leakage]
        set ops {}
        set k 0
        foreach leaf $probed {
            set op {}
            foreach quantity $leak::quantities {
                dict set op $quantity [runs::figure $figures leak_${k}_$quantity]
            }
            lappend ops $op
            incr k
        }
        set nodes [leak::joined $net $probed $ops]
        set rows {}
        set total 0.0
        set largest {}
        set capacitors {}
        foreach leaf $leaves {
            lassign $leaf path cell terminals
            set on {}
            foreach node $terminals {
                if {$node in $nodes} {
                    lappend on $node
                }
            }
            if {![llength $on]} {
                continue
            }
            if {$cell eq "cap_cmim" || $cell eq "c"} {
                dict incr capacitors $cell
                continue
            }
            set index [lsearch -exact $probed $leaf]
            if {$index < 0} {
                error "leakage: $path ($cell) is on [join $on {, }] and has no currents in the run"
            }
            set into [leak::into $leaf [lindex $ops $index] $nodes]
            set total [expr {$total + [dict get $into total]}]
            if {$largest eq "" || abs([dict get $into total]) > abs([lindex $largest 1])} {
                set largest [list $path [dict get $into total]]
            }
            set state [expr {[dict get [lindex $ops $index] vgt] > 0 ? "on" : "off"}]
            lappend rows "| $path | $cell, $state | [join [dict get $into terminals] {, }] | [pa [dict get $into gate]] | [pa [dict get $into junction]] | [pa [dict get $into channel]] | [pa [dict get $into total]] |"
        }
        lappend rows "| every device | | | | | | [pa $total] |"
        set capacitance 0.0
        for {set k 0} {$k < [llength $inputs]} {incr k} {
            set capacitance [expr {$capacitance + [runs::figure $figures leak_cin_$k]}]
        }
        set settled [dict get $runs $mode $corner settle]
        set gain [runs::figure $settled gain]
        set tail [runs::figure $settled tail_uv]
        set feedback [expr {$capacitance / $gain}]
        foreach name {from middle to} {
            set held_$name [runs::figure $figures leak_$name]
            if {[set held_$name] <= 0} {
                error "leakage: the held output was not found at x$mode $corner"
            }
        }
        # the stage inverts, so a current into the summing node moves the output down
        set predicted [expr {-$total * ($to - $from) / $feedback * 1e6}]
        set slope [expr {-$feedback * ($held_to - $held_middle) / ($to - $middle)}]
        set share [expr {abs($total) > 0 ? 100.0 * [lindex $largest 1] / $total : 0.0}]
        lappend summary [format "| %s | x%s | %s | %s | %s, %.1f%% | %s | %.2f | %.2f | %.2f |" \
            $corner $mode [join $nodes {, }] [pa $total] [lindex $largest 0] $share [pa $slope] \
            [expr {$feedback * 1e15}] $predicted $tail]
        set notes {}
        dict for {cell count} $capacitors {
            lappend notes "$count $cell"
        }
        lappend details "## $corner, x$mode" "" \
            "The summing node is [join $nodes {, }] here. Positive currents flow into it. [join $notes { and }] capacitors touch it and carry no DC term in the models." "" \
            "| Device | Model, state | Terminals on it | Gate (pA) | Junction (pA) | Channel (pA) | Total (pA) |" \
            "|---|---|---|---|---|---|---|" {*}$rows ""
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# record
set version [lindex [split [exec $runs::signoff --version] \n] 0]
set text [list "# Summing-node leakage" "" \
    "The held output drifts at the summing node's leakage over Cf. Each current below is the kit model's own\
operating-point figure of a device on the summing node at the end of the settle bench's transient, with the\
output held, so the drift beside it comes from the same circuit. Gate terms are tunnelling, junction terms\
include GIDL and GISL, and channel terms include impact ionisation. Cf is the run's input capacitance over\
the settle bench's gain." "" \
    "Generated by `make leakage` (record/leakage.tcl) with $version on the schematic view, at ff_hot and at the\
fast cold crossing x_ff_cold (ff, 1.26 V, 3.6 V, -20 C, passives bcs), at x4 and x8, without mismatch samples.\
It took [format %.1f $minutes] minutes. The extracted view was not run, because its netlists rename the\
devices, and neither were x1, x2 or the other corners." "" \
    "| Corner | Mode | Summing node | Every device (pA) | Largest device, share | From the held output's slope (pA) | Cf (fF) | Drift from the devices (uV) | Settle tail_uv |" \
    "|---|---|---|---|---|---|---|---|---|" {*}$summary "" \
    "The current from the held output's slope is Cf times the slope from [format %.0f [expr {$middle * 1e9}]] to\
[format %.0f [expr {$to * 1e9}]] ns of the transient, the second half of the tail row's window, with the sign of\
a current into the summing node. The drift from the devices is their current over the whole window of\
[format %.0f [expr {($to - $from) * 1e9}]] ns, divided by Cf, and it can differ from tail_uv by the settling\
that is left at the window's start." ""]
lappend text {*}$details
runs::write $record "[join $text \n]\n"
puts [join $summary \n]
puts "leakage: recorded in $record, [format %.1f $minutes] minutes"
