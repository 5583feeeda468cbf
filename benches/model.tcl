# model: the real-number model against the transistors at one corner
source [file join [file dirname [file normalize [info script]]] .. model params.tcl]

# agreement is the difference of the two settling errors 60 ns after the step, in percent of the
# full-scale output swing
set full_scale 0.4
set step_time 500e-9
set end_time 1.5e-6

# The summing node floats from the release at 300 ns, and the release's own settling has
# faded by 440 ns at every corner, so the drift up to the step is the node's leakage alone.
set leak_from 440e-9
set leak_to 499e-9

proc fail {message} {
    puts "model: FAILED, $message"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/model.tcl extracted|schematic"
    exit 2
}
set missing [params::missing]
if {$missing ne ""} {
    fail $missing
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set root $params::root

if {[catch {
    set ota [ota_text [slurp $netlist] [lindex $argv 0]]
    set p [params::extract $folder $header $netlist $ota]
    set p [params::bench $p $env(SIGNOFF_VDD)]

    # transistors: the settle deck, with its held output and column written out
    set wave [file join $folder settle_held.txt]
    set log [params::run $folder model_settle \
        [params::deck [file join $root benches settle.sp] $header $netlist "wrdata $wave v(held) v(col)"]]
    set transistor_figures [params::figures $log]
    set rows [lmap row [params::transient $wave 2] {lrange $row 0 1}]
    lassign [params::settle_error $rows $step_time $end_time] transistor_at60 transistor_err60 transistor_final

    # summing-node leakage, out drifts by -i/cf
    set cf_ff [expr {[dict get $p cin_ff] / [dict get $p cin_cf]}]
    dict set p leak_pa [expr {-[params::drift $rows $leak_from $leak_to] * $cf_ff * 1e-3}]
    set handle [open [file join $folder parameters.txt] w]
    puts $handle $p
    close $handle

    # model: the same step
    set model_wave [file join $folder model_settle.txt]
    set sources [list [file join $root model readout.sv] [file join $root benches model_tb.sv]]
    params::simulate $folder model_settle $sources model_tb $p [list -Pmodel_tb.MODE=0 "-Pmodel_tb.OUT_FILE=\"$model_wave\""]
    set model_rows {}
    foreach row [params::table $model_wave 3] {
        lappend model_rows [list [expr {[lindex $row 0] * 1e-9}] [lindex $row 1]]
    }
    lassign [params::settle_error $model_rows $step_time $end_time] model_at60 model_err60 model_final
    set model_before [params::interpolate $model_rows 499e-9]

    # model: 64 reads over the full range
    set ramp_file [file join $folder model_ramp.txt]
    params::simulate $folder model_ramp $sources model_tb $p [list -Pmodel_tb.MODE=1 -Pmodel_tb.READS=64 -Pmodel_tb.SETTLE_NS=500 -Pmodel_tb.STEP_NS=0.05 "-Pmodel_tb.OUT_FILE=\"$ramp_file\""]
    set ramp {}
    foreach line [params::table $ramp_file 4] {
        lassign $line k step before after
        lappend ramp [list $step [expr {$after - $before}]]
    }
    if {[llength $ramp] != 64} {
        error "the ramp has [llength $ramp] reads, not 64"
    }
    lassign [params::linearity $ramp] inl dnl ramp_gain
} message]} {
    fail $message
}

# overlay of both settling errors, for the datasheet
set handle [open [file join $folder settle_overlay.dat] w]
puts $handle "# t_ns transistor_uv model_uv (held less its value at 1.5 us, step at 500 ns)"
for {set t -20.0} {$t <= 300.0} {set t [expr {$t + 0.5}]} {
    set time [expr {$step_time + $t * 1e-9}]
    puts $handle [format "%.1f %.3f %.3f" $t \
        [expr {([params::interpolate $rows $time] - $transistor_final) * 1e6}] \
        [expr {([params::interpolate $model_rows $time] - $model_final) * 1e6}]]
}
close $handle

foreach key [lsort [dict keys $p]] {
    puts [format "model: %s %.6g" $key [dict get $p $key]]
}
puts [format "model: transistor error at 60 ns %.2f uV, model %.2f uV" \
    [expr {$transistor_at60 * 1e6}] [expr {$model_at60 * 1e6}]]
puts [format "model: ramp of 64 reads, gain %.5f, DNL %.5f steps" $ramp_gain $dnl]
puts [format "doublet_residue = %.6f" [expr {1.0 - [dict get $p doublet_pole_mhz] / [dict get $p doublet_zero_mhz]}]]
puts [format "gbw_mhz = %.2f" [dict get $p gbw_mhz]]
puts [format "slew_v_us = %.2f" [expr {min([dict get $p slew_up_v_us], [dict get $p slew_down_v_us])}]]
puts [format "gain = %.5f" [expr {($model_final - $model_before) / 0.1}]]
puts [format "transistor_err60_uv = %.3f" [expr {$transistor_err60 * 1e6}]]
puts [format "err60_uv = %.3f" [expr {$model_err60 * 1e6}]]
puts [format "err60_diff_uv = %.3f" [expr {($model_err60 - $transistor_err60) * 1e6}]]
puts [format "agree_pct = %.5f" [expr {abs($transistor_at60 - $model_at60) / $full_scale * 100.0}]]
puts [format "inl_pct = %.6f" $inl]
