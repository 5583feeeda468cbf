# ota and both boosters as one flat cell, drawn with the kit's mos generators in magic
# the GDS goes to $LAYOUT_GDS, or to build/layout/ota.gds when that is unset

# magic exits with 0 after a script error, so the script runs itself under catch to fail the build
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} message]} {
        puts stderr "ota: $message"
        exit 1
    }
    quit -noprompt
}

set ports {in out vdd vss vbp vbn vbnc vbpc vrefx vrefy vbpl vbns}
set supplies {vdd vss}
# inner nets that benches probe
set probed {x y gn gp bn_tailbias bn_loadbias bp_foldbias bp_tailbias}

# devices
# w is the total width in um, nf the number of fingers
set devices [dict create]
proc device {name type w l nf d g s b} {
    dict set ::devices $name [dict create type $type w $w l $l nf $nf d $d g $g s $s b $b]
}

#      name  type w  l    nf d       g     s       b
device m1    nmos 10 0.25 5  x       in    vss     vss ;# 2.5 um2 of gate keeps its tunnelling near 3 pa at ff_hot
device m2    nmos 24 0.7  12 out     gn    x       vss ;# wide for a low saturation voltage at out 0.4 v
device m3    pmos 40 0.4  16 out     gp    y       vdd ;# weak inversion for the margin at out 0.8 v
device m4    pmos 88 1    22 y       vbpl  vdd     vdd ;# 22 vbpl unit fingers for about 26 ua

device bn.mt pmos 36 0.5  18 bn_tail bn_tailbias vdd vdd ;# 18 tail fingers, 22.5 ua
device bn.ma pmos 28 0.4  14 bn_fold x     bn_tail vdd ;# w/l of 70 for gm/id with little gate on x
device bn.mb pmos 28 0.4  14 vss     vrefx bn_tail vdd ;# matches bn.ma
device bn.mf nmos 16 1.5  8  bn_fold vbns  vss     vss ;# eight vbns unit fingers, 1.5 um for gain
device bn.mc nmos 8  0.3  4  gn      vbnc  bn_fold vss ;# short, fold node above 1.5 times p_x
device bn.ml pmos 24 1    6  gn      bn_loadbias vdd vdd ;# single source, reaches the m2 gate at 1.14 v

device bp.mt nmos 6  2    6  bp_tail bp_tailbias vss vss ;# six tail fingers, 15 ua
device bp.ma nmos 16 0.5  8  bp_fold y     bp_tail vss ;# gm sets the unity-gain frequency
device bp.mb nmos 16 0.5  8  vdd     vrefy bp_tail vss ;# matches bp.ma
device bp.mf pmos 24 0.5  12 bp_fold bp_foldbias vdd vdd ;# twelve fold fingers
device bp.mc pmos 6  0.16 3  gp      vbpc  bp_fold vdd ;# 0.16 um keeps the loop margin at the fast cold crossing
device bp.ml nmos 3  2    3  gp      bp_tailbias vss vss ;# single sink, reaches the m3 gate at 0.3 v

# own bias diodes of the boosters' swinging sources at 1.25 ua, each half unit two whole units in series
device dnt   pmos 2    0.5 1 bn_tailbias bn_tailbias vdd     vdd ;# one vbp finger
device snt1  nmos 1.05 2   1 bn_tailbias vbn  bn_tailsink  vss ;# 1.05 um for the drain-induced current of the shared feeds
device snt2  nmos 1.05 2   1 bn_tailsink vbn  vss          vss
device dnl   pmos 4    1   1 bn_loadbias bn_loadbias vdd     vdd ;# one vbpl finger
device snl1  nmos 1.05 2   1 bn_loadbias vbn  bn_loadsink  vss
device snl2  nmos 1.05 2   1 bn_loadsink vbn  vss          vss
device dpf   pmos 2    0.5 1 bp_foldbias bp_foldbias vdd     vdd ;# one vbp finger
device spf1  nmos 1.05 2   1 bp_foldbias bp_tailbias bp_foldsink vss ;# from the tail diode, one mirror error for the whole booster
device spf2  nmos 1.05 2   1 bp_foldsink bp_tailbias vss        vss
device dpt1  nmos 1    2   1 bp_tailbias bp_tailbias bp_taildiode vss ;# half a tail finger
device dpt2  nmos 1    2   1 bp_taildiode bp_tailbias vss     vss
device spt   pmos 1.75 0.5 1 bp_tailbias vbp  vdd          vdd ;# 1.75 um for the drain-induced current at its 0.8 v drop

# rows from the bottom, ordered so that each booster's input pair sits next to the row of the
# node it senses and of its fold devices: x, bn_fold, y and bp_fold each span two neighbouring rows
# a braced pair is interdigitated abba, and each device in dummies gets a shorted finger at both ends
set rows {
    {snt1 snt2 snl1 snl2 spf1 spf2 dpt1 dpt2}
    {bn.mf bn.mc m1 m2}
    {bn.mt {bn.ma bn.mb}}
    {bp.ml {bp.ma bp.mb} bp.mt}
    {m3 bp.mc bp.mf}
    {bn.ml m4}
    {dnt dnl dpf spt}
}
set dummies {m1}

# wiring (um)
set track_pitch 0.6
set track_width 0.3
set spine_pitch 1.2
set strap_width 0.2
set segment_gap 0.6
set margin 1.0
set well_gap 1.0
set grid 0.005

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via stack between two metals, with a pad on each metal between them for the minimum area
proc via {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        # the kit's via procedures read the box in internal units
        units internal
        sg13g2::via${level}_draw
        units microns
    }
}

# finger cells
# one generator cell for each finger size, with its gate contact on top and its
# source and drain vias at the bottom end only, so that metal2 stays off the gaps between stripes
set finger_cells [dict create]
proc finger_cell {type w l} {
    set name "ota_finger_${type}_[string map {. p} $w]_[string map {. p} $l]"
    if {[dict exists $::finger_cells $name]} {
        return $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] [dict create \
        w $w l $l nf 1 guard 0 doports 0 topc 1 botc 0 viagate 0 viasrc +1 viadrn +1]]

    set found [dict create]
    foreach {key layer} [list gate [string index $type 0]fet pad pc metal m2] {
        box values -100um -100um 100um 100um
        select clear
        select area $layer
        dict set found $key [select bbox]
    }
    select top cell
    dict set found cell [select bbox]
    select clear

    lassign [dict get $found gate] left bottom right top
    set x [expr {($left + $right) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]
    dict set ::finger_cells $name [dict create x $x y $y \
        below [expr {$y - [lindex [dict get $found cell] 1]}] \
        pad [expr {([lindex [dict get $found pad] 1] + [lindex [dict get $found pad] 3]) / 2.0 - $y}] \
        metal [expr {[lindex [dict get $found metal] 3] - $y}]]
    return $name
}

# fingers of a row
# each finger is {device gate source drain w l type bulk}
proc row_fingers {row} {
    set fingers {}
    foreach item $row {
        if {[llength $item] == 2} {
            lassign $item first second
            set count [dict get $::devices $first nf]
            if {$count != [dict get $::devices $second nf]} {
                error "$first and $second need equal fingers to interdigitate"
            }
            set names {}
            for {set index 0} {$index < 2 * $count} {incr index} {
                lappend names [lindex [list $first $second $second $first] [expr {$index % 4}]]
            }
        } else {
            set names [lrepeat [dict get $::devices $item nf] $item]
        }
        if {$item in $::dummies} {
            set names [list dummy {*}$names dummy]
        }
        foreach name $names {
            set source [expr {$name eq "dummy" ? $item : $name}]
            set device [dict get $::devices $source]
            set nets [list [dict get $device g] [dict get $device s] [dict get $device d]]
            if {$name eq "dummy"} {
                set nets [lrepeat 3 [dict get $device b]]
            }
            set w [format %g [snap [expr {double([dict get $device w]) / [dict get $device nf]}]]]
            lappend fingers [list $name {*}$nets $w [dict get $device l] [dict get $device type] [dict get $device b]]
        }
    }
    return $fingers
}

# x positions of the gates and diffusion stripes
# neighbours share a stripe where their nets and widths allow, else the diffusion breaks
proc place_row {fingers} {
    set to_contact [dict get $sg13g2::ruleset gate_to_diffcont]
    set gates {}
    set stripes {}
    set previous {}
    set count [llength $fingers]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $fingers $index] name gate source drain w l
        lassign $previous previous_net previous_w previous_x
        if {$previous ne {} && $w == $previous_w && $previous_net in [list $source $drain]} {
            set left $previous_net
            set right [expr {$source eq $previous_net ? $drain : $source}]
            set left_x $previous_x
        } else {
            # a new diffusion turns towards the net that its next finger can share
            set left $source
            set right $drain
            set next [lrange [lindex $fingers [expr {$index + 1}]] 2 3]
            if {$source in $next && $drain ni $next} {
                set left $drain
                set right $source
            }
            set left_x [expr {$previous eq {} ? $::margin : $previous_x + $::segment_gap}]
            lappend stripes [list $left_x $left $w $l]
        }
        set gate_x [expr {$left_x + $to_contact + $l / 2.0}]
        set right_x [expr {$gate_x + $l / 2.0 + $to_contact}]
        lappend stripes [list $right_x $right $w $l]
        lappend gates $gate_x
        set previous [list $right $w $right_x]
    }
    return [list $gates $stripes]
}

# channel order, nets with most straps nearest the row and the supplies outermost
proc nearest_first {terminals} {
    set counts [dict create]
    foreach net $terminals {
        dict incr counts $net [expr {$net in $::supplies ? 1 : 1000}]
    }
    return [lmap {net count} [lsort -integer -decreasing -index 1 -stride 2 $counts] {set net}]
}

cellname create ota_build
load ota_build

# rows
# each row is a channel of diffusion tracks, the fingers, a channel of gate tracks and a tie
set y $margin
set type_before ""
set terminals {}
set ties {}
set wells {}
set right_edge 0

foreach row $rows {
    set fingers [row_fingers $row]
    lassign [place_row $fingers] gates stripes
    lassign [lrange [lindex $fingers 0] 6 7] type bulk
    foreach finger $fingers {
        if {[lrange $finger 6 7] ne [list $type $bulk]} {
            error "row $row mixes device types or bulks"
        }
    }
    # each pmos row has a well of its own, with a gap wherever the device type changes
    if {$type_before ne "" && $type ne $type_before} {
        set y [expr {$y + $well_gap}]
    }
    set type_before $type
    set band_bottom $y

    # the gate via clears the diffusion vias by the metal2 spacing and sits above the gate contact
    set below 0
    set above 0
    foreach finger $fingers {
        set name [finger_cell $type {*}[lrange $finger 4 5]]
        set cell [dict get $finger_cells $name]
        set below [expr {max($below, [dict get $cell below])}]
        set above [expr {max($above, [dict get $cell metal] + 0.355, [dict get $cell pad] + 0.15)}]
    }
    load ota_build

    set diffusion_tracks [dict create]
    set track_y [expr {$y + 0.5}]
    foreach net [lreverse [nearest_first [lmap stripe $stripes {lindex $stripe 1}]]] {
        dict set diffusion_tracks $net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    set center_y [snap [expr {$track_y - $track_pitch + 0.3 + $below}]]
    set via_y [snap [expr {$center_y + $above}]]
    set gate_tracks [dict create]
    set track_y [expr {$via_y + 0.5}]
    foreach net [nearest_first [lmap finger $fingers {lindex $finger 1}]] {
        dict set gate_tracks $net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    set tie_y [snap [expr {$track_y - $track_pitch + 0.8}]]
    set y [expr {$tie_y + 0.7}]

    # fingers and gate straps
    foreach finger $fingers gate_x $gates {
        lassign $finger device gate source drain w l
        set name [finger_cell $type $w $l]
        set cell [dict get $finger_cells $name]
        getcell $name child [dict get $cell x]um [dict get $cell y]um parent [snap $gate_x]um ${center_y}um
        set pad_y [expr {$center_y + [dict get $cell pad]}]
        # as wide as the via's metal1 to leave no notch, and tall enough for the minimum area
        rect m1 [expr {$gate_x - 0.15}] $pad_y [expr {$gate_x + 0.15}] [expr {max($via_y + 0.15, $pad_y + 0.34)}]
        via 1 2 $gate_x $via_y
        set track_y [dict get $gate_tracks $gate]
        rect m2 [expr {$gate_x - $strap_width / 2}] $via_y [expr {$gate_x + $strap_width / 2}] $track_y
        via 2 3 $gate_x $track_y
        lappend terminals [list $gate $track_y $gate_x]
    }

    # diffusion straps
    foreach stripe $stripes {
        lassign $stripe x net w l
        set track_y [dict get $diffusion_tracks $net]
        set name [finger_cell $type $w $l]
        set top [expr {$center_y + [dict get $finger_cells $name metal]}]
        rect m2 [expr {$x - $strap_width / 2}] $track_y [expr {$x + $strap_width / 2}] $top
        via 2 3 $x $track_y
        lappend terminals [list $net $track_y $x]
        set right_edge [expr {max($right_edge, $x + 0.6)}]
    }

    lappend ties [list $type $bulk $tie_y]
    if {$type eq "pmos"} {
        lappend wells [list $band_bottom $y]
    }
}

# tracks
set tracks [dict create]
set spread [dict create]
foreach terminal $terminals {
    lassign $terminal net track_y x
    set key [list $net $track_y]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
    dict lappend spread $net $x
}

# spines
# a metal4 spine near the middle of its terminals joins the tracks of a net and its ties
set spine_nets [lsort -unique [lmap tie $ties {lindex $tie 1}]]
foreach net [dict keys $spread] {
    if {[dict size [dict filter $tracks key [list $net *]]] > 1 && $net ni $spine_nets} {
        lappend spine_nets $net
    }
}
set spines [dict create]
set slots {}
foreach net $spine_nets {
    set xs [lsort -real [dict get $spread $net]]
    set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch)}]
    for {set step 0} {$slot + $step in $slots} {incr step} {
        if {$slot - $step - 1 ni $slots} {
            set step [expr {-$step - 1}]
            break
        }
    }
    lappend slots [expr {$slot + $step}]
    dict set spines $net [list [expr {($slot + $step) * $spine_pitch}] 1e9 -1e9]
}

proc reach_spine {net y} {
    lassign [dict get $::spines $net] x bottom top
    dict set ::spines $net [list $x [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
    return $x
}

dict for {key span} $tracks {
    lassign $key net track_y
    lassign $span low high
    if {[dict exists $spines $net]} {
        set x [reach_spine $net $track_y]
        via 3 4 $x $track_y
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
    set low [expr {$low - 0.2}]
    set high [expr {max($high + 0.2, $low + 1.0)}]
    rect m3 $low [expr {$track_y - $track_width / 2}] $high [expr {$track_y + $track_width / 2}]
    dict set tracks $key [list $low $high]
}

# substrate and well ties
foreach tie $ties {
    lassign $tie type net tie_y
    lassign [expr {$type eq "nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion [expr {$margin - 0.5}] [expr {$tie_y - 0.25}] $right_edge [expr {$tie_y + 0.25}]
    rect $contact [expr {$margin - 0.4}] [expr {$tie_y - 0.08}] [expr {$right_edge - 0.1}] [expr {$tie_y + 0.08}]
    set x [reach_spine $net $tie_y]
    rect m1 [expr {min($margin - 0.45, $x - 0.15)}] [expr {$tie_y - 0.15}] \
        [expr {max($right_edge - 0.05, $x + 0.15)}] [expr {$tie_y + 0.15}]
    via 1 4 $x $tie_y
}

dict for {net spine} $spines {
    lassign $spine x bottom top
    rect m4 [expr {$x - $track_width / 2}] [expr {$bottom - 0.15}] [expr {$x + $track_width / 2}] [expr {$top + 0.15}]
}

foreach well $wells {
    rect nwell 0 [lindex $well 0] [expr {$right_edge + 0.5}] [lindex $well 1]
}

# labels
# on the top of the spine, or else on the net's only track
proc label_net {net index} {
    if {[dict exists $::spines $net]} {
        lassign [dict get $::spines $net] x bottom top
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$top - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$top + 0.1}]]um
        label $net c m4
    } else {
        set key [lindex [dict keys $::tracks [list $net *]] 0]
        if {$key eq ""} {
            error "net $net has no wire to label"
        }
        set low [lindex [dict get $::tracks $key] 0]
        set track_y [lindex $key 1]
        box values [snap [expr {$low + 0.1}]]um [snap [expr {$track_y - 0.1}]]um \
            [snap [expr {$low + 0.5}]]um [snap [expr {$track_y + 0.1}]]um
        label $net c m3
    }
    if {$index > 0} {
        port make $index
    }
}

set index 0
foreach net $ports {
    label_net $net [incr index]
}
foreach net $probed {
    label_net $net 0
}

# one flat cell
flatten ota
load ota
select top cell
lassign [select bbox] left bottom right top
puts [format "ota: %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]

set path build/layout/ota.gds
if {[info exists env(LAYOUT_GDS)]} {
    set path $env(LAYOUT_GDS)
}
file mkdir [file dirname $path]
gds write $path
