#!/usr/bin/env tclsh
# usage: tclsh record/runtime.tcl RUN_FOLDER...
# Every ngspice run is one thread and CPU-bound, so a run's seconds from its first file to its last
# stand for its CPU-seconds. A run is a folder that holds run.log (a deck) or command.log (a command
# bench); its bench is the folder above it.

proc runs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -type d *] {
        if {[file exists [file join $path run.log]] || [file exists [file join $path command.log]]} {
            lappend found $path
        } else {
            lappend found {*}[runs $path]
        }
    }
    return $found
}

proc seconds {run} {
    set times [lmap path [glob -nocomplain -directory $run -type f *] {file mtime $path}]
    if {[llength $times] == 0} {
        error "runtime: $run holds no file"
    }
    expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}
}

# {bench {runs seconds}} over every run below the folders
proc table {folders} {
    set benches [dict create]
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "runtime: no run folder $folder"
        }
        foreach run [runs $folder] {
            set bench [file tail [file dirname $run]]
            dict update benches $bench entry {
                if {![info exists entry]} {
                    set entry {0 0}
                }
                lassign $entry count total
                set entry [list [incr count] [expr {$total + [seconds $run]}]]
            }
        }
    }
    if {[dict size $benches] == 0} {
        error "runtime: no run below [join $folders {, }]"
    }
    return $benches
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh record/runtime.tcl RUN_FOLDER..."
        exit 2
    }
    if {[catch {table $argv} benches]} {
        puts stderr $benches
        exit 1
    }
    set total 0
    puts "| Bench | Runs | CPU-seconds |"
    puts "|---|---|---|"
    foreach bench [lsort [dict keys $benches]] {
        lassign [dict get $benches $bench] count seconds
        puts "| $bench | $count | $seconds |"
        incr total $seconds
    }
    puts "| all | | $total |"
}
