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

# Every MOS whose gate is the net moves to a new load net, and both nets become ports.
proc break_at {text net} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set out {}
    set moved 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt} $line]} {
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            set parameters [lsearch -all -inline [lrange $words 2 end] *=*]
            lappend out [join [list .subckt ota_stab {*}$ports $net ${net}_load {*}$parameters] " "]
            continue
        }
        set model [lsearch -regexp -inline $words {^sg13_(lv|hv)_(n|p)mos$}]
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
vcolsrc cols 0 1.0
rcol cols col 2k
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
set stab::injection {
vinj load drive dc 0 ac 1
iinj 0 load dc 0 ac 0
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

set stab::loops [dict create \
    main [list $stab::amplify "xota sum drive vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota\nxcds col sum load held vref az fb hold gain1 gain0 vdd 0 vpix cds"] \
    az [list $stab::autozero "xota sum drive vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota\nxcds col sum load held vref az fb hold gain1 gain0 vdd 0 vpix cds"] \
    boostn [list $stab::amplify "xota sum outs vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns drive load ota_stab\nxcds col sum outs held vref az fb hold gain1 gain0 vdd 0 vpix cds" gn] \
    boostp [list $stab::amplify "xota sum outs vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns drive load ota_stab\nxcds col sum outs held vref az fb hold gain1 gain0 vdd 0 vpix cds" gp]]


# one loop's deck, both injections, run and reduced to its loop gain
proc stab::loop_gain {loop folder header netlist ota} {
    lassign [dict get $stab::loops $loop] phase circuit net
    if {$loop in {main az}} {
        set phase [string map {outs load} $phase]
    } else {
        set phase [string map {outs out} $phase]
        set circuit [string map {outs out} $circuit]
    }
    set deck [file join $folder stab_$loop.sp]
    set voltage [file join $folder ${loop}_voltage.txt]
    set current [file join $folder ${loop}_current.txt]
    set handle [open $deck w]
    puts $handle "stab $loop"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".include [file join $stab::root cells cds.sp]"
    if {$net ne ""} {
        puts $handle [break_at $ota $net]
    }
    puts $handle $stab::common
    puts $handle [gain_bits $stab::gain]
    puts $handle $phase
    puts $handle $stab::injection
    puts $handle $circuit
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "ac dec 40 1k 20g"
    puts $handle "wrdata $voltage v(drive) v(load) i(vinj) v(held) v(sum)"
    puts $handle "alter @vinj\[acmag\]=0"
    puts $handle "alter @iinj\[acmag\]=1"
    puts $handle "ac dec 40 1k 20g"
    puts $handle "wrdata $current v(drive) v(load) i(vinj) v(held) v(sum)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    file delete $voltage $current

    if {[catch {exec ngspice -b $deck > [file join $folder stab_$loop.log] 2>@1} message]} {
        error "ngspice failed on the $loop loop: $message"
    }
    set voltage_run [loopgain::read_wrdata $voltage 5]
    set current_run [loopgain::read_wrdata $current 5]
    list [loopgain::gain $voltage_run $current_run] $voltage_run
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
foreach loop [dict keys $stab::loops] {
    if {[catch {
        lassign [stab::loop_gain $loop $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $ota] gain
        lassign [loopgain::margin $gain] margin crossing
    } message]} {
        puts "stab: $loop loop: $message"
        incr failed
        continue
    }
    puts [format "crossing_%s_mhz = %.2f" $loop [expr {$crossing / 1e6}]]
    puts [format "pm_%s_deg = %.2f" $loop $margin]
    dict set crossings $loop $crossing
}

# booster crossings against the main loop's
foreach loop {boostn boostp} {
    if {[dict exists $crossings main] && [dict exists $crossings $loop]} {
        puts [format "ratio_%s_main = %.2f" $loop [expr {[dict get $crossings $loop] / [dict get $crossings main]}]]
    }
}
exit [expr {$failed > 0}]
