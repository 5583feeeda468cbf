# usage: tclsh doc/datasheet.tcl SIGNOFF_FOLDER TEMPLATE DATASHEET README
package require json
package require csv

lassign $argv runs template output readme
if {$readme eq ""} {
    puts stderr "usage: tclsh doc/datasheet.tcl SIGNOFF_FOLDER TEMPLATE DATASHEET README"
    exit 2
}

proc slurp {path} {
    if {![file readable $path]} {
        error "datasheet: no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# [[spec]] rows of a configuration file, in order
proc spec_rows {path} {
    set rows {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend rows $row }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> list]} {
            set value [lmap item [split $list ,] {string trim [string trim $item] \"}]
        }
        dict set row $key $value
    }
    if {$inside} { lappend rows $row }
    return $rows
}

# figures of one configuration's run, row -> list of {where value unit}
proc run_values {folder} {
    set values {}
    set lines [split [string trim [slurp [file join $folder spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: unexpected header in $folder/spec/values.csv"
    }
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: unread line in $folder/spec/values.csv: $line"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value] && $value ni {pass fail}} {
            error "datasheet: not a figure in $folder/spec/values.csv: $line"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

proc report {folder} {
    ::json::json2dict [slurp [file join $folder report.json]]
}

proc number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} { return 0 }
    if {$magnitude >= 100} { return [format %.1f $value] }
    if {$magnitude >= 10} { return [format %.2f $value] }
    if {$magnitude >= 1} { return [format %.4f $value] }
    if {$magnitude >= 0.1} { return [format %.4g $value] }
    return [format %.3g $value]
}

proc limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} { return "at least [dict get $row min]$unit" }
    if {[dict exists $row max]} { return "at most [dict get $row max]$unit" }
    return ""
}

set corners {tt ss_cold ss_hot ff_hot}
set views {extracted readout-extracted schematic readout-schematic}
set rows [concat [spec_rows signoff/readout.limits.toml] [spec_rows signoff/readout.toml] [spec_rows signoff/loops.toml]]
set mode_rows [spec_rows signoff/view-extracted.toml]
foreach row $mode_rows {
    dict set row extracted_only 1
    lappend rows $row
}
set values {}
set verdicts {}
foreach {view name} $views {
    dict set values $view [run_values [file join $runs $name]]
    dict set verdicts $view [dict get [report [file join $runs $name]] verdict]
}

# view of a row's figure
proc view_of {row view} {
    switch -glob [dict get $row figure] {
        model.* { return "model, $view" }
        seq.unknowns { return "RTL, $view run" }
        seq.* { return "RTL and model, $view" }
        flow.* { return "routed sequencer, $view run" }
    }
    return $view
}

# worst figure of a row against its limits, and where
proc worst {row found} {
    set best ""
    foreach item $found {
        set value [lindex $item 1]
        set margin [margin $row $value]
        if {$best eq "" || $margin < [lindex $best 0]} {
            set best [list $margin $value]
        }
    }
    lindex $best 1
}

proc worst_where {row found} {
    if {[string match flow.* [dict get $row figure]]} {
        return [list "slow and fast Liberty"]
    }
    set value [worst $row $found]
    lmap item [lsearch -all -inline -index 1 $found $value] {lindex $item 0}
}

proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    tcl::mathfunc::min {*}$margins
}

# corner table
set text "| Row | Limit | View | [join $corners { | }] |\n|---|---|---|[string repeat ---| [llength $corners]]\n"
set summary "| Row | Limit | View | Worst | Where |\n|---|---|---|---|---|\n"
set sampled "| Row over fixed-seed mismatch samples | Limit | View | Samples | Corners | Least | Greatest |\n|---|---|---|---|---|---|---|\n"
# the locked stability rows name no phase
set phases {pm_main "in the amplify phase" pm_boost_ncascode "in the amplify phase" pm_boost_pcascode "in the amplify phase"}
foreach row $rows {
    set name [dict get $row name]
    set about [dict get $row about]
    if {[dict exists $phases $name]} {
        append about ", [dict get $phases $name]"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append about " (stretch)"
    }
    foreach {view name_of_run} $views {
        if {[dict exists $row extracted_only] && $view ne "extracted"} continue
        set found [expr {[dict exists $values $view $name] ? [dict get $values $view $name] : {}}]
        if {$found eq {}} {
            error "datasheet: no figure of $name in the $view run"
        }
        if {[dict exists $row samples]} {
            set numbers [lmap item $found {lindex $item 1}]
            set sorted [lsort -real $numbers]
            set where [lsort -unique [lmap item $found {regsub { gain=\S+| sample .*$|, .*$} [lindex $item 0] {}}]]
            append summary "| $about | [limit $row] | [view_of $row $view] | [number [worst $row $found]] | [join $where {, }], [dict get $row samples] samples |\n"
            append sampled "| $about | [limit $row] | [view_of $row $view] | [dict get $row samples] | [join $where {, }] | [number [lindex $sorted 0]] | [number [lindex $sorted end]] |\n"
            continue
        }
        set cells {}
        foreach corner $corners {
            set cell ""
            foreach item $found {
                if {[regsub { gain=\S+} [lindex $item 0] {}] eq $corner} {
                    set cell [number [lindex $item 1]]
                }
            }
            lappend cells $cell
        }
        append text "| $about | [limit $row] | [view_of $row $view] | [join $cells { | }] |\n"
        append summary "| $about | [limit $row] | [view_of $row $view] | [number [worst $row $found]] | [join [worst_where $row $found] {, }] |\n"
    }
}

# figures of a bench's run at each corner in one mode, from its log
proc mode_figures {runs bench gain name} {
    global corners
    set found {}
    foreach corner $corners {
        set folder [file join $runs readout-extracted spec $bench [expr {$gain == 4 ? $corner : "${corner}_gain_$gain"}]]
        set log [file join $folder [expr {[file exists [file join $folder run.log]] ? "run.log" : "command.log"}]]
        if {![regexp -line "^$name = (\\S+)\$" [slurp $log] -> value] || ![string is double -strict $value]} {
            error "datasheet: no $name in $log"
        }
        lappend found $value
    }
    return $found
}

# worst offset of the mode's 3 sigma rows, or a plain note where no row holds it
proc mode_offset {values gain} {
    set names [dict get {1 {offset_x1} 2 {} 4 {offset offset_extremes} 8 {offset_x8}} $gain]
    set worst ""
    foreach name $names {
        foreach item [dict get $values extracted $name] {
            set value [lindex $item 1]
            if {$worst eq "" || abs($value) > abs($worst)} {
                set worst $value
            }
        }
    }
    expr {$worst eq "" ? "not run" : [number $worst]}
}

# the table by mode, worst over the four corners of the extracted view
set modes "| Mode | Closed-loop gain | Settling to 0.05% (ns) | Settling to 0.01% (ns) | Tail (uV) | Main-loop margin (deg) | Booster crossings over the main one | Offset, mean and 3 sigma (mV) | Noise at the column (uV) | Power at tt (uW) |\n|---|---|---|---|---|---|---|---|---|---|\n"
set channel_log [slurp [file join $runs readout-extracted spec channel tt run.log]]
foreach gain {1 2 4 8} {
    set gains [lsort -real [mode_figures $runs settle $gain gain]]
    set t05 [tcl::mathfunc::max {*}[mode_figures $runs settle $gain t05_ns]]
    set t01 [tcl::mathfunc::max {*}[mode_figures $runs settle $gain t01_ns]]
    set tail [tcl::mathfunc::max {*}[mode_figures $runs settle $gain tail_uv]]
    set margin [tcl::mathfunc::min {*}[mode_figures $runs stab $gain pm_main_deg]]
    set ratio [tcl::mathfunc::min {*}[mode_figures $runs stab $gain ratio_boostn_main] {*}[mode_figures $runs stab $gain ratio_boostp_main]]
    set noise [tcl::mathfunc::max {*}[mode_figures $runs noise $gain col_uv]]
    set power_name [expr {$gain == 4 ? "power_uw" : "power_x${gain}_uw"}]
    if {![regexp -line "^$power_name = (\\S+)\$" $channel_log -> power]} {
        error "datasheet: no $power_name in the channel bench's tt log"
    }
    append modes "| x$gain | [number [lindex $gains 0]] to [number [lindex $gains end]] | [number $t05] | [number $t01] | [number $tail] | [number $margin] | [number $ratio] | [mode_offset $values $gain] | [number $noise] | [number $power] |\n"
}

# model parameters at each corner, from the model bench's run folders
set model "| Parameter, extracted view | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
set names {
    gain_low_db "OTA gain at out 0.4 V (dB)" gain_mid_db "OTA gain at out 0.6 V (dB)"
    gain_high_db "OTA gain at out 0.8 V (dB)" gbw_mhz "Gain-bandwidth (MHz)"
    feedback "Feedback factor" doublet_pole_mhz "Slow doublet, pole (MHz)"
    doublet_zero_mhz "Slow doublet, zero (MHz)" high_zero_mhz "Upper pair, zero (MHz)"
    high_pole_mhz "Upper pair, pole (MHz)" pole2_mhz "Far pole (MHz)"
    slew_up_v_us "Slew rate, rising (V/us)" slew_down_v_us "Slew rate, falling (V/us)"
    offset_mv "Residual offset at the column (mV)" az_level_v "Auto-zero level (V)"
    cin_cf "cin over cf" hold_ns "Hold switch time constant (ns)"
}
set parameters {}
foreach corner $corners {
    dict set parameters $corner [slurp [file join $runs readout-extracted spec model $corner parameters.txt]]
}
foreach {key label} $names {
    set cells {}
    foreach corner $corners {
        set value [dict get $parameters $corner $key]
        if {$key eq "cin_cf"} {
            lappend cells [format %.5f $value]
        } else {
            lappend cells [number $value]
        }
    }
    append model "| $label | [join $cells { | }] |\n"
}

# areas of the drawn cells from their own runs
set areas "| Cell | Area of the LVS-clean layout (um2) | Run |\n|---|---|---|\n"
foreach cell {ota cds_caps} {
    set figures [dict get [report [file join $runs $cell]] figures]
    append areas "| $cell | [number [dict get $figures $cell.area_um2]] | `signoff run signoff/$cell.toml`, verdict [dict get [report [file join $runs $cell]] verdict] |\n"
}

# the sequencer's flow, as its bench printed it
set flow_log [slurp [file join $runs readout-extracted spec flow tt command.log]]
if {![regexp -line {^flow: slack \(ns\) (.*), worst at (.*)$} $flow_log -> slacks worst_at]
        || ![regexp -line {^flow: (?:\d+ ports, )?drc (\d+), antennas (\d+), unrouted nets (\d+)$} $flow_log -> drc antennas unrouted]} {
    error "datasheet: no flow figures in the extracted run"
}
set flow_text "The sequencer goes through the stock OpenROAD flow on ihp-sg13g2 at 50 MHz (flow bench of the extracted sign-off run). The routed block has $drc DRC errors from the detailed router, $antennas antenna violations and $unrouted unrouted nets. With a 5% derate, the slack is $slacks ns, one corner at a time with its own Liberty, and the worst is at $worst_at."

set corner_text "The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.14 V, 3.0 V, -20 C), ss_hot (1.14 V, 3.0 V, 85 C) and ff_hot (1.26 V, 3.6 V, 85 C). The figures come from two sign-off runs of this revision, `signoff run signoff/readout.toml` (extracted view, verdict [dict get $verdicts extracted]) and the same configuration with the schematic view (`make check` runs both; verdict [dict get $verdicts schematic]). A verdict of SIGNOFF OPEN means that every failed item is on the pending list, signoff/pending."

set body [string map [list @CORNERS@ $corner_text @CHARACTERISTICS@ [string trimright $text] @MODES@ [string trimright $modes] \
    @MISMATCH@ [string trimright $sampled] @MODEL@ [string trimright $model] @AREAS@ [string trimright $areas] @FLOW@ $flow_text] [slurp $template]]
# the README's table between its markers
set start "<!-- results: generated by make datasheet -->"
set end "<!-- end of results -->"
set text [slurp $readme]
set first [string first $start $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "datasheet: $readme has no results markers"
}
set table "$start\n[string trimright $summary]\n"
set text "[string range $text 0 [expr {$first - 1}]]$table[string range $text $last end]"
set start "<!-- modes: generated by make datasheet -->"
set end "<!-- end of modes -->"
set first [string first $start $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "datasheet: $readme has no modes markers"
}
set text "[string range $text 0 [expr {$first - 1}]]$start\n[string trimright $modes]\n[string range $text $last end]"
set handle [open $readme w]
puts -nonewline $handle $text
close $handle

set handle [open $output w]
puts $handle "<!-- generated by make datasheet (doc/datasheet.tcl) from doc/datasheet.md.in and the sign-off runs in $runs -->"
puts -nonewline $handle $body
close $handle
