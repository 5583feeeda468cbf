#!/usr/bin/env tclsh
# usage: tclsh record/model.tcl ramp|fpn BUILD_FOLDER RECORD ?COLUMNS?

lassign $argv mode build record columns
if {$mode ni {ramp fpn} || $build eq "" || $record eq "" || [llength $argv] > 4
        || ($mode eq "ramp" && $columns ne "")} {
    puts stderr "usage: tclsh record/model.tcl ramp|fpn BUILD_FOLDER RECORD ?COLUMNS?"
    exit 2
}
if {$columns eq ""} {
    set columns 256
}
if {![string is integer -strict $columns] || $columns < 2} {
    puts stderr "record/model.tcl: COLUMNS must be a whole number of 2 or more, not '$columns'"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] .. model params.tcl]

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set cores [expr {[info exists env(RECORD_CORES)] ? $env(RECORD_CORES) : 4}]
set config signoff/readout.toml
set sources [list [file join $params::root model readout.sv] [file join $params::root benches model_tb.sv]]
set command [join [concat tclsh record/model.tcl $argv]]
set settle_ns 500
set step_ns 0.02
set full_swing 0.1
set ramp_reads 1024
set inl_limit 0.05
# the column rows are read at the output and referred back through the design gain of 4
set design_gain 4.0
file mkdir $build

# record text
set text {}
proc say {args} {
    global text
    lappend text {*}$args
}

proc write_record {} {
    global record text
    set handle [open $record w]
    puts $handle [join $text \n]
    close $handle
}

# a sign-off run; a missed row is a result, a row not measured or an unexplained error is a failure
proc signoff_run {name folder args} {
    global signoff config build
    set logfile [file join $build $name.log]
    set status [catch {exec $signoff sim $config {*}$args --out $folder 2>@1} log]
    set handle [open $logfile w]
    puts $handle $log
    close $handle
    set kept {}
    set missed {}
    foreach line [split $log \n] {
        if {[regexp {^(row |\S+ tt|SIGNOFF|Not a sign-off)} $line]} {
            lappend kept "    $line"
        }
        if {[regexp {^row (\S+), not measured} $line -> row]} {
            error "$name: row $row was not measured, see $logfile"
        }
        if {[regexp {^row (\S+), missed} $line -> row]} {
            lappend missed $row
        }
    }
    if {$status && [llength $missed] == 0} {
        error "$name: signoff sim ended with an error, see $logfile"
    }
    list $kept $missed
}

# tt parameters of a model bench run, checked for the extracted view
proc model_parameters {folder} {
    set run [file join $folder spec model tt]
    set path [file join $run parameters.txt]
    if {![file readable $path]} {
        error "no model parameters at $path"
    }
    set cmd [file join $run command.log.cmd]
    if {![file readable $cmd] || ![regexp {benches/model\.tcl extracted} [slurp $cmd]]} {
        error "$run is not a model bench run on the extracted view"
    }
    set parameters [string trim [slurp $path]]
    if {[catch {dict size $parameters} size] || $size == 0} {
        error "$path does not hold a dict of parameters"
    }
    dict for {key value} $parameters {
        if {![params::finite $value]} {
            error "$path: $key is not a number: $value"
        }
    }
    return $parameters
}

# MODE 1 of the model bench: rows of read, column step, held before and after the step
proc model_reads {folder name parameters reads} {
    global sources settle_ns step_ns full_swing
    set path [file normalize [file join $folder $name.txt]]
    file delete $path
    params::simulate $folder $name $sources model_tb $parameters [list -Pmodel_tb.MODE=1 \
        -Pmodel_tb.READS=$reads -Pmodel_tb.SWING_V=$full_swing -Pmodel_tb.SETTLE_NS=$settle_ns \
        -Pmodel_tb.STEP_NS=$step_ns "-Pmodel_tb.OUT_FILE=\"$path\""]
    set rows [params::table $path 4]
    if {[llength $rows] != $reads} {
        error "$path holds [llength $rows] reads, not $reads"
    }
    set k 0
    foreach row $rows {
        lassign $row read step
        set expected [expr {$k * $full_swing / ($reads - 1)}]
        if {$read != $k || abs($step - $expected) > 1e-8} {
            error "$path: read $k is out of place: $row"
        }
        incr k
    }
    return $rows
}

# output swing of read k: held after the step less held before it
proc swing {rows k} {
    lassign [lindex $rows $k] read step before after
    expr {$after - $before}
}

proc spread {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($n - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc ramp_record {} {
    global build command signoff settle_ns step_ns full_swing ramp_reads inl_limit
    set model [file join $build model]
    set run [file join $model spec model tt]
    set ramp_file [file join $build ramp_$ramp_reads.txt]

    say "# $ramp_reads-read ramp on the model, tt, extracted view"
    say "# generated by `$command` with [lindex [split [exec $signoff --version] \n] 0]"
    say "" "## runs" ""
    say "| run | folder | what was run |" "|---|---|---|"
    say "| model | $model | `signoff sim signoff/readout.toml model --corner tt --out $model`, the model bench on the extracted view, which gives the parameters |"
    say "| ramp | $ramp_file | benches/model_tb.sv in MODE 1 with those parameters: READS $ramp_reads, column swing 0 to [format %.0f [expr {$full_swing * 1e3}]] mV, SETTLE_NS $settle_ns, STEP_NS $step_ns |"
    say "" "Only tt on the extracted view was run. The ramp runs on the model alone, with no transistor ramp beside it, no other corner and no mismatch. The model bench's own 64-read ramp uses STEP_NS 0.05, where its INL at tt and ff_hot equals that at 0.01; this ramp takes 0.02."
    say "" "## model bench" ""

    lassign [signoff_run model $model model --corner tt] kept missed
    say {*}$kept
    if {[llength $missed] > 0} {
        say "" "The model bench missed [join $missed {, }]. Its parameters are used as they are."
    }
    set parameters [model_parameters $model]
    set log [file join $run command.log]
    if {![file readable $log]} {
        error "no model bench log at $log"
    }
    set bench [params::figures [slurp $log]]
    set bench_inl [params::figure $bench inl_pct]

    set rows [model_reads $build ramp_$ramp_reads $parameters $ramp_reads]
    set ramp {}
    foreach row $rows {
        lassign $row k step before after
        lappend ramp [list $step [expr {$after - $before}]]
    }
    lassign [params::linearity $ramp] inl dnl gain

    # the reads behind the worst figures, by the same rule as params::linearity
    lassign [lindex $ramp 0] x0 y0
    lassign [lindex $ramp end] x1 y1
    set span [expr {$y1 - $y0}]
    set lsb [expr {$span / ($ramp_reads - 1)}]
    set deviations {}
    set steps {}
    set previous ""
    set k 0
    foreach pair $ramp {
        lassign $pair x y
        set line [expr {$y0 + $span * ($x - $x0) / ($x1 - $x0)}]
        set percent [expr {($y - $line) / abs($span) * 100.0}]
        lappend deviations [list $k $x $y [expr {$y - $line}] $percent [expr {abs($percent)}]]
        if {$previous ne ""} {
            set error [expr {abs(($y - $previous) / $lsb) - 1.0}]
            lappend steps [list $k [expr {$y - $previous}] $error [expr {abs($error)}]]
        }
        set previous $y
        incr k
    }
    set deviations [lsort -real -decreasing -index end $deviations]
    set steps [lsort -real -decreasing -index end $steps]
    set worst_read [lindex $deviations 0]
    set worst_step [lindex $steps 0]
    if {abs(abs([lindex $worst_read 4]) - $inl) > 1e-9 || abs([lindex $worst_step 2] - $dnl) > 1e-9} {
        error "the worst reads do not give the figures of params::linearity"
    }

    say "" "## results" ""
    say "INL is the worst deviation of the output swing (held after the step less held before it) from the line through the first and last reads, in percent of the full output swing. DNL is the worst step between neighbouring reads less one step of the ramp, in steps ([expr {$ramp_reads - 1}] steps between $ramp_reads reads)."
    say "" "| figure | value | limit | run |" "|---|---|---|---|"
    say [format "| INL, %d reads | %.6f %% of full scale, at read %d | %.2f %% (row inl, stretch) | %s |" \
        $ramp_reads $inl [lindex $worst_read 0] $inl_limit $ramp_file]
    say [format "| DNL, %d reads | %+.6f steps, from read %d to %d | none | %s |" \
        $ramp_reads $dnl [expr {[lindex $worst_step 0] - 1}] [lindex $worst_step 0] $ramp_file]
    say [format "| endpoint gain, %d reads | %.5f | none | %s |" $ramp_reads $gain $ramp_file]
    say [format "| INL, 64 reads of the model bench | %.6f %% of full scale | %.2f %% (row inl, stretch) | %s |" \
        $bench_inl $inl_limit $run]
    say "" "Worst reads against the endpoint line, from $ramp_file:" ""
    say "| read | column step (mV) | output swing (mV) | deviation (uV at the output) | deviation (% of full scale) |"
    say "|---|---|---|---|---|"
    foreach entry [lrange $deviations 0 2] {
        lassign $entry k x y deviation percent
        say [format "| %d | %.4f | %.4f | %+.3f | %+.6f |" $k [expr {$x * 1e3}] [expr {$y * 1e3}] \
            [expr {$deviation * 1e6}] $percent]
    }
    say "" "Worst steps, from $ramp_file:" ""
    say "| from read | to read | output step (uV) | DNL (steps) |" "|---|---|---|---|"
    foreach entry [lrange $steps 0 2] {
        lassign $entry k step error
        say [format "| %d | %d | %.3f | %+.6f |" [expr {$k - 1}] $k [expr {$step * 1e6}] $error]
    }
    if {$inl <= $inl_limit} {
        set verdict "is within"
    } else {
        set verdict "exceeds"
    }
    say "" [format "The %d-read INL of %.6f %% %s the specification's limit of %.2f %% of full scale. The row inl is a stretch row, judged on the model bench's 64-read ramp (%.6f %% in %s), so this record gates nothing." \
        $ramp_reads $inl $verdict $inl_limit $bench_inl $run]
    return [llength $missed]
}

proc fpn_record {} {
    global build command signoff columns settle_ns step_ns full_swing design_gain
    set model [file join [file dirname $build] ramp model]
    set samples [file join $build samples]
    set column_folder [file join $build columns]
    set table_file [file join $build columns.txt]

    say "# $columns-column fixed-pattern study on the model, tt, extracted view"
    say "# generated by `$command` with [lindex [split [exec $signoff --version] \n] 0]"
    say "" "## runs" ""
    say "| run | folder | what was run |" "|---|---|---|"
    say "| model | $model | the tt parameters of the ramp record's model bench run on the extracted view, copied to [file join $build parameters.txt] |"
    say "| samples | $samples | `signoff sim signoff/readout.toml offset settle --corner tt --samples $columns -j $::cores --out $samples`, extracted view |"
    say "| nominal | [file join $build nominal.txt] | benches/model_tb.sv in MODE 1, READS 3, with the tt parameters as they are |"
    say "| columns | $column_folder | the same read for each column, with OFFSET_MV from its sample's offset.offset_mv and CIN_CF scaled by its sample's settle.gain over the nominal model's gain |"
    say "" "Every model read is MODE 1 with READS 3, which gives a dark, a half and a full row (column swings 0, 50 and 100 mV), with SETTLE_NS $settle_ns and STEP_NS $step_ns. Column k takes sample k. Only tt on the extracted view was run. The model is noiseless, so the figures are fixed pattern only; the columns differ in offset and gain alone, and carry none of the loop's mismatch in bandwidth, slew or hold, nor any mismatch of the pixel or the column line."
    if {$columns != 256} {
        say "" "This is a trial of $columns columns; the study itself is 256."
    }
    say "" "## sign-off run" ""

    set parameters [model_parameters $model]
    file copy -force [file join $model spec model tt parameters.txt] [file join $build parameters.txt]
    file mkdir $column_folder
    lassign [signoff_run samples $samples offset settle --corner tt --samples $columns -j $::cores] kept missed
    say {*}$kept
    if {[llength $missed] > 0} {
        say "" "The sample run missed [join $missed {, }]. Each sample's figures are still used for its column."
    }

    # each sample's figures and seed
    set values_file [file join $samples spec values.csv]
    if {![file readable $values_file]} {
        error "no $values_file"
    }
    set listed {}
    foreach line [split [slurp $values_file] \n] {
        if {[regexp {^closed_loop_gain_mismatch,tt sample (\d+),([^,]+),} $line -> k value]} {
            dict set listed $k $value
        }
    }
    foreach bench {offset settle} {
        set found [llength [glob -nocomplain -type d [file join $samples spec $bench tt_sample_*]]]
        if {$found != $columns} {
            error "$samples holds $found $bench samples, not $columns"
        }
    }
    set offsets {}
    set gains {}
    set seeds {}
    for {set k 1} {$k <= $columns} {incr k} {
        set seed ""
        foreach bench {offset settle} name {offset_mv gain} {
            set run [file join $samples spec $bench tt_sample_$k]
            foreach file {run.sp run.log} {
                if {![file readable [file join $run $file]]} {
                    error "no [file join $run $file]"
                }
            }
            if {![regexp -line {^\.option seed=(\d+)} [slurp [file join $run run.sp]] -> bench_seed]} {
                error "no seed in [file join $run run.sp]"
            }
            if {$seed ne "" && $bench_seed != $seed} {
                error "sample $k: offset seed $seed against settle seed $bench_seed"
            }
            set seed $bench_seed
            set sample($bench) [params::figure [params::figures [slurp [file join $run run.log]]] $name]
        }
        if {![dict exists $listed $k]} {
            error "$values_file has no gain for tt sample $k"
        }
        if {abs([dict get $listed $k] - $sample(settle)) > 1e-5} {
            error "sample $k: gain $sample(settle) in its log, [dict get $listed $k] in $values_file"
        }
        lappend offsets $sample(offset)
        lappend gains $sample(settle)
        lappend seeds $seed
    }
    if {[llength [lsort -unique $seeds]] != $columns} {
        error "the samples do not have $columns different seeds"
    }
    set nominal_run [file join $samples spec settle tt run.log]
    if {![file readable $nominal_run]} {
        error "no $nominal_run"
    }
    set transistor_gain [params::figure [params::figures [slurp $nominal_run]] gain]

    # nominal model read
    set nominal [model_reads $build nominal $parameters 3]
    set nominal_gain [expr {([swing $nominal 2] - [swing $nominal 0]) / $full_swing}]
    set cin_cf [dict get $parameters cin_cf]

    # one model read for each column
    set held {dark {} half {} full {}}
    set model_gains {}
    set handle [open $table_file w]
    puts $handle "# column seed offset_mv gain cin_cf model_gain held_dark_v held_half_v held_full_v"
    for {set k 1} {$k <= $columns} {incr k} {
        set offset [lindex $offsets $k-1]
        set gain [lindex $gains $k-1]
        set column [dict replace $parameters offset_mv $offset cin_cf [expr {$cin_cf * $gain / $nominal_gain}]]
        set rows [model_reads $column_folder column_$k $column 3]
        set model_gain [expr {([swing $rows 2] - [swing $rows 0]) / $full_swing}]
        lappend model_gains $model_gain
        set outputs [lmap row $rows {lindex $row 3}]
        foreach name {dark half full} output $outputs {
            dict lappend held $name $output
        }
        puts $handle [format "%d %d %.6g %.6g %.9g %.9g %.9f %.9f %.9f" $k [lindex $seeds $k-1] $offset $gain \
            [dict get $column cin_cf] $model_gain {*}$outputs]
    }
    close $handle

    say "" "## results" ""
    set sorted [lsort -integer $seeds]
    if {[lindex $sorted 0] == 1 && [lindex $sorted end] == $columns} {
        say "The samples are signoff's fixed-seed draw, seeds 1 to $columns, with seed k for sample k; each column's figures are in $table_file."
    } else {
        say "The samples are signoff's fixed-seed draw, seeds [join $seeds {, }] for samples 1 to $columns; each column's figures are in $table_file."
    }
    say "The FPN is the standard deviation (over n - 1) of the held output over the $columns columns, divided by 4 to refer it to the column line."
    say "" "| row | column swing (mV) | mean held output (V) | nominal held output (V) | FPN at the column (uV rms) | run |"
    say "|---|---|---|---|---|---|"
    foreach name {dark half full} k {0 1 2} {
        lassign [spread [dict get $held $name]] mean sigma
        lassign [lindex $nominal $k] read step before after
        say [format "| %s | %.0f | %.6f | %.6f | %.2f | %s |" $name [expr {$step * 1e3}] $mean $after \
            [expr {$sigma / $design_gain * 1e6}] $column_folder]
    }
    say "" "| figure | mean | sigma | least | greatest | run |" "|---|---|---|---|---|---|"
    lassign [spread $offsets] mean sigma least greatest
    say [format "| offset.offset_mv, residual offset at the column (mV) | %+.4f | %.4f | %+.4f | %+.4f | %s |" \
        $mean $sigma $least $greatest [file join $samples spec offset]]
    lassign [spread $gains] mean sigma least greatest
    say [format "| settle.gain, closed-loop gain | %.5f | %.5f | %.5f | %.5f | %s |" \
        $mean $sigma $least $greatest [file join $samples spec settle]]
    lassign [spread $model_gains] mean sigma least greatest
    say [format "| model gain of the columns | %.5f | %.5f | %.5f | %.5f | %s |" \
        $mean $sigma $least $greatest $column_folder]
    set worst 0.0
    foreach gain $gains model_gain $model_gains {
        set worst [expr {max($worst, abs($model_gain - $gain))}]
    }
    say "" [format "The nominal model's gain is %.5f (%s), against %.5f for the nominal transistor settle run (%s). A column's model gain differs from its sample's settle.gain by %.2g at most." \
        $nominal_gain [file join $build nominal.txt] $transistor_gain [file join $samples spec settle tt] $worst]
    return [llength $missed]
}

if {[catch {${mode}_record} result]} {
    say "" "## failure" "" "The record stopped: $result"
    write_record
    puts stderr "$mode: FAILED, $result"
    exit 1
}
say "" "$result missed rows"
write_record
puts "$mode: recorded in $record"
