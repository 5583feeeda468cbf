source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # the drawn cells are left out, so the devices keep their schematic names
    variable schematic {-D view=schematic -D ota_layout= -D caps_layout= -D parasitics=}
    variable signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
}

proc runs::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the sign-off configuration with corners and benches of the record's own
proc runs::config {path corners benches} {
    variable root
    set text [deck::slurp [file join $root signoff readout.toml]]
    foreach {name corner} $corners {
        dict with corner {
            append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
            append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\nparams = { vpix = $vpix }\n"
        }
    }
    foreach {name deck} $benches {
        append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\n"
    }
    write $path $text
}

# signoff sim on the schematic view; the exit status is not used, since rows of the
# configuration that don't apply to a record's own runs (x4 rows at x8) count as missed
proc runs::sim {config benches corners out log args} {
    variable schematic
    variable signoff
    variable root
    file delete -force [file join $root $out]
    set command [list $signoff sim $config {*}$benches --corner [join $corners ,] --samples 0 -j 2 \
        --out $out {*}$schematic {*}$args]
    catch {exec {*}$command 2>@1} output
    write $log "[join $command]\n$output\n"
    return $output
}

# figures printed as 'name = number' in a run's log
proc runs::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend figures [string tolower $name] $value
        }
    }
    return $figures
}

proc runs::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "runs: figure $name missing"
    }
    set values {}
    foreach value [dict get $figures $name] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "runs: figure $name is not a number: '$value'"
        }
        lappend values [expr {double($value)}]
    }
    set values [lsort -unique -real $values]
    if {[llength $values] != 1} {
        error "runs: figure $name printed [llength $values] times with different values"
    }
    return [lindex $values 0]
}

# the figures of one bench at one corner of a signoff sim folder
proc runs::figures {out bench corner} {
    variable root
    set logs [glob -nocomplain -directory [file join $root $out spec $bench] -- $corner/run.log ${corner}_*/run.log]
    if {[llength $logs] != 1} {
        error "runs: [llength $logs] run logs of $bench at $corner under $out"
    }
    return [read_figures [deck::slurp [lindex $logs 0]]]
}
