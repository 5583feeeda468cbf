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

# bad view and a garbled netlist
check "unknown view" {[string match "*view must be*" [error_of {ota_text [netlist stab_ota_extracted] layout}]]}
check "no .ends" {[string match "*no .ends*" [error_of {ota_text ".subckt ota in out\nxm1 a b c d sg13_lv_nmos" schematic}]]}

finish
