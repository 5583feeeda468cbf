source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval bench {
    # A diode takes the bench current into drain and gate. A self-cascode is a
    # diode-connected wide device over a narrow long one that shares its gate,
    # and the net is the node between them, a drop that rises with temperature
    # like the saturation voltage of a device in weak inversion.
    variable bias {
        vbp   {kind diode type p w 4u l 0.5u ng 2 current 2.5u}
        vbn   {kind diode type n w 2u l 2u ng 2 current 5u}
        vbnc  {kind diode type n w 0.3u l 5u ng 1 current 1.25u}
        vbpc  {kind diode type p w 0.3u l 2u ng 1 current 1.25u}
        vrefx {kind selfcascode type n w 3u l 0.13u ng 1 wlow 0.3u llow 3.75u current 1.25u}
        vrefy {kind selfcascode type p w 4u l 0.13u ng 2 wlow 0.6u llow 1.2u current 1.25u}
        vbpl  {kind diode type p w 8u l 1u ng 2 current 2.5u}
        vbns  {kind diode type n w 2u l 1.5u ng 1 current 2.5u}
    }

    variable devices {
        m1 {xota.xm1 n} m2 {xota.xm2 n} m3 {xota.xm3 p} m4 {xota.xm4 p}
        bn_tail {xota.xbn.xmt p} bn_in {xota.xbn.xma p} bn_ref {xota.xbn.xmb p}
        bn_fold {xota.xbn.xmf n} bn_cas {xota.xbn.xmc n} bn_load {xota.xbn.xml p}
        bp_tail {xota.xbp.xmt n} bp_in {xota.xbp.xma n} bp_ref {xota.xbp.xmb n}
        bp_fold {xota.xbp.xmf p} bp_cas {xota.xbp.xmc p} bp_load {xota.xbp.xml n}
    }

    variable ota_cells {ota boost_ncascode boost_pcascode}
    variable cds_cells {cds cds_caps cds_switches tgate lv_inv lv_nand2 lv_nor3 lv_delay level_shifter}
}

proc bench::bias_lines {} {
    variable bias
    set lines [list "vddb vddb 0 {vdd}"]
    dict for {net spec} $bias {
        dict with spec {
            set fed [expr {$kind eq "diode" ? $net : "${net}_g"}]
            if {$type eq "n"} {
                set rail 0
                lappend lines "ib_$net vddb $fed $current"
            } else {
                set rail vddb
                lappend lines "ib_$net $fed 0 $current"
            }
            if {$kind eq "diode"} {
                lappend lines [netlist::device xb_$net $net $net $rail $rail $type $w $l $ng]
            } else {
                lappend lines [netlist::device xb_$net ${net}_g ${net}_g $net $rail $type $w $l $ng]
                lappend lines [netlist::device xb_${net}_low $net ${net}_g $rail $rail $type $wlow $llow 1]
            }
        }
    }
    # the diodes start near their levels, since a lone diode on a current can start singular
    lappend lines ".nodeset v(vbp)={vdd-0.35} v(vbpl)={vdd-0.35} v(vbpc)={vdd-0.65} v(vbnc)=0.55 v(vbns)=0.3 v(vbn)=0.35"
    return [join $lines \n]
}

proc bench::bias_report {} {
    variable bias
    set out {}
    dict for {net spec} $bias {
        dict with spec {
            set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} $type]
            if {$kind eq "diode"} {
                lappend out "$net: diode-connected $model w=$w l=$l ng=$ng at $current"
            } else {
                lappend out "$net: self-cascode at $current, diode-connected $model w=$w l=$l over $model w=$wlow l=$llow on the same gate, $net between them"
            }
        }
    }
    return $out
}

proc bench::device_probes {names} {
    variable devices
    set lines {}
    foreach name $names {
        lassign [dict get $devices $name] path type
        set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} $type]
        foreach quantity {ids vds vdss gm gds cgg} {
            lappend lines "let t=@n.$path.n$model\[$quantity\]" "echo \"fig ${name}_$quantity \$&t\""
        }
    }
    return [join $lines \n]
}

proc bench::node_probes {nodes} {
    set lines {}
    foreach node $nodes {
        set tag [string map {. _} $node]
        lappend lines "let t=v($node)" "echo \"fig v_$tag \$&t\""
    }
    return [join $lines \n]
}

# Servo on the input: the bench integrates out against its target, so the
# open-loop OTA sits at that output level at DC and is open above a few mHz.
proc bench::servo_lines {} {
    return [join {
        "vtarget target 0 {vout}"
        "gservo 0 servo out target 1e-6"
        "cservo servo 0 1"
        "rservo servo 0 1e12"
        "vin servo sac dc 0 ac 0"
        "rin sac in 1k"
    } \n]
}

proc bench::nodesets {{servo 1}} {
    # out starts at its level, or the servo can settle on out near ground (ff_hot, out 0.4 V)
    set servo_node [expr {$servo ? "v(servo)=0.48 v(out)=\{vout\} " : ""}]
    return ".nodeset ${servo_node}v(in)=0.48 v(xota.x)=0.15 v(xota.y)={vdd-0.17} v(xota.gn)=0.75 v(xota.gp)=0.5"
}

proc bench::ota_instance {name params} {
    return "xota in out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns $name [netlist::param_list $params]"
}

proc bench::booster_edits {boosters} {
    set edits {}
    foreach {instance params} $boosters {
        if {[llength $params]} {
            lappend edits [list params $instance $params]
        }
    }
    return $edits
}

# Operating point and AC response at one output level. Returns figures and data.
proc bench::open_loop {folder corner ota boosters levels} {
    variable ota_cells
    set netlist [netlist::derive ota ota_bench {} [booster_edits $boosters]]
    set text [spice::header "ota open loop" $corner $ota_cells]
    append text \n$netlist\n
    append text ".param vout=[lindex $levels 0]\n"
    append text "vdd vdd 0 {vdd}\n[bias_lines]\n[servo_lines]\n"
    append text "[ota_instance ota_bench $ota]\ncload out 0 320f\n[nodesets]\n"
    append text ".control\nset num_threads=1\n"
    set k 0
    foreach level $levels {
        append text "alterparam vout=$level\nreset\nalter vin acmag=1\nop\n"
        append text "echo \"fig level$k $level\"\n"
        append text "let t=-i(vdd)\necho \"fig idd$k \$&t\"\n"
        append text [string map [list "fig " "fig L${k}_"] [node_probes {in out xota.x xota.y xota.gn xota.gp vrefx vrefy}]]\n
        append text [string map [list "fig " "fig L${k}_"] [device_probes {m1 m2 m3 m4 bn_tail bn_load bn_fold bn_cas bn_in bn_ref bp_fold bp_ref bp_load bp_cas bp_in bp_tail}]]\n
        append text "ac dec 20 10 20g\nwrdata ol$k.txt v(out) v(in)\n"
        incr k
    }
    append text ".endc\n.end\n"
    set output [spice::run $folder open_loop $text]
    set figs [spice::figures $output {idd0 L0_v_in L0_m1_ids}]
    set results {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lassign [spice::read_wrdata [file join $folder ol$k.txt] 2] f vout vin
        set gain [measure::ratio $vout $vin]
        dict set results $k gain_db [measure::dc_gain_db $gain]
        dict set results $k gbw [measure::unity $f $gain]
        set loop {}
        foreach a $gain {
            lappend loop [measure::cscale $a -0.18]
        }
        lassign [measure::margin $f $loop] fc pm
        dict set results $k main_fc $fc
        dict set results $k main_pm $pm
    }
    return [list $figs $results]
}

# Node poles of the plain cascode. Finite-gain servos behind large capacitors
# hold the M2 and M3 gates where x sits on vrefx and y on vrefy, and the M1 gate
# where M1 sinks the M4 current, and out is tied to an AC ground. Integrating
# servos here let the operating point converge to a false solution.
proc bench::node_poles {folder corner ota {boosters none} {level 0.6}} {
    variable ota_cells
    set netlist [netlist::derive ota ota_core {x y gn gp} {{drop xbn} {drop xbp}}]
    set text [spice::header "ota node poles" $corner $ota_cells]
    append text \n$netlist\n
    # loaded poles: the boosters hang on x and y, their outputs on copies of the held gates
    if {$boosters ne "none"} {
        set bn [expr {[dict exists $boosters xbn] ? [dict get $boosters xbn] : {}}]
        set bp [expr {[dict exists $boosters xbp] ? [dict get $boosters xbp] : {}}]
        append text "xbn vrefx x gn_copy vdd 0 vbp vbpl vbns vbnc boost_ncascode [netlist::param_list $bn]\n"
        append text "egn_copy gn_copy 0 gn 0 1\n"
        append text "xbp vrefy y gp_copy vdd 0 vbp vbn vbpc boost_pcascode [netlist::param_list $bp]\n"
        append text "egp_copy gp_copy 0 gp 0 1\n"
    }
    append text "vdd vdd 0 {vdd}\n[bias_lines]\n"
    append text "vout out 0 $level\n"
    append text [join {
        "bin ins 0 v=max(0.1,min(0.9,0.48+1e6*i(vout)))"
        "rins ins in 1meg"
        "cin in 0 1"
        "bgn gns 0 v=max(0.1,min(v(vdd),0.75+300*(v(vrefx)-v(x))))"
        "rgn gns gn 1meg"
        "cgn gn 0 1"
        "bgp gps 0 v=max(0,min(v(vdd)-0.1,0.55+300*(v(vrefy)-v(y))))"
        "rgp gps gp 1meg"
        "cgp gp 0 1"
        "ix 0 x dc 0 ac 0"
        "iy 0 y dc 0 ac 0"
    } \n]\n
    append text "xota in out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns x y gn gp ota_core [netlist::param_list $ota]\n"
    append text ".control\nset num_threads=1\nop\n"
    append text "[node_probes {in x y gn gp vrefx vrefy}]\n[device_probes {m1 m2 m3 m4}]\n"
    append text "alter ix acmag=1\nac dec 20 1k 100g\nwrdata px.txt v(x)\n"
    append text "alter ix acmag=0\nalter iy acmag=1\nac dec 20 1k 100g\nwrdata py.txt v(y)\n"
    append text ".endc\n.end\n"
    set output [spice::run $folder node_poles $text]
    set figs [spice::figures $output {v_x v_y v_vrefx v_vrefy m1_ids m2_gm}]
    foreach {node ref} {x vrefx y vrefy} {
        if {abs([dict get $figs v_$node] - [dict get $figs v_$ref]) > 0.01} {
            error "node poles at $corner: servo left $node at [dict get $figs v_$node] V"
        }
    }
    lassign [spice::read_wrdata [file join $folder px.txt] 1] f vx
    lassign [spice::read_wrdata [file join $folder py.txt] 1] f vy
    dict set figs px [measure::pole $f $vx]
    dict set figs py [measure::pole $f $vy]
    return $figs
}

# Booster loops broken at each booster's input. Run 1 and 3 inject a voltage,
# runs 2 and 4 a current. The OTA runs open loop at out 0.6 V with its main-loop load.
proc bench::booster_loops {folder corner ota boosters} {
    variable ota_cells
    set edits [booster_edits $boosters]
    lappend edits {node xbn 1 xi} {node xbp 1 yi}
    set netlist [netlist::derive ota ota_break {xi yi x y gn gp} $edits]
    set text [spice::header "booster loops" $corner $ota_cells]
    append text \n$netlist\n
    append text ".param vout=0.6\nvdd vdd 0 {vdd}\n[bias_lines]\n[servo_lines]\n"
    append text [join {
        "vpx x xi dc 0 ac 0"
        "ipx 0 xi dc 0 ac 0"
        "vpy y yi dc 0 ac 0"
        "ipy 0 yi dc 0 ac 0"
        "cload out 0 320f"
    } \n]\n
    append text "xota in out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns xi yi x y gn gp ota_break [netlist::param_list $ota]\n"
    append text ".nodeset v(servo)=0.48 v(in)=0.48 v(x)=0.15 v(y)={vdd-0.17} v(gn)=0.75 v(gp)=0.5\n"
    set probes "v(x) v(xi) i(vpx) v(gn) v(vrefx) v(y) v(yi) i(vpy) v(gp) v(vrefy)"
    append text ".control\nset num_threads=1\nop\n"
    append text "[node_probes {x y gn gp}]\n"
    set k 1
    foreach source {vpx ipx vpy ipy} {
        append text "alter $source acmag=1\nac dec 20 1meg 50g\nwrdata loop$k.txt $probes\nalter $source acmag=0\n"
        incr k
    }
    append text ".endc\n.end\n"
    set output [spice::run $folder booster_loops $text]
    set figs [spice::figures $output {v_x v_gn}]
    set runs {}
    for {set k 1} {$k <= 4} {incr k} {
        set data [spice::read_wrdata [file join $folder loop$k.txt] 10]
        dict set runs $k $data
    }
    set f [lindex [dict get $runs 1] 0]
    foreach {side volt curr} {n 1 2 p 3 4} {
        set offset [expr {$side eq "n" ? 1 : 6}]
        set d1 [dict get $runs $volt]
        set d2 [dict get $runs $curr]
        set va [lindex $d1 $offset]
        set vb [lindex $d1 [expr {$offset + 1}]]
        set ip [lindex $d2 [expr {$offset + 2}]]
        set gate [lindex $d1 [expr {$offset + 3}]]
        set ref [lindex $d1 [expr {$offset + 4}]]
        set loop [measure::loop_gain $va $vb $ip]
        lassign [measure::margin $f $loop] fc pm
        set diff {}
        foreach a $ref b $vb {
            lappend diff [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
        }
        set amp [measure::ratio $gate $diff]
        dict set figs boost${side}_ugf [measure::unity $f $amp]
        dict set figs boost${side}_gain_db [measure::dc_gain_db $amp]
        dict set figs boost${side}_loop_fc $fc
        dict set figs boost${side}_pm $pm
    }
    return $figs
}

# Auto-zero loop as the sign-off stability bench has it: the OTA in unity
# feedback through the cds cell's az gate, with its capacitors, switches and
# the column on the summing node, broken at the OTA output.
proc bench::autozero {folder corner ota boosters} {
    variable ota_cells
    variable cds_cells
    set netlist [netlist::derive ota ota_bench {} [booster_edits $boosters]]
    set text [spice::header "auto-zero loop" $corner [concat $ota_cells $cds_cells]]
    append text \n$netlist\n
    append text "vdd vdd 0 {vdd}\nvpix vpix 0 {vpix}\n[bias_lines]\n"
    append text [join {
        "vrefsrc vrefs 0 0.4"
        "rref vrefs vref 200"
        "vcolsrc cols 0 1.0"
        "rcol cols col 2k"
        "ccol col 0 0.5p"
        "vaz az 0 {vdd}"
        "vfb fb 0 0"
        "vhold hold 0 0"
        "chold held 0 200f"
        "vprobe out outr dc 0 ac 0"
        "iprobe 0 outr dc 0 ac 0"
        "vgain1 gain1 0 {vdd}"
        "vgain0 gain0 0 0"
        "xcds col in outr held vref az fb hold gain1 gain0 vdd 0 vpix cds"
    } \n]\n
    append text "[ota_instance ota_bench $ota]\n[nodesets 0]\n"
    # the inner plates of the unused groups float at x4, so every node is shunted as in the stab deck
    append text ".options rshunt=1e12\n"
    append text ".control\nset num_threads=1\nop\n[node_probes {in out}]\n"
    append text "let t=@n.xota.xm1.nsg13_lv_nmos\[ige\]\necho \"fig m1_ige \$&t\"\n"
    append text "alter vprobe acmag=1\nac dec 20 10k 50g\nwrdata az1.txt v(out) v(outr) i(vprobe)\nalter vprobe acmag=0\n"
    append text "alter iprobe acmag=1\nac dec 20 10k 50g\nwrdata az2.txt v(out) v(outr) i(vprobe)\n"
    append text ".endc\n.end\n"
    set output [spice::run $folder autozero $text]
    set figs [spice::figures $output {v_in v_out m1_ige}]
    lassign [spice::read_wrdata [file join $folder az1.txt] 3] f va vb
    lassign [spice::read_wrdata [file join $folder az2.txt] 3] f - - ip
    lassign [measure::margin $f [measure::loop_gain $va $vb $ip]] fc pm
    dict set figs az_fc $fc
    dict set figs az_pm $pm
    return $figs
}

# Fold-node poles of both boosters. The booster outputs are tied to AC ground
# by large capacitors, which leave the operating point alone, so a current into
# each fold node sees only the cascode's source and the node's capacitance.
proc bench::fold_poles {folder corner ota boosters} {
    variable ota_cells
    set text [spice::header "fold-node poles" $corner $ota_cells]
    foreach cell {boost_ncascode boost_pcascode} {
        append text \n[netlist::derive $cell ${cell}_probe fold {}]\n
    }
    set edits [booster_edits $boosters]
    lappend edits {terminal xbn foldn boost_ncascode_probe} {terminal xbp foldp boost_pcascode_probe}
    append text \n[netlist::derive ota ota_probe {foldn foldp gn gp} $edits]\n
    append text ".param vout=0.6\nvdd vdd 0 {vdd}\n[bias_lines]\n[servo_lines]\n"
    append text [join {
        "cload out 0 320f"
        "cgn gn 0 1u"
        "cgp gp 0 1u"
        "ifn 0 foldn dc 0 ac 0"
        "ifp 0 foldp dc 0 ac 0"
    } \n]\n
    append text "xota in out vdd 0 vbp vbn vbnc vbpc vrefx vrefy vbpl vbns foldn foldp gn gp ota_probe [netlist::param_list $ota]\n"
    append text ".nodeset v(servo)=0.48 v(in)=0.48 v(xota.x)=0.15 v(xota.y)={vdd-0.17} v(gn)=0.75 v(gp)=0.5\n"
    append text ".control\nset num_threads=1\nop\n[node_probes {in out gn gp foldn foldp}]\n"
    append text "alter ifn acmag=1\nac dec 20 1meg 100g\nwrdata foldn.txt v(foldn)\nalter ifn acmag=0\n"
    append text "alter ifp acmag=1\nac dec 20 1meg 100g\nwrdata foldp.txt v(foldp)\n"
    append text ".endc\n.end\n"
    set output [spice::run $folder fold_poles $text]
    set figs [spice::figures $output {v_out v_foldn v_foldp}]
    if {abs([dict get $figs v_out] - 0.6) > 0.005} {
        error "fold poles at $corner: servo left out at [dict get $figs v_out] V"
    }
    foreach side {n p} {
        lassign [spice::read_wrdata [file join $folder fold$side.txt] 1] f v
        dict set figs fold${side} [measure::pole $f $v]
    }
    return $figs
}
