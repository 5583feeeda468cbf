namespace eval netlist {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc netlist::read_cell {cell} {
    variable root
    set name [file join $root cells $cell.sp]
    if {![file exists $name]} {
        error "cell $cell not found at $name"
    }
    set f [open $name]
    set text [read $f]
    close $f
    return $text
}

# Derives a bench copy of a cell. Each edit is one of
#   drop INSTANCE              remove the instance line
#   node INSTANCE INDEX NET    reconnect terminal INDEX (0 is the first net) of INSTANCE
#   params INSTANCE {k v ...}  append parameters to the instance line
#   terminal INSTANCE NET CELL add NET as the last terminal and call CELL instead
# and extra nets become ports of the copy, so a bench can reach internal nodes.
proc netlist::derive {cell newname extraports edits} {
    set out {}
    foreach line [split [read_cell $cell] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports {}
            set params {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} {
                    lappend params $w
                } else {
                    lappend ports $w
                }
            }
            lappend out [join [list .subckt $newname {*}$ports {*}$extraports {*}$params]]
            continue
        }
        set name [lindex $words 0]
        set keep 1
        foreach edit $edits {
            lassign $edit kind instance a b
            if {$name ne $instance} {
                continue
            }
            switch -- $kind {
                drop {
                    set keep 0
                }
                node {
                    set words [lreplace $words [expr {$a + 1}] [expr {$a + 1}] $b]
                }
                params {
                    foreach {k v} $a {
                        lappend words $k=$v
                    }
                }
                terminal {
                    set at [llength $words]
                    while {[string first = [lindex $words $at-1]] >= 0} {
                        incr at -1
                    }
                    set words [lreplace $words $at-1 $at-1 $a $b]
                }
                default {
                    error "unknown netlist edit $kind"
                }
            }
        }
        if {$keep} {
            if {[llength $words] && [string index $name 0] ne "*"} {
                lappend out [join $words]
            } else {
                lappend out $line
            }
        }
    }
    return [join $out \n]
}

proc netlist::param_list {params} {
    set out {}
    foreach {k v} $params {
        lappend out $k=$v
    }
    return [join $out]
}

# Kit device with junction areas from the kit's odd-finger formula,
# source and drain sharing the diffusion evenly.
proc netlist::device {name d g s b type w l {ng 1}} {
    set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} $type]
    set wf [expr {[value $w] / $ng}]
    set area [expr {$wf * (0.34e-6 + ($ng - 1) * 0.19e-6)}]
    set perimeter [expr {$wf * ($ng + 1) + 0.68e-6 + ($ng - 1) * 0.38e-6}]
    return [format "%s %s %s %s %s %s w=%s l=%s ng=%d as=%.4g ad=%.4g ps=%.4g pd=%.4g" \
        $name $d $g $s $b $model $w $l $ng $area $area $perimeter $perimeter]
}

# SPICE number with a scale suffix to a plain number
proc netlist::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a SPICE number: $text"
}

proc netlist::micron {value} {
    return [format %.3gu [expr {$value * 1e6}]]
}
