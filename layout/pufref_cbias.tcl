# ============================================================================
# pufref_cbias.tcl  Draws the cascode bias leaf from kit generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pufref_cbias.tcl
# Writes build/layout/pufref_cbias.gds. Units are um on the 5 nm grid.

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Terminal offsets below are those of the kit generator's drawing for these
# sizes, with the device centred on its origin.

set mirror_cell  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w 5 l 20 nf 1 guard 0]
set cascode_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w 4 l 1 nf 1 guard 0]
set diode_cell   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w 1 l 20 nf 1 guard 0]
set source_cell  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w 1 l 16 nf 1 guard 0]
set sink_cell    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w 10 l 2 nf 1 guard 0]
set vnc_cell     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w 1 l 10 nf 1 guard 0]

open_leaf pufref_cbias

# mirror unit w=5 l=20: drain and source columns, gate straps top and bottom
set mir_col      10.145
set mir_gate_y   2.82
set mir_half_h   3.0
set jog          10.715
# cascode w=4 l=1
set cas_col      0.645
set cas_gate_y   2.32
set cas_half_w   0.48
# PMOS w=1 at l=20 and l=16
set dio_col      10.145
set src_col      8.145
set narrow_gate  0.82
set narrow_half  0.985
# NMOS w=10 l=2 and w=1 l=10
set sink_col     1.145
set sink_half_w  1.29
set sink_half_h  5.44
set sink_gate_y  5.275
set vnc_col      5.145
set vnc_strap    4.4

# ----------------------------------------------------------------------------
# Channel plan
# ----------------------------------------------------------------------------
# One metal3 track a net in a channel between the NMOS ring below and the
# n-well above, ports at the left end. Every device reaches its track by a
# vertical metal2 drop; the PMOS drops come down through the n-well and the
# NMOS drops come up, at x positions of their own.

set track_nets  {vss vnc vng vpc vpg vdda}
set track_pitch 0.9
set left_x      -0.6

proc drop {net x y} {
    global track_y track_hi
    vwire m2 $x $y $track_y($net) 0.16
    via2 $x $track_y($net)
    set track_hi($net) [expr {max($track_hi($net), $x)}]
}

# both tap rings span the same x, the PMOS column centred between them
set ring_x1  0.0
set col_x    [expr {$ring_x1 + 1.2 + $jog + 0.115}]
set ring_x2  [expr {$col_x + $jog + 0.115 + 1.2}]

# ----------------------------------------------------------------------------
# NMOS bank
# ----------------------------------------------------------------------------
# xnc1 at the left end of the ring, the vnc diode xnn1 beside it. Neither
# needs matching. The sources run out to the ring sides on metal1.
# xnc1 stands 1.6 um in from the ring, because at 1.0 um Magic's GDS output
# finds the ring and the device cell disagreeing over HVI.

set nm_ring_y1 0.0
set nm_y       [expr {$nm_ring_y1 + 1.0 + $sink_half_h}]
set nm_ring_y2 [expr {$nm_y + $sink_half_h + 1.0}]
set sink_x     [expr {$ring_x1 + 1.6 + $sink_half_w}]
set vnc_x      [expr {$col_x + 3.5}]

set k 0
foreach net $track_nets {
    set track_y($net)  [expr {$nm_ring_y2 + 1.2 + $k * $track_pitch}]
    set track_hi($net) -1e9
    incr k
}

# xnc1: source to the ring, drain on vpc, gate on vng
place $sink_cell $sink_x $nm_y
hwire m1 $ring_x1 [expr {$sink_x - $sink_col}] $nm_y 0.2
set yv [expr {$nm_y + $sink_half_h - 1.44}]
via1 [expr {$sink_x + $sink_col}] $yv
drop vpc [expr {$sink_x + $sink_col}] $yv
set yv [expr {$nm_y + $sink_gate_y}]
via1 $sink_x $yv
drop vng $sink_x $yv

# xnn1: drain on the left joined to its top gate strap in metal2
place $vnc_cell $vnc_x $nm_y
hwire m1 [expr {$vnc_x + $vnc_col}] $ring_x2 $nm_y 0.2
set xd [expr {$vnc_x - $vnc_col}]
set xg [expr {$vnc_x - $vnc_strap}]
set yg [expr {$nm_y + $narrow_gate}]
via1 $xd $nm_y
via1 $xg $yg
hwire m2 $xd $xg $yg
drop vnc $xd $nm_y

# tap ring on vss, the block's one substrate tie
tap_ring mvpsub $ring_x1 $nm_ring_y1 $ring_x2 $nm_ring_y2
set xv [expr {$col_x + 10.0}]
via1 $xv $nm_ring_y2
drop vss $xv $nm_ring_y2

# ----------------------------------------------------------------------------
# PMOS column
# ----------------------------------------------------------------------------
# One column in one n-well. From the top: the vng source xpg1 to xpg3, a
# copy of the core's mirror unit, over the cascode row, where xpg4 and xpn2
# flank the column centre and share one vpc gate line. The vpc diode pair
# xpc2 and xpc1 lies right under that line, and xpn1 at the foot.

set pm_ring_y1 [expr {$track_y(vdda) + 1.2}]
set src_y      [expr {$pm_ring_y1 + 1.2 + $narrow_half}]
set pc1_y      [expr {$src_y + 2.6}]
set pc2_y      [expr {$pc1_y + 2 * $narrow_gate}]
set cas_y      [expr {$pc2_y + 4.0}]
set row_y      [list [expr {$cas_y + 20.5}] [expr {$cas_y + 13.9}] [expr {$cas_y + 7.3}]]
set pm_ring_y2 [expr {[lindex $row_y 0] + $mir_half_h + 1.0}]
set vpc_y      [expr {$cas_y - $cas_gate_y}]
set vng_x      [expr {$col_x + 8.0}]
set vnc_cas_x  [expr {$col_x - 7.5}]
set vpg_x      [expr {$col_x - 3.0}]
set vpc_x      [expr {$col_x + 3.0}]

# vng source: the core's mirror column drawn again with the same cells, row
# pitch, joins and cascode offset, so its current follows the core's unit
lassign $row_y y0 y1 y2
foreach y $row_y { place $mirror_cell $col_x $y }
place $cascode_cell $vng_x $cas_y
hwire m1 [expr {$col_x - $jog - 0.115}] [expr {$col_x - $mir_col}] $y0 0.2
vwire m1 [expr {$col_x - $jog}] $y0 $pm_ring_y2 0.115
hwire m1 [expr {$col_x + $mir_col}] [expr {$col_x + $jog + 0.115}] $y0 0.2
vwire m1 [expr {$col_x + $jog}] $y0 $y1 0.115
hwire m1 [expr {$col_x + $mir_col}] [expr {$col_x + $jog + 0.115}] $y1 0.2
hwire m1 [expr {$col_x - $jog - 0.115}] [expr {$col_x - $mir_col}] $y1 0.2
vwire m1 [expr {$col_x - $jog}] $y1 $y2 0.115
hwire m1 [expr {$col_x - $jog - 0.115}] [expr {$col_x - $mir_col}] $y2 0.2
hwire m1 [expr {$col_x + $mir_col}] [expr {$col_x + $jog + 0.115}] $y2 0.2
vwire m1 [expr {$col_x + $jog}] $y2 $cas_y 0.115
hwire m1 [expr {$vng_x + $cas_col}] [expr {$col_x + $jog + 0.115}] $cas_y 0.2
vwire m1 $col_x [expr {$y0 - $mir_gate_y}] [expr {$y1 + $mir_gate_y}] 0.3
vwire m1 $col_x [expr {$y1 - $mir_gate_y}] [expr {$y2 + $mir_gate_y}] 0.3

# xpg4 drain and the vpg gate down to the channel
via1 [expr {$vng_x - $cas_col}] $cas_y
drop vng [expr {$vng_x - $cas_col}] $cas_y
via1 $vpg_x [expr {$y0 + $mir_gate_y}]
drop vpg $vpg_x [expr {$y0 + $mir_gate_y}]

# xpn2, its source column over xpn1's drain so pn1 runs straight in metal2
place $cascode_cell $vnc_cas_x $cas_y
via1 [expr {$vnc_cas_x + $cas_col}] $cas_y
drop vnc [expr {$vnc_cas_x + $cas_col}] $cas_y
via1 [expr {$vnc_cas_x - $cas_col}] $cas_y
vwire m2 [expr {$vnc_cas_x - $cas_col}] $src_y $cas_y

# vpc line over both cascodes' lower gate straps
hwire m1 [expr {$vnc_cas_x - $cas_half_w}] [expr {$vng_x + $cas_half_w}] $vpc_y 0.115
via1 $vpc_x $vpc_y
drop vpc $vpc_x $vpc_y

# vpc diode: xpc2 over xpc1 on one shared gate strap, pc1 on the right
place $diode_cell $col_x $pc2_y
place $diode_cell $col_x $pc1_y
foreach y [list $pc2_y $pc1_y] {
    hwire m1 [expr {$col_x + $dio_col}] [expr {$col_x + $jog + 0.115}] $y 0.2
}
vwire m1 [expr {$col_x + $jog}] $pc1_y $pc2_y 0.115
hwire m1 $ring_x1 [expr {$col_x - $dio_col}] $pc1_y 0.2

# xpc2 drain to its upper strap, the strap up to the vpc line
paint_rect m1 [expr {$col_x - $dio_col - 0.115}] $pc2_y \
    [expr {$col_x - $dio_col + 0.4}] [expr {$pc2_y + $narrow_gate + 0.115}]
vwire m1 $vpc_x [expr {$pc2_y + $narrow_gate}] $vpc_y 0.16

# xpn1: drain on the left under xpn2's source, source out to the ring
place $source_cell $col_x $src_y
via1 [expr {$col_x - $src_col}] $src_y
hwire m1 [expr {$col_x + $src_col}] $ring_x2 $src_y 0.2
via1 $vpg_x [expr {$src_y + $narrow_gate}]

# n-well, tap ring on vdda
paint_rect nwell [expr {$ring_x1 - 0.6}] [expr {$pm_ring_y1 - 0.6}] \
    [expr {$ring_x2 + 0.6}] [expr {$pm_ring_y2 + 0.6}]
tap_ring mvnsub $ring_x1 $pm_ring_y1 $ring_x2 $pm_ring_y2
set xv [expr {$col_x + 1.0}]
via1 $xv $pm_ring_y1
drop vdda $xv $pm_ring_y1

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------

foreach net $track_nets {
    hwire m3 $left_x [expr {$track_hi($net) + 0.25}] $track_y($net) 0.15
}

set port_index 1
foreach net {vdda vss vpg vpc vnc vng} {
    set y $track_y($net)
    set x [expr {$left_x + 0.2}]
    rect [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    label $net c m3
    port make $port_index
    incr port_index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_leaf pufref_cbias
