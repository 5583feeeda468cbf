# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cds_caps.tcl
# writes $LAYOUT_GDS, by default build/layout/cds_caps.gds

if {[info exists ::env(LAYOUT_GDS)]} {
    set gds [file normalize $::env(LAYOUT_GDS)]
} else {
    set gds [file normalize build/layout/cds_caps.gds]
}
file mkdir [file dirname $gds]

# no .mag is read or written, so a stale one in the folder cannot leak in
cd [file dirname $gds]
units microns

# unit as the kit's generator draws it, centred on its origin
set side 5.72
set plate 3.46
set grid 0.005

# The pitch leaves 8 um between the top plates of neighbours, which is where
# Magic's coupling extraction stops (sidehalo 8). Lateral coupling between the
# top plates of two groups would join an unused group to the summing node, and
# at 3 um of spacing it was 0.17 fF for each pair of facing edges. The coupling
# left beyond 8 um is small, but the extraction does not see it.
set pitch 13.4
set edge [expr {2.5 * $pitch + 6.7}]

# active array, column and row from the south-west, 0 to 3
# Cin and D each keep their centroid on the centre, C is a diagonal pair and A
# and B are a pair about the centre.
set placement {
    D 0 0   Cin 1 0   Cin 2 0   D 3 0
    Cin 0 1   B 1 1   C 2 1   Cin 3 1
    Cin 0 2   C 1 2   A 2 2   Cin 3 2
    D 0 3   Cin 1 3   Cin 2 3   D 3 3
}

# trim of each group: its bottom plates grow by this much on every side, which
# adds fringe from the top-plate edge to the group alone (up to about 0.3 fF a unit)
# The values come from layout/ratio.py on the extracted array. Growing the top
# plate instead moves its edge across the MIM edge, where the extracted fringe
# jumps by 0.2 fF a unit.
set trim [dict create Cin 0.62 A 0 B 0.69 C 0.8 D 0.37]

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc poly {layer args} {
    polygon $layer {*}[lmap value $args {snap $value}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc at {index} {
    return [expr {($index - 1.5) * $::pitch}]
}

# line of the given width between two points on a diagonal
proc diagonal {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0 / sqrt(2)}]
    set half [expr {ceil($half / $::grid) * $::grid}]
    set dx [expr {$x2 > $x1 ? $half : -$half}]
    set dy [expr {$y2 > $y1 ? $half : -$half}]
    poly $layer [expr {$x1 + $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 - $dy}] \
        [expr {$x2 - $dx}] [expr {$y2 + $dy}] [expr {$x1 - $dx}] [expr {$y1 + $dy}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack between two lower metals, as in the OTA
proc via {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        units internal
        sg13g2::via${level}_draw
        units microns
    }
}

# top plate down to metal2 at a corner of the unit, away from every other top plate
# The top-metal1 tab leaves the plate on its diagonal and ends in a pad that faces
# no neighbour, and the TopVia1 lands on a metal5 island clear of the bottom plate.
# Returns the point of the metal2 landing.
proc corner {x y sx sy {island 1}} {
    diagonal m6 1.64 [expr {$x + $sx * 2.0}] [expr {$y + $sy * 2.0}] \
        [expr {$x + $sx * 5.1}] [expr {$y + $sy * 5.1}]
    rect m6 [expr {$x + $sx * 4.4}] [expr {$y + $sy * 4.4}] [expr {$x + $sx * 6.1}] [expr {$y + $sy * 6.1}]
    if {$island} {
        rect m5 [expr {$x + $sx * 4.7}] [expr {$y + $sy * 4.7}] [expr {$x + $sx * 6.5}] [expr {$y + $sy * 6.5}]
    } else {
        rect m5 [expr {$x + $sx * 3.0}] [expr {$y + $sy * 3.0}] [expr {$x + $sx * 6.5}] [expr {$y + $sy * 6.5}]
    }
    # magic paints the via with its 0.1 um metal5 border
    rect via5 [expr {$x + $sx * 4.9}] [expr {$y + $sy * 4.9}] [expr {$x + $sx * 5.52}] [expr {$y + $sy * 5.52}]
    set landing [list [snap [expr {$x + $sx * 6.15}]] [snap [expr {$y + $sy * 6.15}]]]
    if {$island} {
        via 2 5 {*}$landing
        square m2 {*}$landing 0.3
    }
    return $landing
}

# units
set unit [sg13g2::cap_cmim_defaults]
dict set unit w $side
dict set unit l $side
dict set unit guard 0
dict set unit doports 0
load cds_caps_unit -force
box values 0 0 0 0
sg13g2::cap_cmim_draw $unit

load cds_caps -force
set group [dict create]
foreach {name column row} $placement {
    dict set group $column,$row $name
}
for {set column -1} {$column <= 4} {incr column} {
    for {set row -1} {$row <= 4} {incr row} {
        set x [at $column]
        set y [at $row]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell cds_caps_unit child 0 0 parent ${x}um ${y}um
        if {![dict exists $group $column,$row]} {
            continue
        }
        set grow [dict get $trim [dict get $group $column,$row]]
        if {$grow > 0} {
            set outer [expr {$plate + $grow}]
            rect m5 [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
        }
    }
}

# dummy ring on col, each top plate tied to its own bottom plate at its outer corner
# At this pitch no top plate of the array reaches a dummy, so the dummies keep
# their whole top contact.
for {set column -1} {$column <= 4} {incr column} {
    for {set row -1} {$row <= 4} {incr row} {
        if {[dict exists $group $column,$row]} {
            continue
        }
        corner [at $column] [at $row] [expr {$column < 1.5 ? -1 : 1}] [expr {$row < 1.5 ? -1 : 1}] 0
    }
}

# TopVia2 on every plate that TopMetal2 reaches
foreach {column row} {1 0  2 0  0 1  0 2  3 1  3 2  1 3  2 3  2 2  1 2  2 1} {
    set x [at $column]
    set y [at $row]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
}

# sum on TopMetal2
# Links run between neighbours of the same net along the grid lines, or on a
# diagonal past the corners of two other plates, so that sum passes over no
# plate of another group.
foreach {from_column from_row to_column to_row} {
    1 0 2 0   1 3 2 3   0 1 0 2   3 1 3 2   2 2 2 3   2 2 3 2
} {
    rect m7 [expr {[at $from_column] - 1}] [expr {[at $from_row] - 1}] \
        [expr {[at $to_column] + 1}] [expr {[at $to_row] + 1}]
}
diagonal m7 2 [at 0] [at 2] [at 1] [at 3]
diagonal m7 2 [at 2] [at 0] [at 3] [at 1]

# sc on TopMetal2 through the centre
diagonal m7 2 [at 1] [at 2] [at 2] [at 1]

# sd on metal2 under both diagonals, from the outer corner of each D unit
# The lines pass under the bottom plates of the inner units, which shield them
# from the top plates above.
set south_west [corner [at 0] [at 0] -1 -1]
set north_east [corner [at 3] [at 3] 1 1]
set north_west [corner [at 0] [at 3] -1 1]
set south_east [corner [at 3] [at 0] 1 -1]
diagonal m2 0.3 {*}$south_west {*}$north_east
diagonal m2 0.3 {*}$north_west {*}$south_east

# sb and sc on metal2 from the corner of their unit, out along a channel
# A metal4 strip on col above them cut their coupling to sum from 0.12 to 0.08 fF,
# but added 0.3 fF from each of them to col, which asked C for a trim of about
# 0.9 um, up against the islands at its corners.
lassign [corner [at 1] [at 1] 1 -1] sb_x sb_y
rect m2 [expr {$sb_x - 0.3}] [expr {$sb_y + 0.3}] 0.15 [expr {$sb_y - 0.3}]
rect m2 -0.15 [expr {$sb_y + 0.15}] 0.15 [expr {-$edge}]
lassign [corner [at 2] [at 1] 1 1] sc_x sc_y
rect m2 [expr {$sc_x - 0.3}] [expr {$sc_y - 0.3}] [expr {$sc_x + 0.3}] 0.15
rect m2 [expr {$sc_x - 0.15}] -0.15 $edge 0.15

# fb: bottom plates of the inner units on metal5, the D units joined to them by
# metal4 above the sd lines
foreach {from_column from_row to_column to_row} {1 1 2 1  1 2 2 2  1 1 1 2  2 1 2 2} {
    rect m5 [expr {[at $from_column] - 1}] [expr {[at $from_row] - 1}] \
        [expr {[at $to_column] + 1}] [expr {[at $to_row] + 1}]
}
foreach {column row inner_column inner_row} {0 0 1 1  3 3 2 2  0 3 1 2  3 0 2 1} {
    set x [at $column]
    set y [at $row]
    set inner_x [at $inner_column]
    set inner_y [at $inner_row]
    set sx [expr {$inner_x > $x ? 1 : -1}]
    set sy [expr {$inner_y > $y ? 1 : -1}]
    set from [list [expr {$x + $sx * 2.0}] [expr {$y + $sy * 2.0}]]
    set to [list [expr {$inner_x - $sx * 2.0}] [expr {$inner_y - $sy * 2.0}]]
    diagonal m4 0.6 {*}$from {*}$to
    foreach end [list $from $to] {
        via 4 5 {*}$end
        square m4 {*}$end 0.4
    }
}

# col: each input unit to the dummy beside it, the input pairs, and the ring
# Links beside a TopMetal2 line sit off the grid line, and the ring is left
# open where a wire leaves the array.
foreach {column row outer_column outer_row} {
    1 0 1 -1   2 0 2 -1   0 1 -1 1   0 2 -1 2   3 1 4 1   3 2 4 2   1 3 1 4   2 3 2 4
} {
    rect m5 [expr {[at $column] - 1}] [expr {[at $row] - 1}] \
        [expr {[at $outer_column] + 1}] [expr {[at $outer_row] + 1}]
}
foreach {from_column from_row to_column to_row side} {1 0 2 0 -1  1 3 2 3 1} {
    set y [expr {[at $from_row] + $side * 2.3}]
    rect m5 [at $from_column] [expr {$y - 0.75}] [at $to_column] [expr {$y + 0.75}]
}
foreach {from_column from_row to_column to_row side} {0 1 0 2 -1  3 1 3 2 1} {
    set x [expr {[at $from_column] + $side * 2.3}]
    rect m5 [expr {$x - 0.75}] [at $from_row] [expr {$x + 0.75}] [at $to_row]
}
foreach {from_column from_row to_column to_row} {
    -1 -1 1 -1   2 -1 3 -1   4 -1 4 1   4 2 4 4   2 4 4 4   -1 4 1 4   -1 -1 -1 4
} {
    rect m5 [expr {[at $from_column] - 1}] [expr {[at $from_row] - 1}] \
        [expr {[at $to_column] + 1}] [expr {[at $to_row] + 1}]
}

# ports, each on metal of the top cell and reaching the outline
rect m7 -1 [at 3] 1 $edge
pin sum m7 -1 [expr {$edge - 1}] 1 $edge
pin sb m2 -0.15 [expr {-$edge}] 0.15 [expr {-$edge + 1}]
pin sc m2 [expr {$edge - 1}] -0.15 $edge 0.15
lassign $south_east sd_x sd_y
rect m2 [expr {$sd_x - 0.15}] [expr {$sd_y + 0.15}] [expr {$sd_x + 0.15}] [expr {-$edge}]
pin sd m2 [expr {$sd_x - 0.15}] [expr {-$edge}] [expr {$sd_x + 0.15}] [expr {-$edge + 1}]
via 4 5 [at 3] [expr {[at 3] + 2.0}]
rect m4 [expr {[at 3] - 0.3}] [expr {[at 3] + 1.8}] [expr {[at 3] + 0.3}] $edge
pin fbp m4 [expr {[at 3] - 0.3}] [expr {$edge - 1}] [expr {[at 3] + 0.3}] $edge
rect m5 [expr {-$edge}] [expr {[at 1] - 1}] [at -1] [expr {[at 1] + 1}]
pin col m5 [expr {-$edge}] [expr {[at 1] - 1}] [expr {-$edge + 1}] [expr {[at 1] + 1}]

select top cell
gds write $gds
puts "cds_caps: wrote $gds"
quit -noprompt
