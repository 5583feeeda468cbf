#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches stab.tcl]
set cases [file join $here .. cases]

source [file join [file dirname [file normalize [info script]]] check.tcl]
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ""
}
proc netlist {name} {
    global cases
    slurp [file join $cases $name.sp]
}

# no ota in the netlist
check "no ota, extracted" {[string match "*no ota*" [error_of {ota_text [netlist stab_no_ota] extracted}]]}
check "no ota, schematic" {[string match "*no ota*" [error_of {ota_text [netlist stab_no_ota] schematic}]]}

# schematic ota under the extracted view
check "plain ota as extracted" {[string match "*no parasitic*" [error_of {ota_text [netlist stab_ota_plain] extracted}]]}
set plain [ota_text [netlist stab_ota_plain] schematic]
check "plain ota ends at its own .ends" {![string match "*bias*" $plain] && ![string match "*cw_vbn*" $plain]}
check "continuation joined" {[regexp {ng=12\s+as=1p} $plain]}

# extracted ota
set drawn [ota_text [netlist stab_ota_extracted] extracted]
check "extracted ota kept" {[string match "*Cw1 x vss*" $drawn] && [string match "*X1 out gn*" $drawn]}
check "break moves the gate" {[string match "*X1 out gn_load x*" [break_at $drawn gn]]}

# breaks keep the net's name inside the subcircuit, with both injections beside it
set broken [break_at $plain gn]
check "gate break renames the cell" {[string match "*.subckt ota_stab in out*" $broken]}
check "gate break keeps the ports" {[regexp {(?n)^\.subckt ota_stab in out vdd vss vbp vbn vbnc vbpc vrefx vrefy vbpl vbns$} $broken]}
check "gate break moves m2 alone" {[string match "*xm2 out gn_load x*" $broken] && [string match "*xbn vrefx x gn *" $broken]}
check "gate break injections" {[regexp {(?n)^vinj_gn gn_load gn dc 0 ac 0\niinj_gn 0 gn_load dc 0 ac 0\n\.ends} $broken]}
set sensed [break_at $plain x]
check "input break moves the booster's input" {[string match "*xbn vrefx x_load gn *" $sensed]}
check "input break leaves m1 and m2" {[string match "*xm1 x in vss*" $sensed] && [string match "*xm2 out gn x vss*" $sensed]}
check "both breaks" {[string match "*xm2 out gn_load x*" [break_at $sensed gn]] && [string match "*xbn vrefx x_load gn *" [break_at $sensed gn]]}
check "no gate on the net" {[string match "*no gate on net y*" [error_of {break_at $plain y}]]}

# one deck holds loops of one phase and one column
check "mixed phases" {[string match "*differ in phase or column*" [error_of {stab::loop_gains {main az} /nonexistent h n $plain}]]}
check "mixed columns" {[string match "*differ in phase or column*" [error_of {stab::loop_gains {az az_pixel} /nonexistent h n $plain}]]}
check "every loop has its phase" {[llength [dict keys $stab::loops]] == 15 && [lsort -unique [lmap spec [dict values $stab::loops] {lindex $spec 0}]] eq {amplify autozero}}

# bad view and a garbled netlist
check "unknown view" {[string match "*view must be*" [error_of {ota_text [netlist stab_ota_extracted] layout}]]}
check "no .ends" {[string match "*no .ends*" [error_of {ota_text ".subckt ota in out\nxm1 a b c d sg13_lv_nmos" schematic}]]}

finish
