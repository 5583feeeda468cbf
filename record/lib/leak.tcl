namespace eval leak {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable rails {0 vss vdd vpix}
    # operating-point figures of the kit's PSP devices that the terms are made of
    variable quantities {sdint vgt ide ige ise ibe ids idb isb igs igd igb igidl igisl iavl}
}

proc leak::is_mos {leaf} {
    variable mos
    expr {[lindex $leaf 1] in $mos}
}

# the device as ngspice names it inside the kit's subcircuit
proc leak::device {leaf} {
    lassign $leaf path cell
    if {[is_mos $leaf]} {
        return "n.$path.n$cell"
    }
    if {$cell eq "cap_cmim"} {
        return "c.$path.c1"
    }
    error "leak: no device name known for $cell at $path"
}

# every device with a terminal on the net or one channel away from it, through a device on it
proc leak::probed {leaves net} {
    variable rails
    set nets [list $net]
    foreach leaf $leaves {
        if {![is_mos $leaf]} {
            continue
        }
        lassign [lindex $leaf 2] drain gate source
        if {$drain eq $net && $source ni $rails} {
            lappend nets $source
        } elseif {$source eq $net && $drain ni $rails} {
            lappend nets $drain
        }
    }
    set nets [lsort -unique $nets]
    set out {}
    foreach leaf $leaves {
        if {[is_mos $leaf]} {
            foreach node [lindex $leaf 2] {
                if {$node in $nets} {
                    lappend out $leaf
                    break
                }
            }
        }
    }
    return $out
}

# control lines printing each probed device's figures as leak_K_QUANTITY
proc leak::probe_lines {devices} {
    variable quantities
    set lines {}
    set k 0
    foreach leaf $devices {
        set device [device $leaf]
        foreach quantity $quantities {
            lappend lines "let leak_${k}_$quantity = @$device\[$quantity\]" "print leak_${k}_$quantity"
        }
        incr k
    }
    return $lines
}

# currents into each terminal of the device's own drain, gate, source and bulk, by origin
proc leak::terminal_terms {op} {
    foreach quantity {ids idb isb igs igd igb igidl igisl iavl} {
        set $quantity [dict get $op $quantity]
    }
    return [dict create \
        d [dict create channel [expr {$ids + $iavl}] gate [expr {-$igd}] junction [expr {$idb + $igidl}]] \
        g [dict create channel 0.0 gate [expr {$igs + $igd + $igb}] junction 0.0] \
        s [dict create channel [expr {-$ids}] gate [expr {-$igs}] junction [expr {$isb + $igisl}]] \
        b [dict create channel [expr {-$iavl}] gate [expr {-$igb}] junction [expr {-$idb - $isb - $igidl - $igisl}]]]
}

# gate, junction and channel currents from the device into the nodes of a set, and their total
# from the model's own terminal currents; PSP swaps drain and source inside when sdint is -1
proc leak::into {leaf op nodes} {
    set sdint [dict get $op sdint]
    if {$sdint == 1} {
        set internal {drain d gate g source s bulk b}
    } elseif {$sdint == -1} {
        set internal {drain s gate g source d bulk b}
    } else {
        error "leak: sdint of [lindex $leaf 0] is $sdint"
    }
    set terms [terminal_terms $op]
    set result [dict create gate 0.0 junction 0.0 channel 0.0 total 0.0 terminals {}]
    set scale 0.0
    foreach terminal {drain gate source bulk} node [lindex $leaf 2] {
        if {$node ni $nodes} {
            continue
        }
        set letter [dict get $internal $terminal]
        dict lappend result terminals $terminal
        foreach origin {gate junction channel} {
            dict set result $origin [expr {[dict get $result $origin] - [dict get $terms $letter $origin]}]
        }
        dict set result total [expr {[dict get $result total] - [dict get $op i${letter}e]}]
        set scale [expr {max($scale, abs([dict get $op i${letter}e]))}]
        dict for {origin current} [dict get $terms $letter] {
            set scale [expr {max($scale, abs($current))}]
        }
    }
    set parts [expr {[dict get $result gate] + [dict get $result junction] + [dict get $result channel]}]
    if {abs($parts - [dict get $result total]) > 1e-18 + 1e-6 * $scale} {
        error "leak: terms of [lindex $leaf 0] add up to $parts A against its terminal currents' [dict get $result total] A"
    }
    return $result
}

# the summing node and every net that an on device joins to it
proc leak::joined {net devices ops} {
    variable rails
    set nodes [list $net]
    set grown 1
    while {$grown} {
        set grown 0
        foreach leaf $devices op $ops {
            lassign [lindex $leaf 2] drain gate source
            if {[dict get $op vgt] <= 0 || ($drain in $nodes) == ($source in $nodes)} {
                continue
            }
            set other [expr {$drain in $nodes ? $source : $drain}]
            if {$other in $rails} {
                error "leak: [lindex $leaf 0] is on and ties the summing node to $other"
            }
            lappend nodes $other
            set grown 1
        }
    }
    return $nodes
}
