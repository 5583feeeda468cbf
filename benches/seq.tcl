# seq: Icarus reset test of the row sequencer, then the self-checking row bench around the model
source [file join [file dirname [file normalize [info script]]] .. model params.tcl]

proc fail {message} {
    puts "seq: FAILED, $message"
    exit 1
}

# one 'name = N' line of a log
proc count {log name} {
    set lines [regexp -all -inline -line "^$name = (\\d+)\$" $log]
    if {[llength $lines] != 2} {
        fail "expected one '$name' line, found [expr {[llength $lines] / 2}]\n$log"
    }
    lindex $lines 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/seq.tcl extracted|schematic"
    exit 2
}
set missing [params::missing]
if {$missing ne ""} {
    fail $missing
}
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set root $params::root

# reset test
set image [file join $folder sequencer_reset.vvp]
set sources [list [file join $root tests seq sequencer_tb.sv] [file join $root rtl sequencer.sv]]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
# vvp stops with a non-zero status when a check fails, and its figures are still read
catch {exec vvp -N $image 2>@1} log
set unknowns [count $log unknowns]
set rtl_failures [count $log failures]

# row bench, with the model's parameters from block runs at this corner
if {[catch {
    set ota [ota_text [slurp $netlist] [lindex $argv 0]]
    set p [params::extract $folder $env(SIGNOFF_HEADER) $netlist $ota]
    set p [params::bench $p $env(SIGNOFF_VDD)]
    set sources [list [file join $root rtl sequencer.sv] [file join $root model readout.sv] \
        [file join $root benches sequencer_model_tb.sv]]
    set log [params::simulate $folder sequencer_bench $sources sequencer_model_tb $p]
} message]} {
    fail $message
}
set bench_failures [count $log failures]

foreach {mode ratio beta} {x1 cin_cf_x1 feedback_x1 x2 cin_cf_x2 feedback_x2 x4 cin_cf feedback x8 cin_cf_x8 feedback_x8} {
    puts [format "seq: %s: cin over cf %.5f, feedback factor %.4f" $mode [dict get $p $ratio] [dict get $p $beta]]
}
foreach line [split $log \n] {
    if {[regexp {^(row|miss) } $line]} {
        puts "seq: $line"
    }
}
puts "unknowns = $unknowns"
puts "rtl_failures = $rtl_failures"
puts "bench_failures = $bench_failures"
puts "failures = [expr {$bench_failures + $rtl_failures}]"
