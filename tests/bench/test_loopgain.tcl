#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. .. benches loopgain.tcl]

source [file join [file dirname [file normalize [info script]]] check.tcl]
proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

proc neg {a} {
    measure::cscale $a -1.0
}

# two-pole forward gain, resistive source and load
proc model {frequency gain p1 p2} {
    set s [list 0.0 [expr {$frequency}]]
    set d1 [measure::cadd {1.0 0.0} [measure::cdiv $s [list $p1 0.0]]]
    set d2 [measure::cadd {1.0 0.0} [measure::cdiv $s [list $p2 0.0]]]
    measure::cdiv [list $gain 0.0] [measure::cmul $d1 $d2]
}

# runs as ngspice would print them for the break
proc runs {gain p1 p2 source load} {
    set zs [list $source 0.0]
    set zl [list $load 0.0]
    set one {}
    set two {}
    for {set k 0} {$k <= 700} {incr k} {
        set frequency [expr {10.0 ** (3.0 + $k / 100.0)}]
        set g [model $frequency $gain $p1 $p2]
        set tv [measure::cadd $g [measure::cdiv $zs $zl]]
        set vb [measure::cdiv {1.0 0.0} [measure::cadd {1.0 0.0} $tv]]
        set va [measure::cadd $vb {-1.0 0.0}]
        set iv [neg [measure::cdiv $vb $zl]]
        lappend one [list $frequency $va $vb $iv]
        set g1 [measure::cadd $g {1.0 0.0}]
        set v [measure::cdiv {1.0 0.0} [measure::cadd [measure::cdiv {1.0 0.0} $zl] [measure::cdiv $g1 $zs]]]
        set ix [neg [measure::cdiv [measure::cmul $g1 $v] $zs]]
        lappend two [list $frequency $v $v [neg $ix]]
    }
    list $one $two
}

# closed form for a two-pole loop of dc gain k
proc expected {k p1 p2} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $k * $k}]
    set x [expr {(-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a)}]
    set fc [expr {sqrt($x)}]
    set pi [expr {acos(-1)}]
    set pm [expr {180.0 - (atan($fc / $p1) + atan($fc / $p2)) * 180.0 / $pi}]
    list $pm $fc
}

# known loop
set gain 2000.0
set source 1000.0
set load 1000.0
set k [expr {$gain * $load / ($source + $load)}]
lassign [expected $k 1e5 1e8] pm_known fc_known
lassign [runs $gain 1e5 1e8 $source $load] one two
lassign [loopgain::margin [loopgain::gain $one $two]] pm fc
check "known margin within 0.3 deg ($pm against $pm_known)" {abs($pm - $pm_known) < 0.3}
check "known crossover within 1% ($fc against $fc_known)" {abs($fc / $fc_known - 1.0) < 0.01}

# second pole moved by a factor of two
lassign [runs $gain 1e5 2e8 $source $load] one_moved two_moved
lassign [loopgain::margin [loopgain::gain $one_moved $two_moved]] pm_moved
check "moved pole is seen ($pm_moved against $pm_known)" {abs($pm_moved - $pm_known) > 5.0}

# unequal source and load in both orders
lassign [runs $gain 1e5 1e8 3000.0 1000.0] one_a two_a
lassign [runs $gain 1e5 1e8 1000.0 3000.0] one_b two_b
lassign [loopgain::margin [loopgain::gain $one_a $two_a]] pm_a
lassign [loopgain::margin [loopgain::gain $one_b $two_b]] pm_b
lassign [expected [expr {$gain * 1000.0 / 4000.0}] 1e5 1e8] pm_a_known
lassign [expected [expr {$gain * 3000.0 / 4000.0}] 1e5 1e8] pm_b_known
check "heavy source margin ($pm_a against $pm_a_known)" {abs($pm_a - $pm_a_known) < 0.3}
check "light source margin ($pm_b against $pm_b_known)" {abs($pm_b - $pm_b_known) < 0.3}

# runs swapped, sign swapped
lassign [catch {loopgain::margin [loopgain::gain $two $one]} swapped] code
check "swapped runs do not give the known margin" {$code != 0 || abs([lindex $swapped 0] - $pm_known) > 5.0}
lassign [runs [expr {-$gain}] 1e5 1e8 $source $load] one_pos two_pos
check "positive feedback is refused" [fails {loopgain::margin [loopgain::gain $one_pos $two_pos]}]

# ngspice files
set folder [file join [pwd] build tests loopgain]
file mkdir $folder
set path [file join $folder run1.txt]
set handle [open $path w]
foreach row $one {
    set line {}
    foreach value [lrange $row 1 end] {
        lappend line [lindex $row 0] {*}$value
    }
    puts $handle [join $line " "]
}
close $handle
set back [loopgain::read_wrdata $path 3]
lassign [loopgain::margin [loopgain::gain $back $two]] pm_file
check "margin from a written file ($pm_file)" {abs($pm_file - $pm_known) < 0.3}
check "missing output fails" [fails {loopgain::read_wrdata [file join $folder none.txt] 3}]
set garbled [file join $folder garbled.txt]
set handle [open $garbled w]
puts $handle "1e3 1.0 0.0 1e3 nan? 0.0 1e3 0.0 0.0"
puts $handle "1e4 1.0 0.0 1e4 1.0 0.0 1e4 0.0 0.0"
close $handle
check "garbled output fails" [fails {loopgain::read_wrdata $garbled 3}]
set short [file join $folder short.txt]
set handle [open $short w]
puts $handle "1e3 1.0 0.0 1e3 1.0"
close $handle
check "cut output fails" [fails {loopgain::read_wrdata $short 3}]
set empty [file join $folder empty.txt]
close [open $empty w]
check "empty output fails" [fails {loopgain::read_wrdata $empty 3}]

finish
