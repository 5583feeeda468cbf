source [file join [file dirname [file normalize [info script]]] .. benches stab.tcl]

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1)}]
}

# deck
# A bench deck gets the header and netlist of the run in place of its own
# copies of the cells, as the sign-off command does with a plain deck.
proc params::deck {path header netlist {extra ""}} {
    variable root
    set cells [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [slurp $netlist]]
    set names {}
    foreach {all name} $cells { lappend names [string tolower $name] }
    set lines [split [slurp $path] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+\$ROOT/cells/(\S+)\.sp} $line -> cell]
                && [string tolower $cell] in $names} {
            continue
        }
        if {$extra ne "" && [regexp -nocase {^\.endc} $line]} {
            lappend out $extra
        }
        lappend out [string map [list \$ROOT $root] $line]
    }
    join $out \n
}

# ngspice runs in the run's folder, where a deck's own wrdata with a bare file name lands
proc params::run {folder name text} {
    set folder [file normalize $folder]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set text [slurp $log]
    if {[regexp -line {^.*FAILED.*$} $text line]} {
        error "$name: $line"
    }
    return $text
}

# a finite number; Tcl reads nan and inf as doubles
proc params::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# every 'name = number' line of a log
proc params::figures {log} {
    set result {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![finite $value]} {
            error "not a number for $name: $value"
        }
        dict set result $name $value
    }
    return $result
}

proc params::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    dict get $figures $name
}

# gain against output level
proc params::gain_levels {log} {
    set levels {}
    foreach {all level gain} [regexp -all -inline -line {^at out (\S+): gain (\S+) dB} $log] {
        if {![finite $level] || ![finite $gain]} {
            error "ota_dc: bad level line: $all"
        }
        dict set levels $level $gain
    }
    foreach level {0.4 0.6 0.8} {
        if {![dict exists $levels $level]} {
            error "ota_dc: no gain at out $level V"
        }
    }
    return $levels
}

# loop gain fit
# Above its dominant pole the loop is taken as T(s) = wu / (s + w1) (1 + s/wz) (1 + s/wh) /
# ((1 + s/wp) (1 + s/wq) (1 + s/w2)), with a slow doublet wp, wz below the crossing, a second
# pair wq, wh above it, and one further pole w2. The leakage of the summing node bends the loop
# below the dominant pole, so w1 is fitted and not taken from the gain at 1 kHz. x holds the
# unity frequency, w1, the pairs and the far pole, each as log10 of hertz.
proc params::residual {points x} {
    lassign [lmap v $x {expr {10.0 ** $v}}] unity first zero pole high second far
    set sum 0.0
    foreach {f magnitude phase weight} $points {
        set model [expr {log($unity) - 0.5 * log($f * $f + $first * $first)
            + 0.5 * (log(1.0 + ($f / $zero) ** 2) + log(1.0 + ($f / $high) ** 2)
            - log(1.0 + ($f / $pole) ** 2) - log(1.0 + ($f / $second) ** 2) - log(1.0 + ($f / $far) ** 2))}]
        set angle [expr {atan($f / $zero) + atan($f / $high) - atan($f / $first) - atan($f / $pole)
            - atan($f / $second) - atan($f / $far)}]
        set sum [expr {$sum + $weight * (($model - $magnitude) ** 2 + ($angle - $phase) ** 2)}]
    }
    return $sum
}

proc params::nelder_mead {cost start scale iterations} {
    set n [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $vertex $i] + $scale}]
        lappend simplex $vertex
    }
    set values {}
    foreach vertex $simplex { lappend values [{*}$cost $vertex] }
    for {set k 0} {$k < $iterations} {incr k} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set centre [lrepeat $n 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centre [lmap c $centre v $vertex {expr {$c + $v / $n}}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set value [{*}$cost $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $value} {
                set reflected $expanded
                set value $expanded_value
            }
        }
        if {$value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $value
            continue
        }
        set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < [lindex $values end]} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }
        set best [lindex $simplex 0]
        for {set i 1} {$i <= $n} {incr i} {
            set vertex [lmap b $best v [lindex $simplex $i] {expr {0.5 * ($b + $v)}}]
            lset simplex $i $vertex
            lset values $i [{*}$cost $vertex]
        }
    }
    set order [lsort -real -indices $values]
    list [lindex $simplex [lindex $order 0]] [lindex $values [lindex $order 0]]
}

proc params::cost {points x} {
    residual $points $x
}

# gain is a list of {frequency {re im}}; the fit spans ten times the dominant
# pole up to the frequency where |T| falls to 0.03
proc params::fit_loop {gain {floor 0.1}} {
    variable pi
    set first [lindex $gain 0 1]
    set t0 [expr {hypot([lindex $first 0], [lindex $first 1])}]
    if {$t0 < 10.0} {
        error "loop gain is only [format %.3g $t0] at the lowest frequency"
    }
    set points {}
    set unwrapped ""
    set unity ""
    foreach point $gain {
        lassign $point f value
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)}]
        if {$unwrapped ne ""} {
            while {$phase - $unwrapped > $pi} { set phase [expr {$phase - 2.0 * $pi}] }
            while {$phase - $unwrapped < -$pi} { set phase [expr {$phase + 2.0 * $pi}] }
        }
        set unwrapped $phase
        if {$magnitude < $floor} break
        if {$magnitude > 0.1 * $t0} continue
        if {$unity eq "" && $magnitude < 3.0} {
            set unity [expr {$f * $magnitude}]
        }
        lappend points $f [expr {log($magnitude)}] $phase
    }
    if {[llength $points] < 30 || $unity eq ""} {
        error "loop gain sweep too short to fit"
    }

    # below the crossing, where a slow doublet lives, each point counts ten times
    set weighted {}
    foreach {f magnitude phase} $points {
        lappend weighted $f $magnitude $phase [expr {$f < 0.5 * $unity ? 10.0 : 1.0}]
    }
    set points $weighted

    # the pair above the crossing first, with the doublet held at one frequency,
    # then the doublet from starts over the band below the crossing
    set low [lindex $points 0]
    set high [lindex $points end-3]
    set band [expr {log10($unity)}]
    set best ""
    for {set d [expr {$band - 0.5}]} {$d <= log10($high)} {set d [expr {$d + 0.5}]} {
        foreach spread {0.1 -0.1} {
            set start [list $band [expr {$band - log10($t0)}] 6.0 6.0 $d [expr {$d + $spread}] [expr {log10($high)}]]
            lassign [nelder_mead [list params::cost $points] $start 0.2 400] x value
            if {$best eq "" || $value < [lindex $best 1]} {
                set best [list $x $value]
            }
        }
    }
    set outer [lindex $best 0]
    for {set d [expr {ceil(log10($low))}]} {$d <= $band} {set d [expr {$d + 0.25}]} {
        foreach spread {0.002 -0.002 0.01 -0.01} {
            set start [lreplace $outer 2 3 [expr {$d + $spread}] $d]
            lassign [nelder_mead [list params::cost $points] $start 0.05 600] x value
            if {$value < [lindex $best 1]} {
                set best [list $x $value]
            }
        }
    }
    lassign [nelder_mead [list params::cost $points] [lindex $best 0] 0.01 800] x value
    lassign [lmap v $x {expr {10.0 ** $v}}] unity first zero pole high second far

    # the doublet is the lower pair, and the far pole the one further from the upper zero
    if {$zero * $pole > $high * $second} {
        lassign [list $high $second $zero $pole] zero pole high second
    }
    if {abs(log($far / $high)) < abs(log($second / $high))} {
        lassign [list $far $second] second far
    }
    set rms [expr {sqrt($value / ([llength $points] / 4))}]
    dict create unity_hz $unity first_hz $first zero_hz $zero pole_hz $pole high_zero_hz $high high_pole_hz $second \
        far_hz $far rms $rms dc $t0
}

# hold switch pole from the voltage run's v(held)/v(load)
proc params::hold_pole {voltage_run} {
    foreach row $voltage_run {
        set ratio [measure::cdiv [lindex $row 4] [lindex $row 2]]
        if {atan2([lindex $ratio 1], [lindex $ratio 0]) < -acos(-1) / 4.0} {
            return [lindex $row 0]
        }
    }
    error "hold path has no pole in the sweep"
}

# feedback factor at mid band, v(sum)/v(load) of the voltage run
proc params::feedback {voltage_run frequency} {
    foreach row $voltage_run {
        if {[lindex $row 0] >= $frequency} {
            return [measure::cabs [measure::cdiv [lindex $row 5] [lindex $row 2]]]
        }
    }
    error "sweep ends below [format %g $frequency] Hz"
}

# capacitance of cin and of each feedback group in farads, from the array in a netlist
# Lumped capacitors count as they are and cap_cmim instances by area and edge, so a
# schematic and an extracted array read alike. Any other pair of nodes is left out.
proc params::capacitors {netlist} {
    set lines [split [string map {"\n+" " "} [slurp $netlist]] \n]
    set start [lsearch -regexp -nocase $lines {^\s*\.subckt\s+cds_caps(\s|$)}]
    if {$start < 0} {
        error "the netlist holds no cds_caps"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$end < 0} {
        error "cds_caps has no .ends"
    }
    set pairs {{col sum} cin {fbp sum} a {fbp sb} b {fbp sc} c {fbp sd} d}
    set result [dict create cin 0.0 a 0.0 b 0.0 c 0.0 d 0.0]
    foreach line [lrange $lines $start+1 $end-1] {
        regsub {;.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} continue
        set pair [lsort [lrange $words 1 2]]
        if {![dict exists $pairs $pair]} continue
        set group [dict get $pairs $pair]
        if {[string match -nocase x* [lindex $words 0]] && [lsearch -exact -nocase $words cap_cmim] >= 0} {
            set size [dict create m 1]
            foreach word [lrange $words 3 end] {
                if {[regexp -nocase {^(w|l|m)=(\S+)$} $word -> key value]} {
                    dict set size [string tolower $key] [spice_number $value]
                }
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "cds_caps: cap_cmim without w and l: $line"
            }
            set w [expr {[dict get $size w] * 1e6}]
            set l [expr {[dict get $size l] * 1e6}]
            set value [expr {[dict get $size m] * (1.5e-15 * $w * $l + 0.04e-15 * 2.0 * ($w + $l))}]
        } elseif {[string match -nocase c* [lindex $words 0]]} {
            set value [spice_number [lindex $words 3]]
        } else {
            continue
        }
        dict set result $group [expr {[dict get $result $group] + $value}]
    }
    foreach {pair group} $pairs {
        if {[dict get $result $group] <= 0.0} {
            error "cds_caps: no capacitor between [join $pair { and }]"
        }
    }
    return $result
}

# Cin over Cf in each mode, from the groups that the mode connects
proc params::ratios {groups} {
    set result {}
    foreach {mode members} {x1 {a b c d} x2 {a b c} x4 {a b} x8 {a}} {
        set cf 0.0
        foreach group $members {
            set cf [expr {$cf + [dict get $groups $group]}]
        }
        dict set result $mode [expr {[dict get $groups cin] / $cf}]
    }
    return $result
}

proc params::spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "not a value: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

# slew rates of out from a wrdata of v(out): the mean rate from 0.5 to 0.7 V on the way up
# after the first step, and back down after the second
proc params::slew {path first second} {
    set rows [transient $path 1]
    set up [expr {0.2 / ([crossing $rows 0.7 1 $first] - [crossing $rows 0.5 1 $first])}]
    set down [expr {0.2 / ([crossing $rows 0.5 -1 $second] - [crossing $rows 0.7 -1 $second])}]
    list $up $down
}

# first time after start that a waveform crosses level in a direction, 1 up or -1 down
proc params::crossing {rows level direction start} {
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$t >= $start && $previous ne ""} {
            lassign $previous t0 v0
            if {$direction * ($v0 - $level) < 0 && $direction * ($v - $level) >= 0} {
                return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous $row
    }
    error "slew: out never crosses [format %g $level] V [expr {$direction > 0 ? "upwards" : "downwards"}]"
}

proc params::transient {path vectors} {
    if {![file readable $path]} {
        error "no ngspice output $path"
    }
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 * $vectors} {
            error "$path: expected [expr {2 * $vectors}] columns: $line"
        }
        set row [list [lindex $line 0]]
        foreach {t v} $line { lappend row $v }
        foreach value $row {
            if {![finite $value]} {
                error "$path: not a number in: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        error "$path holds no waveform"
    }
    return $rows
}

# ota_dc deck at the three levels that the model takes
proc params::ota_dc_deck {header netlist} {
    variable root
    set text [deck [file join $root benches ota_dc.sp] $header $netlist]
    foreach {pattern replacement} {
        {foreach target 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8} {foreach target 0.4 0.6 0.8}
        {(points = 9)} {(points = 3)}
    } {
        if {[string first $pattern $text] < 0 || [string first $pattern $text [expr {[string first $pattern $text] + 1}]] >= 0} {
            error "ota_dc: the deck has no single '$pattern'"
        }
        set text [string map [list $pattern $replacement] $text]
    }
    return $text
}

# slew deck: the settle circuit with a double full-scale column step and back
proc params::slew_deck {header netlist} {
    variable root
    set text [deck [file join $root benches settle.sp] $header $netlist]
    set control ".control\nset num_threads=1\ntran 0.02n 800n 0 0.1n\nwrdata slew.txt v(out)\n.endc"
    foreach {pattern replacement} [list {(?n)^vcolsrc .*$} \
        {vcolsrc cols 0 pwl(0 1.0 {tstep} 1.0 {tstep+0.1n} 0.8 {tstep+150n} 0.8 {tstep+150.1n} 1.0)} \
        {(?n)^rcol .*$} {rcol cols col 10} {\.control.*\.endc} $control] {
        if {[regsub $pattern $text $replacement text] != 1} {
            error "slew: the settle deck has no single line for $pattern"
        }
    }
    return $text
}

# what a command bench of the model needs from signoff and the machine; the first miss, or ""
proc params::missing {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            return "$name is not set"
        }
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }
    return ""
}

# the bench's own settings: the rail, and the column's time constant from its
# 2 kohm source into the 0.5 pF line and cin
proc params::bench {parameters vdd} {
    dict set parameters vdd_v $vdd
    dict set parameters col_tau_ns [expr {2e3 * (0.5e-12 + [dict get $parameters cin_ff] * 1e-15) * 1e9}]
}

# every parameter of the model at the run's corner
proc params::extract {folder header netlist ota} {
    variable root
    set result {}

    set log [run $folder model_ota_dc [ota_dc_deck $header $netlist]]
    set levels [gain_levels $log]
    foreach {name level} {gain_low_db 0.4 gain_mid_db 0.6 gain_high_db 0.8} {
        dict set result $name [dict get $levels $level]
    }

    set stab::gain 4
    lassign [stab::loop_gain main $folder $header $netlist $ota] gain voltage_run
    set fit [fit_loop $gain]
    set beta [feedback $voltage_run 2e6]
    dict set result feedback $beta
    dict set result gbw_mhz [expr {[dict get $fit unity_hz] / $beta / 1e6}]
    dict set result doublet_zero_mhz [expr {[dict get $fit zero_hz] / 1e6}]
    dict set result doublet_pole_mhz [expr {[dict get $fit pole_hz] / 1e6}]
    dict set result high_zero_mhz [expr {[dict get $fit high_zero_hz] / 1e6}]
    dict set result high_pole_mhz [expr {[dict get $fit high_pole_hz] / 1e6}]
    dict set result pole2_mhz [expr {[dict get $fit far_hz] / 1e6}]
    dict set result fit_rms [dict get $fit rms]
    dict set result loop_dc [dict get $fit dc]
    dict set result hold_ns [expr {1e9 / (2.0 * acos(-1) * [hold_pole $voltage_run])}]
    set groups [capacitors $netlist]
    set ratios [ratios $groups]
    dict set result cin_cf [dict get $ratios x4]
    foreach mode {x1 x2 x8} {
        dict set result cin_cf_$mode [dict get $ratios $mode]
    }
    dict set result cin_ff [expr {[dict get $groups cin] * 1e15}]

    # feedback factor of the other modes, each from its own main-loop run
    foreach mode {1 2 8} {
        set modes [file join $folder x$mode]
        file mkdir $modes
        set stab::gain $mode
        lassign [stab::loop_gain main $modes $header $netlist $ota] gain voltage_run
        dict set result feedback_x$mode [feedback $voltage_run 2e6]
    }
    set stab::gain 4
    set betas [lmap key {feedback_x1 feedback_x2 feedback feedback_x8} {dict get $result $key}]
    foreach higher [lrange $betas 0 end-1] lower [lrange $betas 1 end] {
        if {$higher <= $lower || $higher >= 1.0 || $lower <= 0.0} {
            error "the feedback factors of x1, x2, x4 and x8 do not fall with the gain: $betas"
        }
    }

    set text [string map [list slew.txt [file join $folder slew.txt]] [slew_deck $header $netlist]]
    run $folder model_slew $text
    lassign [slew [file join $folder slew.txt] 500e-9 650e-9] up down
    dict set result slew_up_v_us [expr {$up / 1e6}]
    dict set result slew_down_v_us [expr {$down / 1e6}]

    set extra "meas tran out_az avg v(out) from=70e-9 to=95e-9\necho \"az_level_v = \$&out_az\""
    set log [run $folder model_offset [deck [file join $root benches offset.sp] $header $netlist $extra]]
    set figures [figures $log]
    dict set result offset_mv [figure $figures offset_mv]
    dict set result az_level_v [figure $figures az_level_v]
    return $result
}

# model runs
# The model's parameters as iverilog overrides of the bench module's parameters.
proc params::overrides {module parameters} {
    set names {gain_low_db GAIN_LOW_DB gain_mid_db GAIN_MID_DB gain_high_db GAIN_HIGH_DB
        gbw_mhz GBW_MHZ doublet_zero_mhz DOUBLET_ZERO_MHZ doublet_pole_mhz DOUBLET_POLE_MHZ
        high_zero_mhz HIGH_ZERO_MHZ high_pole_mhz HIGH_POLE_MHZ pole2_mhz POLE2_MHZ slew_up_v_us SLEW_UP_V_US slew_down_v_us SLEW_DOWN_V_US
        offset_mv OFFSET_MV az_level_v AZ_LEVEL_V feedback FEEDBACK cin_cf CIN_CF
        feedback_x1 FEEDBACK_X1 feedback_x2 FEEDBACK_X2 feedback_x8 FEEDBACK_X8
        cin_cf_x1 CIN_CF_X1 cin_cf_x2 CIN_CF_X2 cin_cf_x8 CIN_CF_X8
        hold_ns HOLD_NS vdd_v VDD_V col_tau_ns COL_TAU_NS}
    set flags {}
    foreach {key name} $names {
        if {![dict exists $parameters $key]} {
            error "model: no parameter $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            error "model: $key is not a number: $value"
        }
        lappend flags -P$module.$name=[format %.9g $value]
    }

    # leakage comes from the model bench's settle run, which the sequencer bench does not make
    if {[dict exists $parameters leak_pa]} {
        foreach {key name} {leak_pa LEAK_PA cin_ff CIN_FF} {
            set value [dict get $parameters $key]
            if {![finite $value]} {
                error "model: $key is not a number: $value"
            }
            lappend flags -P$module.$name=[format %.9g $value]
        }
    }
    return $flags
}

# compile and run a bench around the model; extra is a list of more overrides
proc params::simulate {folder name sources module parameters {extra {}}} {
    set image [file join $folder $name.vvp]
    set flags [concat [overrides $module $parameters] $extra]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $module -o $image {*}$flags {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -N $image 2>@1} log]} {
        error "vvp failed on $name: $log"
    }
    return $log
}

# the settle waveform of a transient wrdata, as rows of t and held; the error of held
# against its final value, at a time and as the settle deck's maximum from that time on
proc params::settle_error {rows step end} {
    set final [interpolate $rows $end]
    set at60 [expr {[interpolate $rows [expr {$step + 60e-9}]] - $final}]
    set worst 0.0
    foreach row $rows {
        lassign $row t v
        if {$t >= $step + 60e-9 && $t <= $end} {
            set error [expr {abs($v - $final)}]
            if {$error > $worst} { set worst $error }
        }
    }
    list $at60 $worst $final
}

# least-squares slope in V/s of rows of t and v between two times
proc params::drift {rows from to} {
    if {$to <= $from} {
        error "drift: the window ends before it starts"
    }
    set times {}
    set values {}
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$previous ne "" && $t <= $previous} {
            error "drift: time does not increase at [format %g $t] s"
        }
        set previous $t
        if {$t >= $from && $t <= $to} {
            lappend times $t
            lappend values $v
        }
    }
    set count [llength $times]
    if {$count < 10} {
        error "drift: $count points from [format %g $from] to [format %g $to] s, 10 needed"
    }
    set mean_t [expr {[tcl::mathop::+ {*}$times] / $count}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / $count}]
    set stt 0.0
    set stv 0.0
    foreach t $times v $values {
        set stt [expr {$stt + ($t - $mean_t) ** 2}]
        set stv [expr {$stv + ($t - $mean_t) * ($v - $mean_v)}]
    }
    expr {$stv / $stt}
}

proc params::interpolate {rows time} {
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$t >= $time} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "waveform ends before [format %g $time] s"
}

# integral and differential nonlinearity of a ramp of reads: rows of step and output swing;
# INL against the endpoint line in percent of the full output swing, DNL in steps
proc params::linearity {rows} {
    set n [llength $rows]
    if {$n < 3} {
        error "a ramp needs three reads at least"
    }
    lassign [lindex $rows 0] x0 y0
    lassign [lindex $rows end] x1 y1
    set span [expr {$y1 - $y0}]
    if {$span == 0.0} {
        error "the ramp's output does not move"
    }
    set lsb [expr {$span / ($n - 1)}]
    set inl 0.0
    set dnl 0.0
    set previous ""
    foreach row $rows {
        lassign $row x y
        set line [expr {$y0 + $span * ($x - $x0) / ($x1 - $x0)}]
        set error [expr {abs($y - $line) / abs($span) * 100.0}]
        if {$error > $inl} { set inl $error }
        if {$previous ne ""} {
            set step [expr {($y - $previous) / $lsb - 1.0}]
            if {abs($step) > abs($dnl)} { set dnl $step }
        }
        set previous $y
    }
    list $inl $dnl [expr {$span / ($x1 - $x0)}]
}

# rows of a plain table of numbers, count columns each
proc params::table {path count} {
    if {![file readable $path]} {
        error "no output $path"
    }
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[llength $line] != $count} {
            error "$path: expected $count columns: $line"
        }
        foreach value $line {
            if {![finite $value]} {
                error "$path: not a number in: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}
