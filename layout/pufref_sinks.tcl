# ============================================================================
# pufref_sinks.tcl  Draws the bias sinks leaf from kit generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pufref_sinks.tcl
# Writes build/layout/pufref_sinks.gds. Units are um on the 5 nm grid.

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Terminal offsets below are those of the kit generator's drawing for these
# sizes, with the device centred on its origin.

set unit_cell    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w 10 l 2 nf 1 guard 0]
set cascode_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w 10 l 1 nf 1 guard 0]

open_leaf pufref_sinks

# sink unit w=10 l=2: source and drain columns, gate straps top and bottom
set unit_col      1.145
set unit_half_w   1.29
# cascode w=10 l=1
set cas_col       0.645
set cas_half_w    0.79
# both
set half_h        5.44
set gate_y        5.275
set gate_half_w   [dict create unit 0.98 cascode 0.48]

# ----------------------------------------------------------------------------
# Net spine
# ----------------------------------------------------------------------------
# Every net that leaves a row has a metal3 point at the left, which the rows
# reach on metal2 tracks, a vertical line where two rows meet it. The inner
# nets ib0 to ib3 join the unit row to the cascode row there.

set spine_nets {vss vnc vng ibias0 ibias1 ibias2 ibias3 ib0 ib1 ib2 ib3}
set i 0
foreach net $spine_nets {
    set spine_x($net)  [expr {1.0 + 1.2 * $i}]
    set spine_lo($net) 1e9
    set spine_hi($net) -1e9
    incr i
}

# metal2 from x to the spine line of net at height y
proc to_spine {net x y} {
    global spine_x spine_lo spine_hi
    hwire m2 [expr {$spine_x($net) - 0.2}] $x $y
    via2 $spine_x($net) $y
    set spine_lo($net) [expr {min($spine_lo($net), $y)}]
    set spine_hi($net) [expr {max($spine_hi($net), $y)}]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# One row of 17 units with the reference unit in the middle and a dummy at
# each end. Each sink's four units sit mirrored about the reference, in the
# order 0 1 2 3 0 1 2 3 R 3 2 1 0 3 2 1 0, so every sink shares the
# reference unit's centroid. The cascodes repeat the order in a second row
# above, each over its own unit.

set order       {dummy 0 1 2 3 0 1 2 3 ref 3 2 1 0 3 2 1 0 dummy}
set pitch       3.58
set block_x     14.5
set ring_x1     $block_x
# The unit row's end dummies stand 1.6 um from the ring's centre line. At
# 1.0 um the ring's and the dummies' HVI disagreed in the GDS output.
set first_x     [expr {$ring_x1 + 1.6 + $unit_half_w}]
set ring_x2     [expr {$first_x + ([llength $order] - 1) * $pitch + $unit_half_w + 1.6}]
set unit_y      0.0
set cas_y       [expr {$unit_y + 2 * $half_h + 1.2}]
set ring_y1     [expr {$unit_y - $half_h - 1.0}]
set ring_y2     [expr {$cas_y + $half_h + 1.0}]

proc column_x {p} {
    global first_x pitch
    return [expr {$first_x + $p * $pitch}]
}

# metal2 tracks across each row, by net
set unit_track [dict create]
set k 0
foreach net {vss ib0 ib1 ib2 ib3} {
    dict set unit_track $net [expr {$unit_y - 1.6 + 0.8 * $k}]
    incr k
}
set cas_track [dict create]
set k 0
foreach net {ib0 ib1 ib2 ib3 vng ibias0 ibias1 ibias2 ibias3} {
    dict set cas_track $net [expr {$cas_y - 3.2 + 0.8 * $k}]
    incr k
}
# xng1 drain to xng2 source, clear of both rows' tracks
set ref_up_y    [expr {$unit_y + 4.4}]
set ref_down_y  [expr {$cas_y - 4.4}]

# last via on each track
set track_end [dict create]
proc reach {row net x} {
    global track_end
    set key $row,$net
    if {![dict exists $track_end $key] || [dict get $track_end $key] < $x} {
        dict set track_end $key $x
    }
}

# ----------------------------------------------------------------------------
# Unit and cascode rows
# ----------------------------------------------------------------------------

set p 0
foreach role $order {
    set x [column_x $p]
    # the unit, and its cascode above it in the same column
    place $unit_cell    $x $unit_y
    place $cascode_cell $x $cas_y
    if {$role eq "dummy"} {
        # every terminal on vss through one sheet out to the ring
        paint_rect m1 [expr {$x - $unit_half_w - 0.01}] [expr {$unit_y - $half_h - 0.01}] \
            [expr {$x + $unit_half_w + 0.01}] [expr {$unit_y + $half_h + 0.01}]
        paint_rect m1 [expr {$x - $cas_half_w - 0.01}] [expr {$cas_y - $half_h - 0.01}] \
            [expr {$x + $cas_half_w + 0.01}] [expr {$cas_y + $half_h + 0.01}]
        set ring_side [expr {$p == 0 ? $ring_x1 : $ring_x2}]
        hwire m1 $ring_side $x $unit_y 0.5
        hwire m1 $ring_side $x $cas_y 0.5
        incr p
        continue
    }

    # unit source on vss
    set xs [expr {$x - $unit_col}]
    via1 $xs [dict get $unit_track vss]
    reach unit vss $xs

    set xd [expr {$x + $unit_col}]
    set xc [expr {$x - $cas_col}]
    if {$role eq "ref"} {
        # reference: drain up to its cascode's source, cascode drain on vng
        via1 $xd $ref_up_y
        vwire m2 $xd $ref_up_y $ref_down_y
        hwire m2 $xc $xd $ref_down_y
        via1 $xc $ref_down_y
        set out vng
    } else {
        set inner ib$role
        via1 $xd [dict get $unit_track $inner]
        reach unit $inner $xd
        via1 $xc [dict get $cas_track $inner]
        reach cascode $inner $xc
        set out ibias$role
    }
    set xo [expr {$x + $cas_col}]
    via1 $xo [dict get $cas_track $out]
    reach cascode $out $xo
    incr p
}

# gate lines over the top straps of the active devices
set last_p [expr {[llength $order] - 2}]
foreach {row y net} [list unit $unit_y vng cascode $cas_y vnc] {
    set half [dict get $gate_half_w $row]
    set x1 [expr {[column_x 1] - $half}]
    set x2 [expr {[column_x $last_p] + $half}]
    hwire m1 $x1 $x2 [expr {$y + $gate_y}] 0.115
    via1 [column_x 1] [expr {$y + $gate_y}]
    to_spine $net [column_x 1] [expr {$y + $gate_y}]
}

# tracks to the spine
dict for {key x} $track_end {
    lassign [split $key ,] row net
    if {$row eq "unit"} {
        set y [dict get $unit_track $net]
    } else {
        set y [dict get $cas_track $net]
    }
    hwire m2 $ring_x1 [expr {$x + 0.16}] $y
    to_spine $net $ring_x1 $y
}

# tap ring on vss, the block's one substrate tie
tap_ring mvpsub $ring_x1 $ring_y1 $ring_x2 $ring_y2
set ring_mid_y [expr {($unit_y + $cas_y) / 2.0}]
via1 $ring_x1 $ring_mid_y
to_spine vss $ring_x1 $ring_mid_y

# ----------------------------------------------------------------------------
# Spine and port labels
# ----------------------------------------------------------------------------

set ports {vss vnc vng ibias0 ibias1 ibias2 ibias3}
set port_index 1
foreach net $spine_nets {
    set x $spine_x($net)
    vwire m3 $x [expr {$spine_lo($net) - 0.25}] [expr {$spine_hi($net) + 0.25}] 0.25
    if {[lsearch -exact $ports $net] >= 0} {
        rect [expr {$x - 0.2}] [expr {$spine_hi($net) - 0.2}] [expr {$x + 0.2}] [expr {$spine_hi($net) + 0.2}]
        label $net c m3
        port make $port_index
        incr port_index
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_leaf pufref_sinks
