# ============================================================================
# draw.tcl  Drawing helpers shared by the leaf scripts
# ============================================================================
# Sourced by each layout/pufref_LEAF.tcl after the kit's magicrc. Units are
# um on the 5 nm grid.

drc off
snap internal
set out_dir build/layout

# ----------------------------------------------------------------------------
# Leaf cell
# ----------------------------------------------------------------------------

proc open_leaf {name} {
    file mkdir $::out_dir
    cellname create $name
    load $name
}

# Prints the size and writes build/layout/NAME.gds. A session that sets
# keep_open before sourcing the script keeps the drawing loaded.
proc write_leaf {name} {
    select top cell
    set area [box values]
    puts "$name: [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}] x\
 [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}] um"
    gds write $::out_dir/$name.gds
    if {![info exists ::keep_open]} { quit -noprompt }
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc grid {v} { return [expr {round($v * 200.0)}] }

proc rect {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc paint_rect {layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    paint $layer
}

# cell origin at (x, y), optional orientation
proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    select clear
}

# metal1 to metal2, pads 0.32 square
proc via1 {x y} {
    paint_rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal3, pads 0.5 square for the metal3 area rule
proc via2 {x y} {
    paint_rect m2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    paint_rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 to metal4, pads 0.5 and 0.4 square. The cut is 0.32 square, Magic's
# contact size, as a smaller one writes no cut to the GDS.
proc via3 {x y} {
    paint_rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal and vertical wires of half width h
proc hwire {layer x1 x2 y {h 0.16}} {
    paint_rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {h 0.16}} {
    paint_rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# tap ring on the centre line box, local interconnect strapped to metal1
# by contacts along each side
proc tap_ring {kind x1 y1 x2 y2} {
    tech unlock *
    switch $kind {
        psub   {
            rect $x1 $y1 $x2 $y2
            sky130::guard_ring_draw psc psd
        }
        mvpsub {
            rect $x1 $y1 $x2 $y2
            sky130::guard_ring_draw mvpsc mvpsd
            # widened to 0.29: a 0.17 tap leaves a thick-oxide bar under
            # the 0.6 um minimum width outside an n-well
            paint_rect mvpsd [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
            paint_rect mvpsd [expr {$x2 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
            paint_rect mvpsd [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
            paint_rect mvpsd [expr {$x1 - 0.145}] [expr {$y2 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
        }
        mvnsub {
            rect $x1 $y1 $x2 $y2
            sky130::guard_ring_draw mvnsc mvnsd
        }
    }
    tech revert
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_rect viali [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        paint_rect viali [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    paint_rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    paint_rect m1 [expr {$x2 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    paint_rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    paint_rect m1 [expr {$x1 - 0.145}] [expr {$y2 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}
