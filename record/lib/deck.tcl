namespace eval deck {}

proc deck::slurp {path} {
    if {![file readable $path]} {
        error "deck: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# continuations joined, comment lines and inline comments dropped, lower case
proc deck::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {(;|\s\$\s).*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "deck: continuation line with nothing before it: '$line'"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines [string tolower $line]
    }
    return $lines
}

# title, circuit, control block and end of a deck, each a list of raw lines
proc deck::parts {text} {
    set raw [split [string trimright $text \n] \n]
    set open -1
    set close -1
    set end -1
    set index 0
    foreach line $raw {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        switch -- $word {
            .control {
                if {$open >= 0} {
                    error "deck: more than one .control block"
                }
                set open $index
            }
            .endc {
                if {$close >= 0} {
                    error "deck: more than one .endc"
                }
                set close $index
            }
            .end {
                set end $index
            }
        }
        incr index
    }
    if {$open < 1} {
        error "deck: no .control block after the title"
    }
    if {$close < 0} {
        error "deck: .control block without .endc"
    }
    if {$close < $open} {
        error "deck: .endc before .control"
    }
    if {$end < $close} {
        error "deck: no .end after the control block"
    }
    return [dict create \
        title [lindex $raw 0] \
        circuit [lrange $raw 1 [expr {$open - 1}]] \
        control [lrange $raw $open $close] \
        end [lrange $raw [expr {$close + 1}] end]]
}

proc deck::join_parts {parts} {
    dict with parts {
        return "[join [concat [list $title] $circuit $control $end] \n]\n"
    }
}

# name, nodes and cell of an instance line; parameters are dropped
proc deck::instance_words {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] < 0} {
            lappend words $word
        }
    }
    if {[llength $words] < 3} {
        error "deck: instance line without nodes and cell: '$line'"
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# subcircuits of a text as name -> {ports LIST lines LIST}
proc deck::subckts {text} {
    set cells {}
    set name {}
    foreach line [logical $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    error "deck: .subckt $name has no .ends before '$line'"
                }
                set name [lindex $words 1]
                if {$name eq ""} {
                    error "deck: .subckt without a name"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    error "deck: .ends without .subckt"
                }
                dict set cells $name [dict create ports $ports lines $body]
                set name {}
            }
            default {
                if {$name ne ""} {
                    lappend body $line
                }
            }
        }
    }
    if {$name ne ""} {
        error "deck: .subckt $name has no .ends"
    }
    return $cells
}

# element lines of the circuit outside every subcircuit
proc deck::top {text} {
    set circuit [join [dict get [parts $text] circuit] \n]
    set lines {}
    set depth 0
    foreach line [logical $circuit] {
        set word [lindex [regexp -all -inline {\S+} $line] 0]
        if {$word eq ".subckt"} {
            incr depth
        } elseif {$word eq ".ends"} {
            incr depth -1
        } elseif {$depth == 0 && [string index $word 0] ne "."} {
            lappend lines $line
        }
    }
    return $lines
}

# the one top-level instance of a cell, as {name nodes}
proc deck::instance {text cell} {
    set found {}
    foreach line [top $text] {
        if {[string index $line 0] ne "x"} {
            continue
        }
        lassign [instance_words $line] name nodes called
        if {$called eq $cell} {
            lappend found [list $name $nodes]
        }
    }
    if {[llength $found] == 0} {
        error "deck: no instance of $cell at the top level"
    }
    if {[llength $found] > 1} {
        error "deck: [llength $found] instances of $cell at the top level"
    }
    return [lindex $found 0]
}

# the deck with one net of the bias instance held by an ideal source at a level in volts
proc deck::hold {text net level} {
    if {![string is double -strict $level]} {
        error "deck: hold level of $net is not a number: '$level'"
    }
    lassign [instance $text bias] name nodes
    if {[string tolower $net] ni $nodes} {
        error "deck: net $net is not on the bias instance $name ([join $nodes])"
    }
    set parts [parts $text]
    dict lappend parts circuit "* $net held at its level" "vhold_$net $net 0 dc $level"
    return [join_parts $parts]
}

# the deck with lines added at the end of its control block
proc deck::extend {text lines} {
    set parts [parts $text]
    set control [dict get $parts control]
    dict set parts control [concat [lrange $control 0 end-1] $lines [lrange $control end end]]
    return [join_parts $parts]
}

# the deck's circuit with a control block of its own
proc deck::replace_control {text title lines} {
    set parts [parts $text]
    dict set parts title $title
    dict set parts control [concat [list .control] $lines [list .endc]]
    return [join_parts $parts]
}

# numbers of a deck's own lines, such as .param tstep=500n
proc deck::value {number} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?s?$} $number -> mantissa suffix]} {
        error "deck: '$number' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc deck::param {text name} {
    foreach line [logical $text] {
        if {[regexp "^\\.param\\s+${name}\\s*=\\s*(\\S+)$" $line -> number]} {
            return [value $number]
        }
    }
    error "deck: no .param $name"
}

# leaf devices of the top level, with their nodes named from the top:
# {path cell nodes} for a kit subcircuit, {path letter nodes} for a plain element
proc deck::leaves {text library} {
    set cells [dict merge $library [subckts $text]]
    set out {}
    walk $cells [top $text] {} {} out
    return $out
}

proc deck::walk {cells lines prefix map outName} {
    upvar 1 $outName out
    foreach line $lines {
        set letter [string index $line 0]
        if {$letter eq "x"} {
            lassign [instance_words $line] name nodes called
        } else {
            set words [regexp -all -inline {\S+} $line]
            set name [lindex $words 0]
            set nodes [lrange $words 1 2]
            set called $letter
        }
        set path $prefix$name
        set named {}
        foreach node $nodes {
            if {$node eq "0"} {
                lappend named 0
            } elseif {[dict exists $map $node]} {
                lappend named [dict get $map $node]
            } elseif {$prefix eq ""} {
                lappend named $node
            } else {
                lappend named $prefix$node
            }
        }
        if {$letter eq "x" && [dict exists $cells $called]} {
            set cell [dict get $cells $called]
            set ports [dict get $cell ports]
            if {[llength $ports] != [llength $named]} {
                error "deck: $path has [llength $named] nodes and $called has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $named {
                dict set inner $port $node
            }
            walk $cells [dict get $cell lines] $path. $inner out
        } else {
            lappend out [list $path $called $named]
        }
    }
}
