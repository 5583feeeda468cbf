source [file join [file dirname [info script]] .. expect.tcl]
source [file join [file dirname [info script]] .. .. record runtime.tcl]

set folder [file join [pwd] build test_runtime]
file delete -force $folder

# two settle runs of 40 and 25 s, a stab command run of 9 s, a fault run of 12 s
proc run_folder {path log start seconds} {
    file mkdir $path
    foreach {name offset} [list run.sp 0 $log $seconds] {
        set file [file join $path $name]
        close [open $file w]
        file mtime $file [expr {$start + $offset}]
    }
}
set now [clock seconds]
run_folder [file join $folder spec settle tt] run.log $now 40
run_folder [file join $folder spec settle ss_hot] run.log [expr {$now + 100}] 25
run_folder [file join $folder spec stab tt] command.log $now 9
run_folder [file join $folder faults gain_bits_swapped settle ff_hot] run.log $now 12
file mkdir [file join $folder spec empty]

set benches [table [list $folder]]
expect settle_runs [expr {[lindex [dict get $benches settle] 0] == 3}] [dict get $benches settle]
expect settle_seconds [expr {[lindex [dict get $benches settle] 1] == 77}] [dict get $benches settle]
expect stab_seconds [expr {[dict get $benches stab] eq {1 9}}] [dict get $benches stab]
expect no_empty_bench [expr {![dict exists $benches empty]}] [dict keys $benches]

# a run of no length is counted, not dropped
run_folder [file join $folder spec noise tt] run.log $now 0
set noise [dict get [table [list $folder]] noise]
expect zero_run [expr {$noise eq {1 0}}] $noise

expect_error missing_folder {table [list [file join $folder nothing]]}
file mkdir [file join $folder bare]
expect_error no_runs {table [list [file join $folder bare]]}

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
