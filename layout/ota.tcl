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
# inner nets that benches probe
set probed {x y gn gp}

# devices
# w is the total width in um and nf the number of fingers
# a device on a diffusion of its own has s on its outer stripes, so s and d may be the schematic's swapped
set devices [dict create]
proc device {name type w l nf d g s b} {
    dict set ::devices $name [dict create type $type w $w l $l nf $nf d $d g $g s $s b $b]
}

#      name  type w  l    nf d       g     s       b
device m1    nmos 10 0.25 5  x       in    vss     vss ;# 2.5 um2 of gate keeps its tunnelling near 3 pa at ff_hot
device m2    nmos 24 0.7  12 x       gn    out     vss ;# wide for a low saturation voltage at out 0.4 v
device m3    pmos 40 0.4  16 y       gp    out     vdd ;# weak inversion for the margin at out 0.8 v
device m4    pmos 88 1    22 y       vbpl  vdd     vdd ;# 22 vbpl unit fingers for about 26 ua

device bn.mt pmos 36 0.5  18 bn_tail vbp   vdd     vdd ;# 18 vbp unit fingers, 22.5 ua
device bn.ma pmos 36 0.5  18 bn_fold x     bn_tail vdd ;# wide, so gm/id stays high
device bn.mb pmos 36 0.5  18 vss     vrefx bn_tail vdd ;# matches bn.ma
device bn.mf nmos 16 1    8  bn_fold vbns  vss     vss ;# eight vbns unit fingers
device bn.mc nmos 8  0.3  4  bn_fold vbnc  gn      vss ;# short, fold node above 1.5 times p_x
device bn.ml pmos 24 1    6  gn      vbpl  vdd     vdd ;# single source, reaches the m2 gate at 1.14 v

device bp.mt nmos 6  2    6  bp_tail vbn   vss     vss ;# six vbn unit fingers, 15 ua
device bp.ma nmos 16 0.5  8  bp_fold y     bp_tail vss ;# gm sets the unity-gain frequency
device bp.mb nmos 16 0.5  8  vdd     vrefy bp_tail vss ;# matches bp.ma
device bp.mf pmos 24 0.5  12 bp_fold vbp   vdd     vdd ;# twelve vbp unit fingers
device bp.mc pmos 6  0.2  3  bp_fold vbpc  gp      vdd ;# short channel for the fold-node pole
device bp.ml nmos 3  2    3  gp      vbn   vss     vss ;# single sink, reaches the m3 gate at 0.3 v

# rows from the bottom, each with its start in um and the edge its fingers line up on
# a braced pair is interdigitated abba, and each device in dummies gets a shorted finger at both ends
set rows {
    {0    top    bn.mt {bn.mb bn.ma} bn.ml}
    {16   bottom bn.mf m1 m2 bn.mc}
    {0    top    m4 m3 bp.mc bp.mf}
    {19.5 bottom bp.mt bp.ml {bp.mb bp.ma}}
}
set dummies {m1}

# channels from the bottom, each with its nets from the bottom up
# a row reaches a net in the channel beside it that lists the net
# the first or last net of a list is the tie of the row next to it when it is that row's bulk
set channels {
    {vss vrefx vbp vbpl bn_tail vdd}
    {bn_fold gn in x}
    {vss vbns vbnc out vbpl vbp vbpc vdd}
    {y bp_fold gp}
    {vss bp_tail vbn vrefy vdd}
}

# wiring (um)
set pitch 0.6
set wire 0.2
set clearance 0.42
set spine_pitch 1.0
set right_spines {vbp}
set segment_gap 0.6
set margin 1.0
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
# one generator cell for each finger size and each choice of ends for the gate contact and the two vias,
# where a side is -1 for the bottom end and 1 for the top end
set finger_cells [dict create]
proc finger_cell {type w l gate left right} {
    set name [string map {. p - m} "ota_${type}_${w}_${l}_${gate}_${left}_${right}"]
    if {[dict exists $::finger_cells $name]} {
        return $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    # the drain is the left stripe, and a via anchored with + sits at the bottom end
    set anchor [dict create -1 +1 1 -1]
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] [dict create \
        w $w l $l nf 1 guard 0 doports 0 topc [expr {$gate > 0}] botc [expr {$gate < 0}] viagate 0 \
        viadrn [dict get $anchor $left] viasrc [dict get $anchor $right]]]

    set found [dict create]
    foreach {key layer} [list gate [string index $type 0]fet pad pc] {
        box values -100um -100um 100um 100um
        select clear
        select area $layer
        dict set found $key [select bbox]
    }
    select top cell
    lassign [select bbox] left_edge bottom right_edge top
    select clear
    lassign [dict get $found gate] gate_left gate_bottom gate_right gate_top
    lassign [dict get $found pad] pad_left pad_bottom pad_right pad_top
    set x [expr {($gate_left + $gate_right) / 2.0}]
    set y [expr {($gate_bottom + $gate_top) / 2.0}]
    # the generator's vias sit 0.275 um inside the ends of a stripe
    dict set ::finger_cells $name [dict create x $x y $y \
        reach [dict create -1 [expr {$y - $bottom}] 1 [expr {$top - $y}]] \
        pad [expr {($pad_bottom + $pad_top) / 2.0 - $y}] pad_half [expr {($pad_right - $pad_left) / 2.0}] \
        via [expr {$w / 2.0 - 0.275}]]
    return $name
}

# fingers of a row, each {device gate source drain w l type bulk}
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
            set owner [expr {$name eq "dummy" ? $item : $name}]
            set device [dict get $::devices $owner]
            set nets [list [dict get $device g] [dict get $device s] [dict get $device d]]
            if {$name eq "dummy"} {
                set nets [lrepeat 3 [dict get $device b]]
            }
            set w [format %g [snap [expr {double([dict get $device w]) / [dict get $device nf]}]]]
            lappend fingers [list $owner {*}$nets $w [dict get $device l] [dict get $device type] [dict get $device b]]
        }
    }
    return $fingers
}

# x positions of the gates and diffusion stripes
# neighbours share a stripe where their nets and widths allow, else the diffusion breaks
proc place_row {fingers start} {
    set to_contact [dict get $sg13g2::ruleset gate_to_diffcont]
    set placed {}
    set stripes {}
    set previous {}
    foreach finger $fingers next [lrange $fingers 1 end] {
        lassign $finger owner gate source drain w l type bulk
        lassign $previous previous_net previous_w previous_x
        if {$previous ne {} && $w == $previous_w && $previous_net in [list $source $drain]} {
            set left $previous_net
            set right [expr {$source eq $previous_net ? $drain : $source}]
            set left_x $previous_x
        } else {
            # a new diffusion turns towards the net that its next finger can share
            set left $source
            set right $drain
            set shared [lrange $next 2 3]
            if {$source in $shared && $drain ni $shared} {
                set left $drain
                set right $source
            }
            set left_x [expr {$previous eq {} ? $start : $previous_x + $::segment_gap}]
            lappend stripes [list $left_x $left $w $l]
        }
        set gate_x [expr {$left_x + $to_contact + $l / 2.0}]
        set right_x [expr {$gate_x + $l / 2.0 + $to_contact}]
        lappend stripes [list $right_x $right $w $l]
        lappend placed [list $owner $gate $left $right $w $l $type $gate_x]
        set previous [list $right $w $right_x]
    }
    return [list $placed $stripes]
}

# side of a row on which the channel lists a net, -1 below and 1 above
proc side {row net} {
    foreach side {-1 1} channel [list $row [expr {$row + 1}]] {
        if {$net in [lindex $::channels $channel]} {
            return $side
        }
    }
    error "no channel next to row $row lists $net"
}

cellname create ota_build
load ota_build

# rows
# each row keeps its fingers, its stripes and how far its cells reach above and below its line
set spine_nets {}
foreach net [lsort -unique [concat {*}$channels]] {
    if {[llength [lsearch -all [concat {*}$channels] $net]] > 1} {
        lappend spine_nets $net
    }
}
set left_spines [lmap net $spine_nets {expr {$net in $right_spines ? [continue] : $net}}]
set start_x [expr {$margin + [llength $left_spines] * $spine_pitch + 0.5}]

set row_count [llength $rows]
set layouts {}
set reaches {}
set bulks {}
set uses [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    set items [lassign [lindex $rows $row] offset edge]
    set fingers [row_fingers $items]
    lassign [lrange [lindex $fingers 0] 6 7] type bulk
    foreach finger $fingers {
        if {[lrange $finger 6 7] ne [list $type $bulk]} {
            error "row $row mixes device types or bulks"
        }
    }
    lassign [place_row $fingers [expr {$start_x + $offset}]] placed stripes
    set widest [tcl::mathfunc::max {*}[lmap finger $fingers {lindex $finger 4}]]
    set reach [dict create -1 0 1 0]
    foreach finger $placed {
        lassign $finger owner gate left right w l
        set gate_side [side $row $gate]
        set cell [dict get $finger_cells [finger_cell $type $w $l $gate_side [side $row $left] [side $row $right]]]
        set lift [expr {($edge eq "top" ? 1 : -1) * ($widest - $w) / 2.0}]
        foreach end {-1 1} {
            # the jumper of a gate bar reaches 0.25 um beyond the generator's cell
            set extra [expr {$end == $gate_side ? 0.25 : 0}]
            dict set reach $end [expr {max([dict get $reach $end], $end * $lift + [dict get $cell reach $end] + $extra)}]
        }
        dict set uses [list [expr {$row + ($gate_side + 1) / 2}] $gate] bar [list $owner $gate]
    }
    foreach stripe $stripes {
        set net [lindex $stripe 1]
        dict set uses [list [expr {$row + ([side $row $net] + 1) / 2}] $net] stripe 1
    }
    lappend layouts [list $placed $stripes $type $edge $widest]
    lappend reaches $reach
    lappend bulks $bulk
}
load ota_build

# heights
# a channel gives each net a track, except a net that only one gate bar uses there,
# and a row's tie lies under the track next to it
set conductors [dict create]
set lines {}
set ties {}
set y $margin
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set nets [lindex $channels $channel]
    set last [expr {[llength $nets] - 1}]
    set tie_rows [dict create]
    if {$channel > 0 && [lindex $nets 0] eq [lindex $bulks $channel-1]} {
        dict set tie_rows 0 [expr {$channel - 1}]
    }
    if {$channel < $row_count && [lindex $nets end] eq [lindex $bulks $channel]} {
        dict set tie_rows $last $channel
    }
    # a tie keeps the metal1 spacing to the jumpers of the gate bars
    set y [expr {$y + ([dict exists $tie_rows 0] ? 0.3 : 0.1)}]
    set track_y {}
    foreach net $nets index [lsearch -all $nets *] {
        set key [list $channel $net]
        if {[dict exists $tie_rows $index]} {
            set tie_y [expr {$index == 0 ? $y + $pitch / 2 : $track_y}]
            dict set conductors $key [list tie [snap $tie_y] {}]
            lappend ties [list [dict get $tie_rows $index] $net [snap $tie_y]]
        } elseif {$net ni $spine_nets && [dict exists $uses $key]
                  && [dict keys [dict get $uses $key]] eq "bar"} {
            dict set conductors $key [list bar {} {}]
        } else {
            set track_y [expr {$y + $pitch / 2}]
            dict set conductors $key [list track [snap $track_y] {}]
            set y [expr {$y + $pitch}]
        }
    }
    set y [expr {$y + ([dict exists $tie_rows $last] ? 0.3 : 0.1)}]
    if {$channel < $row_count} {
        set reach [lindex $reaches $channel]
        set line [snap [expr {$y + [dict get $reach -1]}]]
        lappend lines $line
        set y [expr {$line + [dict get $reach 1]}]
    }
}

proc conductor {channel net} {
    return [dict get $::conductors [list $channel $net]]
}

# verticals on metal2, each {x bottom top net}, kept apart where their nets differ
set verticals {}
proc free {x bottom top net} {
    foreach vertical $::verticals {
        lassign $vertical other_x other_bottom other_top other_net
        if {$other_net ne $net && abs($other_x - $x) < $::clearance
            && $other_bottom < $top && $bottom < $other_top} {
            return 0
        }
    }
    return 1
}

# metal2 from a via at y to the net's conductor in the channel, and the landing via
proc strap {channel net x y} {
    lassign [conductor $channel $net] kind target xs
    set bottom [expr {min($y, $target)}]
    set top [expr {max($y, $target)}]
    if {![free $x $bottom $top $net]} {
        error "the strap of $net at x $x meets another net's metal2"
    }
    lappend ::verticals [list $x $bottom $top $net]
    rect m2 [expr {$x - $::wire / 2}] $bottom [expr {$x + $::wire / 2}] $top
    via [expr {$kind eq "tie" ? 1 : 2}] [expr {$kind eq "tie" ? 2 : 3}] $x $target
    dict set ::conductors [list $channel $net] [list $kind $target [concat $xs $x]]
}

# fingers and diffusion straps
set right_edge 0
set bars [dict create]
foreach layout $layouts line $lines row [lsearch -all $layouts *] {
    lassign $layout placed stripes type edge widest
    set sign [expr {$edge eq "top" ? 1 : -1}]
    foreach finger $placed {
        lassign $finger owner gate left right w l type gate_x
        set gate_side [side $row $gate]
        set name [finger_cell $type $w $l $gate_side [side $row $left] [side $row $right]]
        set cell [dict get $finger_cells $name]
        set center [snap [expr {$line + $sign * ($widest - $w) / 2.0}]]
        getcell $name child [dict get $cell x]um [dict get $cell y]um parent [snap $gate_x]um ${center}um
        dict lappend bars [list $row $owner $gate $gate_side] \
            [list $gate_x [expr {$center + $gate_side * abs([dict get $cell pad])}] [dict get $cell pad_half]]
    }
    foreach stripe $stripes {
        lassign $stripe x net w
        set end [side $row $net]
        set center [expr {$line + $sign * ($widest - $w) / 2.0}]
        strap [expr {$row + ($end + 1) / 2}] $net $x [expr {$center + $end * ($w / 2.0 - 0.275)}]
        set right_edge [expr {max($right_edge, $x + 0.6)}]
    }
}

# gate bars
# the gates of a device on one side are joined in metal1 beyond the stripes' ends,
# and one jumper on metal2 takes the bar to its conductor where no other net's strap passes
dict for {key gates} $bars {
    lassign $key row owner net end
    set channel [expr {$row + ($end + 1) / 2}]
    lassign [conductor $channel $net] kind target xs
    set pad_y [lindex $gates 0 1]
    set half [lindex $gates 0 2]
    set gate_xs [lsort -real [lmap gate $gates {lindex $gate 0}]]
    set low [lindex $gate_xs 0]
    set high [lindex $gate_xs end]
    rect m1 [expr {$low - $half}] [expr {$pad_y - 0.08}] [expr {$high + $half}] [expr {$pad_y + 0.08}]
    if {$kind eq "bar"} {
        dict set conductors [list $channel $net] [list bar $pad_y [list [expr {$low - $half}] $high]]
        continue
    }

    set goal [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 : ($low + $high) / 2.0}]
    set via_y [expr {$pad_y + $end * 0.25}]
    set best {}
    foreach x [lsort -real -unique [concat [lmap stripe [lindex $layouts $row 1] {lindex $stripe 0}] $gate_xs]] {
        if {$x >= $low && $x <= $high && [free $x [expr {min($via_y, $target)}] [expr {max($via_y, $target)}] $net]
            && ($best eq {} || abs($x - $goal) < abs($best - $goal))} {
            set best $x
        }
    }
    if {$best eq {}} {
        error "the gate bar of $owner on $net has no free place for its jumper"
    }
    rect m1 [expr {$best - 0.15}] $pad_y [expr {$best + 0.15}] [expr {$via_y + $end * 0.15}]
    via 1 2 $best $via_y
    strap $channel $net $best $via_y
}

# spines
# nets in more than one channel climb a metal4 spine at an edge, and the ties' spines stand
# outermost on the left so that no track crosses the via stack of a tie
set spines [dict create]
set left_spines [concat [lsort -unique $bulks] [lmap net $left_spines {expr {$net in $bulks ? [continue] : $net}}]]
foreach net $left_spines index [lsearch -all $left_spines *] {
    dict set spines $net [list [expr {$margin + ($index + 0.5) * $spine_pitch}] 1e9 -1e9]
}
foreach net $right_spines index [lsearch -all $right_spines *] {
    dict set spines $net [list [expr {$right_edge + 0.5 + ($index + 0.5) * $spine_pitch}] 1e9 -1e9]
}
proc reach_spine {net y} {
    lassign [dict get $::spines $net] x bottom top
    dict set ::spines $net [list $x [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
    return $x
}

# tracks
dict for {key conductor} $conductors {
    lassign $key channel net
    lassign $conductor kind track_y xs
    if {$kind ne "track"} {
        continue
    }
    if {[dict exists $spines $net]} {
        set x [reach_spine $net $track_y]
        via 3 4 $x $track_y
        lappend xs $x
    }
    if {![llength $xs]} {
        error "$net has nothing to join in channel $channel"
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $low + 1.0)}]
    rect m3 $low [expr {$track_y - $wire / 2}] $high [expr {$track_y + $wire / 2}]
    dict set conductors $key [list $kind $track_y [list $low $high]]
}

# substrate and well ties
set wells {}
foreach tie $ties {
    lassign $tie row net tie_y
    lassign [lindex $layouts $row] placed stripes type
    set low [expr {[lindex $stripes 0 0] - 0.5}]
    lassign [expr {$type eq "nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $low [expr {$tie_y - 0.25}] $right_edge [expr {$tie_y + 0.25}]
    rect $contact [expr {$low + 0.1}] [expr {$tie_y - 0.08}] [expr {$right_edge - 0.1}] [expr {$tie_y + 0.08}]
    set x [reach_spine $net $tie_y]
    rect m1 [expr {$x - 0.15}] [expr {$tie_y - 0.15}] [expr {$right_edge - 0.05}] [expr {$tie_y + 0.15}]
    via 1 4 $x $tie_y
    if {$type eq "pmos"} {
        set line [lindex $lines $row]
        set reach [lindex $reaches $row]
        lappend wells [list [expr {min($tie_y - 0.6, $line - [dict get $reach -1])}] \
            [expr {max($tie_y + 0.6, $line + [dict get $reach 1])}]]
    }
}

set cell_right [expr {$right_edge + 0.5}]
dict for {net spine} $spines {
    lassign $spine x bottom top
    rect m4 [expr {$x - $wire / 2}] [expr {$bottom - 0.15}] [expr {$x + $wire / 2}] [expr {$top + 0.15}]
    set cell_right [expr {max($cell_right, $x + 0.5)}]
}

foreach well $wells {
    rect nwell 0 [lindex $well 0] $cell_right [lindex $well 1]
}

# labels
# on the top of the spine, or else on the net's track or gate bar
proc label_net {net index} {
    if {[dict exists $::spines $net]} {
        lassign [dict get $::spines $net] x bottom top
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$top - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$top + 0.1}]]um
        label $net c m4
    } else {
        set found [dict filter $::conductors key [list * $net]]
        if {![dict size $found]} {
            error "net $net has no wire to label"
        }
        lassign [lindex [dict values $found] 0] kind wire_y span
        set low [lindex $span 0]
        box values [snap [expr {$low + 0.1}]]um [snap [expr {$wire_y - 0.05}]]um \
            [snap [expr {$low + 0.3}]]um [snap [expr {$wire_y + 0.05}]]um
        label $net c [expr {$kind eq "bar" ? "m1" : "m3"}]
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
