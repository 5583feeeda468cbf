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

# unit as the kit's generator draws it, centred on its origin
set side 8.11
set plate 4.655
set top 3.855
set gap 3.0
set pitch [expr {2 * $plate + $gap}]
set edge [expr {$pitch + $plate}]

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set upper [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${upper}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one 100 fF unit, and the dummies
# A dummy's top plate on col faces the top plates of two cin units, which adds
# to cin alone and raised the gain by 0.5%. The dummies keep the unit's MIM and
# bottom plate, but their top contact covers 22% of the width, on the outer side.
set unit [sg13g2::cap_cmim_defaults]
dict set unit w $side
dict set unit l $side
dict set unit guard 0
dict set unit doports 0
foreach {name coverage} {cds_caps_unit 100 cds_caps_dummy_east -22 cds_caps_dummy_west +22} {
    load $name -force
    box values 0 0 0 0
    dict set unit ccov $coverage
    sg13g2::cap_cmim_draw $unit
}

# 3 by 3 array: cf in the centre, cin at the edge centres, dummies at the corners
load cds_caps -force
foreach column {-1 0 1} {
    foreach row {-1 0 1} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        set cell cds_caps_unit
        if {$column > 0 && $row != 0} {
            set cell cds_caps_dummy_east
        } elseif {$column < 0 && $row != 0} {
            set cell cds_caps_dummy_west
        }
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
}

# sum on TopMetal2, through a TopVia2 on each top plate
# Every strap that leaves the cf top plate crosses the fb bottom-plate rim, so
# only the one to the north cin does. The others run at 45 degrees between
# cin top plates, past the corners of cf, where they see little of fb. They
# leave the north pad 2 um clear of that strap, the TopMetal2 notch rule.
set p $pitch
foreach {x y size} [list 0 0 1 0 $p 3.5 $p 0 3.5 -$p 0 3.5 0 -$p 3.5] {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}
rect m7 -1 0 1 [expr {$edge + 1}]
foreach s {1 -1} {
    polygon m7 [expr {$s * 0.5}] [expr {$p - 1}] [expr {$s * 3.33}] [expr {$p - 1}] \
        [expr {$s * ($p + 1)}] 1.33 [expr {$s * ($p + 1)}] -1.5
}
polygon m7 -0.5 [expr {-$p + 1}] -3.33 [expr {-$p + 1}] [expr {-$p - 1}] -1.33 [expr {-$p - 1}] 1.5

# cf trim
# The sum straps put 3.8 fF of wiring beside cin and 0.7 fF beside cf, which
# left the ratio at 4.010. The TopMetal1 of cf's top plate is widened over the
# rim of its bottom plate, which adds a quarter of the difference to cf alone.
rect m6 [expr {-$plate + 0.1}] [expr {-$plate + 0.1}] [expr {$plate - 0.1}] [expr {$plate - 0.1}]

# col: bottom plates of the outer ring
set near [expr {$plate - 0.5}]
set far [expr {$pitch - $plate + 0.5}]
foreach {column row direction} {
    0 1 e   1 1 s   1 0 s   1 -1 w
    0 -1 w  -1 -1 n  -1 0 n  -1 1 e
} {
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]
    switch $direction {
        e { rect m5 [expr {$x + $near}] [expr {$y - 1}] [expr {$x + $far}] [expr {$y + 1}] }
        w { rect m5 [expr {$x - $far}] [expr {$y - 1}] [expr {$x - $near}] [expr {$y + 1}] }
        n { rect m5 [expr {$x - 1}] [expr {$y + $near}] [expr {$x + 1}] [expr {$y + $far}] }
        s { rect m5 [expr {$x - 1}] [expr {$y - $far}] [expr {$x + 1}] [expr {$y - $near}] }
    }
}

# dummy top plates to col through a TopVia1 beside the plate, on the outer side
foreach {column row} {1 1  1 -1  -1 1  -1 -1} {
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]
    set s $column
    set via [expr {$x + $s * ($plate + 0.845)}]
    rect m6 [expr {$x + $s * ($top - 0.2)}] [expr {$y - 1}] [expr {$via + $s * 0.84}] [expr {$y + 1}]
    rect m5 [expr {$x + $s * ($plate - 0.5)}] [expr {$y - 1}] [expr {$via + $s * 0.6}] [expr {$y + 1}]
    # magic paints the via with its 0.1 um metal5 border
    rect via5 [expr {$via - $s * 0.1}] [expr {$y - 0.31}] [expr {$via + $s * 0.52}] [expr {$y + 0.31}]
}

# fb: down to Metal4 in the south-east channel crossing, where no sum strap
# passes, and out under the south-east dummy, whose bottom plate shields it
rect m5 [expr {$plate - 0.5}] [expr {-$plate + 0.5}] 6.7 -6.7
rect via4 5.9 -5.9 6.4 -6.4
rect m4 5.8 -5.8 9.5 -6.5
rect m4 8.5 -5.8 9.5 [expr {-$edge - 1}]

# ports, each on metal of the top cell and reaching the outline
pin fb m4 8.5 [expr {-$edge - 1}] 9.5 [expr {-$edge}]
pin sum m7 -1 $edge 1 [expr {$edge + 1}]
pin col m5 [expr {-$edge - 1}] -1 [expr {-$edge + 0.5}] 1

select top cell
gds write $gds
puts "cds_caps: wrote $gds"
quit -noprompt
