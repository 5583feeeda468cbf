# flow: the row sequencer through the stock OpenROAD flow, then routing and timing figures
proc fail {message} {
    puts "flow: FAILED, $message"
    exit 1
}

proc read_figure {text pattern what} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no $what was read"
    }
    return $value
}

# a fresh openroad session for each script, so each corner is timed alone
proc run_openroad {name script} {
    global work
    set file [file join $work $name.tcl]
    set handle [open $file w]
    puts $handle $script
    close $handle
    set failed [catch {exec openroad -no_init -no_splash -exit $file 2>@1} output]
    set handle [open [file join $work $name.log] w]
    puts $handle $output
    close $handle
    if {$failed} {
        fail "openroad stopped in $name, see [file join $work $name.log]"
    }
    return $output
}

foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at the flow"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join build flow]}]]
set results [file join $work results ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]
set lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set rtl [file normalize [file join [file dirname [info script]] .. rtl sequencer.sv]]

# stock flow from scratch
# Results of an earlier run are removed first, because make would keep them
# when only the configuration has changed.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file normalize flow/sequencer/config.mk] WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} {
    fail "the flow stopped, see $log"
}
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# routing drc from the detailed router
set metrics [file join $logs 5_2_route.json]
if {[catch {open $metrics} handle]} {
    fail "no route metrics in $metrics"
}
set drc [read_figure [read $handle] {"detailedroute__route__drc_errors": (\d+)} "router drc count"]
close $handle

# antennas and unrouted nets on the final design
set output [run_openroad check [string map [list @ODB [file join $results 6_final.odb]] {
read_db @ODB
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted = $unrouted"
puts "antennas = [check_antennas]"
set ports {}
foreach term [[ord::get_db_block] getBTerms] {
    if {[$term getSigType] ni {POWER GROUND}} {
        lappend ports [$term getName]
    }
}
puts "ports = $ports"
}]]
set unrouted [read_figure $output {^unrouted = (\d+)$} "unrouted net count"]
set antennas [read_figure $output {^antennas = (\d+)$} "antenna count"]

# every port of the RTL must reach the routed block, bit by bit
if {![regexp -line {^ports = (.*)$} $output -> routed]} {
    fail "no port list was read"
}
set handle [open $rtl]
set text [read $handle]
close $handle
set ports {}
foreach {all msb name} [regexp -all -inline {(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)} $text] {
    if {$msb eq ""} {
        lappend ports $name
    } else {
        for {set bit 0} {$bit <= $msb} {incr bit} {
            lappend ports "$name\[$bit\]"
        }
    }
}
if {[llength $ports] == 0} {
    fail "no port was read from $rtl"
}
if {[join [lsort $ports]] ne [join [lsort $routed]]} {
    fail "the routed ports are [join [lsort $routed]], the RTL's [join [lsort $ports]]"
}

# timing, one corner at a time with a 5% derate
set slacks {}
foreach {corner file} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set output [run_openroad sta_$corner [string map [list @LIB [file join $lib $file] @RESULTS $results] {
read_liberty @LIB
read_db @RESULTS/6_final.odb
read_sdc @RESULTS/6_final.sdc
read_spef @RESULTS/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
}]]
    lappend slacks "$corner setup" [read_figure $output {^worst slack max (-?\d+\.\d+)$} "$corner setup slack"]
    lappend slacks "$corner hold" [read_figure $output {^worst slack min (-?\d+\.\d+)$} "$corner hold slack"]
}
set worst [lsort -real -stride 2 -index 1 $slacks]

puts "flow: [llength $ports] ports, drc $drc, antennas $antennas, unrouted nets $unrouted"
set items {}
foreach {check slack} $slacks {
    lappend items [format "%s %.3f" $check $slack]
}
puts "flow: slack (ns) [join $items {, }], worst at [lindex $worst 0]"
puts "violations = [expr {$drc + $antennas + $unrouted}]"
puts [format "slack_ns = %.3f" [lindex $worst 1]]
