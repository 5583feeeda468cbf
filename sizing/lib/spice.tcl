namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # corner name: mos cap res temperature vdd vpix
    variable corners {
        tt               {tt typ typ  27  1.2  3.3}
        ss_cold          {ss wcs wcs -20  1.14 3.0}
        ss_hot           {ss wcs wcs  85  1.14 3.0}
        ff_hot           {ff bcs bcs  85  1.26 3.6}
        x_ff_hot_vdd_low {ff bcs bcs  85  1.14 3.0}
    }
}

proc spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    lassign [dict get $corners $name] mos cap res temp vdd vpix
    return [dict create mos $mos cap $cap res $res temp $temp vdd $vdd vpix $vpix]
}

proc spice::header {title corner cells} {
    variable root
    set c [corner $corner]
    set lines [list $title]
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $c mos]"
    lappend lines ".lib cornerMOShv.lib mos_[dict get $c mos]"
    lappend lines ".lib cornerCAP.lib cap_[dict get $c cap]"
    lappend lines ".lib cornerRES.lib res_[dict get $c res]"
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".param vdd=[dict get $c vdd] vpix=[dict get $c vpix]"
    foreach cell $cells {
        lappend lines ".include [file join $root cells $cell.sp]"
    }
    return [join $lines \n]
}

# A run folder holds one deck, its log and the data files it writes.
proc spice::run {folder name text} {
    set pdk $::env(PDK_ROOT)
    file mkdir $folder
    file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set errors [file join $folder $name.err]
    set f [open $deck w]
    puts $f $text
    close $f
    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    # stderr goes to its own file, since its notes would split the figure lines
    set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]
    cd $here
    set output ""
    if {[file exists $log]} {
        set f [open $log]
        set output [read $f]
        close $f
    }
    set notes ""
    if {[file exists $errors]} {
        set f [open $errors]
        set notes [read $f]
        close $f
    }
    if {$status} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0]"
    }
    # an operating point that fell back to a transient one is a failure too
    foreach pattern {{fatal error} {Error: } {no convergence} {Timestep too small}
            {is not a valid} {singular matrix} {Transient op started}} {
        if {[string match -nocase "*$pattern*" "$output\n$notes"]} {
            error "ngspice reported '$pattern' in $log or $errors"
        }
    }
    return $output
}

# Decks print each scalar as a line "fig NAME VALUE".
proc spice::figures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^fig\s+(\S+)\s+(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "figure $key is not a number: $value"
            }
            dict set found $key $value
        }
    }
    foreach key $names {
        if {![dict exists $found $key]} {
            error "figure $key missing from ngspice output"
        }
    }
    return $found
}

# wrdata writes x re im for every vector, so a file of n complex vectors has 3n columns.
proc spice::read_wrdata {file vectors} {
    if {![file exists $file]} {
        error "data file $file is missing"
    }
    set f [open $file]
    set text [read $f]
    close $f
    set columns [expr {3 * $vectors}]
    set freqs {}
    set data {}
    for {set k 0} {$k < $vectors} {incr k} {
        lappend data {}
    }
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$file line $row has [llength $words] columns, expected $columns"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$file line $row holds a non-number: $word"
            }
        }
        lappend freqs [lindex $words 0]
        for {set k 0} {$k < $vectors} {incr k} {
            set base [expr {3 * $k}]
            lset data $k [linsert [lindex $data $k] end \
                [list [lindex $words [expr {$base + 1}]] [lindex $words [expr {$base + 2}]]]]
        }
    }
    if {$row < 3} {
        error "$file holds $row rows, too few for a sweep"
    }
    return [list $freqs {*}$data]
}
