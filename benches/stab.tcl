# stab: phase margin of the main, auto-zero and booster loops by double injection
source [file join [file dirname [info script]] loopgain.tcl]

namespace eval stab {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The ota subcircuit of the netlist. There is no fallback to the schematic file,
# so a netlist without ota can never print schematic margins under another view,
# and an extracted ota must carry its parasitic capacitors.
proc ota_text {text view} {
    if {$view ni {extracted schematic}} {
        error "stab: view must be extracted or schematic, not '$view'"
    }
    set lines [split [string map {"\n+" " "} $text] \n]
    set start [lsearch -regexp -nocase $lines {^\s*\.subckt\s+ota(\s|$)}]
    if {$start < 0} {
        error "stab: the netlist holds no ota subcircuit"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$end < 0} {
        error "stab: the ota subcircuit has no .ends"
    }
    set body [lrange $lines $start $end]
    set capacitors [llength [lsearch -all -regexp -nocase $body {^\s*c\S*\s}]]
    if {$view eq "extracted" && $capacitors == 0} {
        error "stab: the extracted view's ota holds no parasitic capacitors"
    }
    return [join $body \n]
}

# Every MOS whose gate is the net, and every booster whose sensing input is the net, moves to a
# new load net inside the subcircuit. A 0 V source from the net to the load net and a 0 A source
# into the load net are the break's injections, so the net keeps its own name and wire load.
proc break_at {text net} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set out {}
    set moved 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt} $line]} {
            lappend out [join [lreplace $words 1 1 ota_stab] " "]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend out "vinj_$net ${net}_load $net dc 0 ac 0" "iinj_$net 0 ${net}_load dc 0 ac 0"
        }
        set model [lsearch -regexp -inline $words {^(sg13_(lv|hv)_(n|p)mos|boost_(n|p)cascode)$}]
        if {$model ne "" && [string match -nocase x* [lindex $words 0]] && [lindex $words 2] eq $net} {
            lset words 2 ${net}_load
            incr moved
            lappend out [join $words " "]
            continue
        }
        lappend out $line
    }
    if {$moved == 0} {
        error "stab: no gate on net $net"
    }
    return [join $out \n]
}

set stab::common {
vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
iref vdd vbn dc 5u
vrefsrc vrefs 0 0.4
rref vrefs vref 200
ccol col 0 0.5p
raz azs az 2k
rfb fbs fb 2k
rho hos hold 2k
chold held 0 200f
rg1 g1s gain1 2k
rg0 g0s gain0 2k
* 1 tohm on every node gives the unused groups' floating plates an operating point, 1 pA/V
.options rshunt=1e12
xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
* the boosted cascode has false operating points with a booster at a rail
.nodeset v(xota.x)=0.15 v(xota.gn)=0.6 v(xota.gp)=0.5 v(sum)=0.5
}
set stab::amplify {
vazsrc azs 0 0
vfbsrc fbs 0 {vdd}
vhosrc hos 0 {vdd}
* servo through 1 tohm keeps out at 0.6 V with no effect above 1 Hz
vtgt tgt 0 0.6
vmid mid 0 0.5
eservo servo mid outs tgt 1000
rservo servo hold_servo 1g
cservo hold_servo 0 1
rsum hold_servo sum 1t
}
set stab::autozero {
vazsrc azs 0 {vdd}
vfbsrc fbs 0 0
vhosrc hos 0 0
}

# gain mode from the row's deck parameter, x4 when there is none
set stab::gain 4
if {[info exists env(SIGNOFF_GAIN)]} {
    set stab::gain $env(SIGNOFF_GAIN)
}

# the two gain bits, the base-two logarithm of the gain
proc gain_bits {gain} {
    set bits [dict create 1 {0 0} 2 {0 1} 4 {1 0} 8 {1 1}]
    set key [expr {int($gain)}]
    if {![string is double -strict $gain] || $key != $gain || ![dict exists $bits $key]} {
        error "stab: gain must be 1, 2, 4 or 8, not '$gain'"
    }
    lassign [dict get $bits $key] high low
    return "vg1src g1s 0 [expr {$high ? {{vdd}} : 0}]\nvg0src g0s 0 [expr {$low ? {{vdd}} : 0}]"
}

# column driven from the settling rows' 2 kohm source, or held by the selected pixel in reset
# with the channel's own column sink, as through the reset and auto-zero phases
set stab::columns [dict create source {
vcolsrc cols 0 1.0
rcol cols col 2k
} pixel {
xpixel vpix vdd 0 pd col rst tx sel pixel
xsink col vbsn vbsc 0 column_sink
vrstsrc rsts 0 {vdd}
vselsrc sels 0 {vdd}
vtxsrc txs 0 0
rrst rsts rst 2k
rsel sels sel 2k
rtx txs tx 2k
* empty pinned diode behind the closed transfer gate
vpdsrc pds 0 1.2
rpd pds pd 1g
cpd pd 0 10f
}]

# loop, its phase and column, and where it is broken: at the OTA output for the main loop, at the
# cascode gate (gn, gp) or at the booster's sensing input (x, y) for a booster loop
set stab::loops [dict create \
    main {amplify source out} \
    boostn {amplify source gn} \
    boostp {amplify source gp} \
    boostn_in {amplify source x} \
    boostp_in {amplify source y} \
    az {autozero source out} \
    boostn_az {autozero source gn} \
    boostp_az {autozero source gp} \
    boostn_az_in {autozero source x} \
    boostp_az_in {autozero source y} \
    az_pixel {autozero pixel out} \
    boostn_az_pixel {autozero pixel gn} \
    boostp_az_pixel {autozero pixel gp} \
    boostn_az_pixel_in {autozero pixel x} \
    boostp_az_pixel_in {autozero pixel y}]

# One deck for loops of the same phase and column. Each break is a 0 V source in series and a 0 A
# source beside it, so a break that does not inject leaves the circuit whole. Every loop is two AC
# runs, a voltage and then a current injected at its own break, and its two files hold v(drive)
# v(load) i(vinj) v(held) v(sum).
proc stab::loop_gains {loops folder header netlist ota} {
    set phase ""
    set breaks {}
    foreach loop $loops {
        lassign [dict get $stab::loops $loop] loop_phase loop_column net
        if {$phase eq ""} {
            lassign [list $loop_phase $loop_column] phase column
        } elseif {$loop_phase ne $phase || $loop_column ne $column} {
            error "stab: loops $loops differ in phase or column"
        }
        lappend breaks $net
    }
    set inner [lsearch -all -inline -not $breaks out]

    set name [expr {[llength $loops] == 1 ? [lindex $loops 0] : "${phase}_$column"}]
    set deck [file join $folder stab_$name.sp]
    set handle [open $deck w]
    puts $handle "stab [join $loops {, }]"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".include [file join $stab::root cells cds.sp]"
    if {$column eq "pixel"} {
        puts $handle ".include [file join $stab::root cells pixel.sp]"
    }
    set cell ota
    if {[llength $inner]} {
        set text $ota
        foreach net $inner {
            set text [break_at $text $net]
        }
        puts $handle $text
        set cell ota_stab
    }
    puts $handle $stab::common
    puts $handle [dict get $stab::columns $column]
    puts $handle [gain_bits $stab::gain]
    set output [expr {"out" in $breaks ? "out_load" : "out"}]
    puts $handle [string map [list outs $output] [set stab::$phase]]
    if {"out" in $breaks} {
        puts $handle "vinj_out out_load out_drive dc 0 ac 0"
        puts $handle "iinj_out 0 out_load dc 0 ac 0"
    }
    set driven [expr {"out" in $breaks ? "out_drive" : "out"}]
    puts $handle "xota sum $driven vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns $cell"
    puts $handle "xcds col sum $output held vref az fb hold gain1 gain0 vdd 0 vpix cds"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    foreach loop $loops net $breaks {
        if {$net eq "out"} {
            set drive out_drive
            set load out_load
            set sources {vinj vinj_out iinj iinj_out}
        } else {
            set drive xota.$net
            set load xota.${net}_load
            set sources [list vinj v.xota.vinj_$net iinj i.xota.iinj_$net]
        }
        set probes "v($drive) v($load) i([dict get $sources vinj]) v(held) v(sum)"
        foreach {injection source} {voltage vinj current iinj} {
            set file [file join $folder ${loop}_$injection.txt]
            file delete $file
            puts $handle "alter @[dict get $sources $source]\[acmag\]=1"
            puts $handle "ac dec 40 1k 20g"
            puts $handle "wrdata $file $probes"
            puts $handle "alter @[dict get $sources $source]\[acmag\]=0"
        }
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    if {[catch {exec ngspice -b $deck > [file join $folder stab_$name.log] 2>@1} message]} {
        error "ngspice failed on the [join $loops {, }] loops: $message"
    }
    set result {}
    foreach loop $loops {
        set voltage_run [loopgain::read_wrdata [file join $folder ${loop}_voltage.txt] 5]
        set current_run [loopgain::read_wrdata [file join $folder ${loop}_current.txt] 5]
        dict set result $loop [list [loopgain::gain $voltage_run $current_run] $voltage_run]
    }
    return $result
}

# one loop's loop gain and its voltage run
proc stab::loop_gain {loop folder header netlist ota} {
    dict get [stab::loop_gains [list $loop] $folder $header $netlist $ota] $loop
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "stab: $name is not set"
        exit 2
    }
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/stab.tcl extracted|schematic"
    exit 2
}
set folder $env(SIGNOFF_DIR)
if {[catch {ota_text [slurp $env(SIGNOFF_NETLIST)] [lindex $argv 0]} ota]} {
    puts $ota
    exit 1
}

set failed 0
set crossings [dict create]
# the other modes' rows and datasheet need the main loop and the boosters' crossings alone
set decks [dict create]
dict for {loop spec} $stab::loops {
    if {$stab::gain != 4 && $loop ni {main boostn boostp}} continue
    dict lappend decks [lrange $spec 0 1] $loop
}
dict for {group loops} $decks {
    if {[catch {stab::loop_gains $loops $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $ota} gains]} {
        puts "stab: [join $loops {, }] loops: $gains"
        incr failed
        continue
    }
    foreach loop $loops {
        if {[catch {loopgain::margin [lindex [dict get $gains $loop] 0]} found]} {
            puts "stab: $loop loop: $found"
            incr failed
            continue
        }
        lassign $found margin crossing
        puts [format "crossing_%s_mhz = %.2f" $loop [expr {$crossing / 1e6}]]
        puts [format "pm_%s_deg = %.2f" $loop $margin]
        dict set crossings $loop $crossing
    }
}

# booster crossings against the main loop's
foreach loop {boostn boostp} {
    if {[dict exists $crossings main] && [dict exists $crossings $loop]} {
        puts [format "ratio_%s_main = %.2f" $loop [expr {[dict get $crossings $loop] / [dict get $crossings main]}]]
    }
}
exit [expr {$failed > 0}]
