# stab: phase margin of the main, auto-zero and booster loops by double injection
source [file join [file dirname [info script]] loopgain.tcl]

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
set root [pwd]
set folder $env(SIGNOFF_DIR)
if {[catch {ota_text [slurp $env(SIGNOFF_NETLIST)] [lindex $argv 0]} ota]} {
    puts $ota
    exit 1
}

set common {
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
xbias vbn vdd vpix 0 vbp vbnc vbpc vrefx vrefy vbsn vbsc vbpl vbns bias
* the boosted cascode has false operating points with a booster at a rail
.nodeset v(xota.x)=0.15 v(xota.gn)=0.6 v(xota.gp)=0.5 v(sum)=0.5
}
set amplify {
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
set autozero {
vazsrc azs 0 {vdd}
vfbsrc fbs 0 0
vhosrc hos 0 0
}
set injection {
vinj load drive dc 0 ac 1
iinj 0 load dc 0 ac 0
}

set loops [dict create \
    main [list $amplify "xota sum drive vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota\nxcds col sum load held vref az fb hold vdd 0 vpix cds"] \
    az [list $autozero "xota sum drive vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns ota\nxcds col sum load held vref az fb hold vdd 0 vpix cds"] \
    boostn [list $amplify "xota sum outs vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns drive load ota_stab\nxcds col sum outs held vref az fb hold vdd 0 vpix cds" gn] \
    boostp [list $amplify "xota sum outs vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns drive load ota_stab\nxcds col sum outs held vref az fb hold vdd 0 vpix cds" gp]]

set failed 0
foreach loop [dict keys $loops] {
    lassign [dict get $loops $loop] phase circuit net
    if {$loop in {main az}} {
        set phase [string map {outs load} $phase]
    } else {
        set phase [string map {outs out} $phase]
        set circuit [string map {outs out} $circuit]
    }
    set deck [file join $folder stab_$loop.sp]
    set handle [open $deck w]
    puts $handle "stab $loop"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include [file join $root cells cds.sp]"
    if {$net ne ""} {
        puts $handle [break_at $ota $net]
    }
    puts $handle $common
    puts $handle $phase
    puts $handle $injection
    puts $handle $circuit
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "ac dec 40 1k 20g"
    puts $handle "wrdata [file join $folder ${loop}_voltage.txt] v(drive) v(load) i(vinj)"
    puts $handle "alter @vinj\[acmag\]=0"
    puts $handle "alter @iinj\[acmag\]=1"
    puts $handle "ac dec 40 1k 20g"
    puts $handle "wrdata [file join $folder ${loop}_current.txt] v(drive) v(load) i(vinj)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    file delete [file join $folder ${loop}_voltage.txt] [file join $folder ${loop}_current.txt]

    if {[catch {exec ngspice -b $deck > [file join $folder stab_$loop.log] 2>@1} message]} {
        puts "stab: ngspice failed on the $loop loop: $message"
        incr failed
        continue
    }
    if {[catch {
        set voltage [loopgain::read_wrdata [file join $folder ${loop}_voltage.txt] 3]
        set current [loopgain::read_wrdata [file join $folder ${loop}_current.txt] 3]
        lassign [loopgain::margin [loopgain::gain $voltage $current]] margin crossing
    } message]} {
        puts "stab: $loop loop: $message"
        incr failed
        continue
    }
    puts [format "crossing_%s_mhz = %.2f" $loop [expr {$crossing / 1e6}]]
    puts [format "pm_%s_deg = %.2f" $loop $margin]
}
exit [expr {$failed > 0}]
