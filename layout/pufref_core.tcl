# ============================================================================
# pufref_core.tcl  Draws the Pufref core leaf from kit generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pufref_core.tcl
# Writes build/layout/pufref_core.gds. Units are um on the 5 nm grid.

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Terminal offsets below are those of the kit generator's drawing for these
# sizes, with the device centred on its origin.

set mirror_cell   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                       w 5 l 20 nf 1 guard 0]
set cascode_cell  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                       w 4 l 1 nf 1 guard 0]
set single_cell   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                       w 5 l 10 nf 1 guard 0]
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
                       w 0.69 l 15 nx 34 guard 1]
set pnp_cell      sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

open_leaf pufref_core

# mirror unit w=5 l=20: drain and source columns, gate straps top and bottom
set mir_col      10.145
set mir_gate_y   2.82
set mir_half_h   3.0
# cascode w=4 l=1
set cas_col      0.645
set cas_gate_y   2.32
# NMOS w=5 l=10
set nmos_col     5.145
set nmos_gate_y  2.775
set nmos_half_w  5.29
set nmos_half_h  2.94
# resistor array: unit pitch, pad and ring
set res_pitch    1.17
set res_pad_y    8.5
set res_pad_top  9.55
set res_ring_x   20.215
set res_ring_y   10.145
# pnp cell: size and emitter centre
set pnp_size     6.7
set pnp_centre   3.35

# ----------------------------------------------------------------------------
# Net spine
# ----------------------------------------------------------------------------
# Every net between blocks has one vertical metal3 line at the left. The
# mirror block and the NMOS pair reach it on metal2 tracks; the resistor and
# bipolar arrays further right climb in metal3 to a metal2 channel under
# the mirror block, which runs to the spine.

set spine_nets {vdda vss vpg vpc vref_raw vbe nb e1 r1t}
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

set block_x 14.5

# metal3 from (x, y), where metal2 arrives, up to the channel track of net
proc to_channel {net x y} {
    global channel_y channel_x
    via2 $x $y
    vwire m3 $x $y $channel_y($net) 0.25
    via2 $x $channel_y($net)
    set channel_x($net) [expr {max($channel_x($net), $x)}]
}

# ----------------------------------------------------------------------------
# PMOS mirror and cascodes
# ----------------------------------------------------------------------------
# Eight columns, each one mirror unit of three series devices over its own
# cascode. Order pb po pa pb po pb between dummy columns: po centres on the
# row, pb sits a sixth of a column off and pa half a column, the least that
# two odd counts allow.

set pm_columns {dummy pb po pa pb po pb dummy}
set pm_out     [dict create pa vpg pb nb po vref_raw]
set col_pitch  22.0
set jog        10.715
set row_y      [list 0.0 -6.6 -13.2]
set cas_y      -20.5
set join_y     [dict create pb -16.75 po -17.75]
set cas_dx     8.0
set track_y    [dict create vpg [expr {$cas_y + 1.2}] nb $cas_y vref_raw [expr {$cas_y - 1.2}]]
set vpc_y      [expr {$cas_y - $cas_gate_y}]

set pm_ring_x1 $block_x
set pm_col0    [expr {$pm_ring_x1 + 1.2 + $jog + 0.115}]
set pm_ring_x2 [expr {$pm_col0 + 7 * $col_pitch + $jog + 0.115 + 1.2}]
set pm_ring_y2 [expr {$mir_half_h + 1.0}]
set pm_ring_y1 [expr {$vpc_y - 1.4}]

set c 0
foreach role $pm_columns {
    set xc [expr {$pm_col0 + $c * $col_pitch}]
    # devices; the series joins alternate between the column's sides
    place $mirror_cell  $xc [lindex $row_y 0]
    place $mirror_cell  $xc [lindex $row_y 1]
    place $mirror_cell  $xc [lindex $row_y 2]
    place $cascode_cell [expr {$xc + $cas_dx}] $cas_y
    if {$role eq "dummy"} {
        # all terminals on vdda through one sheet up to the ring
        paint_rect m1 [expr {$xc - 10.3}] [expr {$cas_y - 2.6}] [expr {$xc + 10.3}] $pm_ring_y2
        incr c
        continue
    }
    set y0 [lindex $row_y 0]
    set y1 [lindex $row_y 1]
    set y2 [lindex $row_y 2]
    # vdda: first source up to the ring
    hwire m1 [expr {$xc - $jog - 0.115}] [expr {$xc - $mir_col}] $y0 0.2
    vwire m1 [expr {$xc - $jog}] $y0 $pm_ring_y2 0.115
    # first to second device, right side
    hwire m1 [expr {$xc + $mir_col}] [expr {$xc + $jog + 0.115}] $y0 0.2
    vwire m1 [expr {$xc + $jog}] $y0 $y1 0.115
    hwire m1 [expr {$xc + $mir_col}] [expr {$xc + $jog + 0.115}] $y1 0.2
    # second to third device, left side
    hwire m1 [expr {$xc - $jog - 0.115}] [expr {$xc - $mir_col}] $y1 0.2
    vwire m1 [expr {$xc - $jog}] $y1 $y2 0.115
    hwire m1 [expr {$xc - $jog - 0.115}] [expr {$xc - $mir_col}] $y2 0.2
    # third device to the cascode source, right side
    hwire m1 [expr {$xc + $mir_col}] [expr {$xc + $jog + 0.115}] $y2 0.2
    vwire m1 [expr {$xc + $jog}] $y2 $cas_y 0.115
    hwire m1 [expr {$xc + $cas_dx + $cas_col}] [expr {$xc + $jog + 0.115}] $cas_y 0.2
    # gates of the three devices joined down the column centre
    vwire m1 $xc [expr {$y0 - $mir_gate_y}] [expr {$y1 + $mir_gate_y}] 0.3
    vwire m1 $xc [expr {$y1 - $mir_gate_y}] [expr {$y2 + $mir_gate_y}] 0.3
    # vpg: top gate strap up to the gate track
    via1 $xc [expr {$y0 + $mir_gate_y}]
    # pb and po: parallel units joined on their own tracks
    if {[dict exists $join_y $role]} {
        via1 [expr {$xc + $jog}] [dict get $join_y $role]
    }
    # cascode drain to its output track
    set net [dict get $pm_out $role]
    set dx [expr {$xc + $cas_dx - $cas_col}]
    via1 $dx [dict get $track_y $net]
    incr c
}

# output tracks and the vpc line across the active columns
set first_x [expr {$pm_col0 + $col_pitch}]
set last_x  [expr {$pm_col0 + 6 * $col_pitch}]
foreach net {vpg nb vref_raw} {
    hwire m2 $first_x [expr {$last_x + $cas_dx}] [dict get $track_y $net]
    to_spine $net $first_x [dict get $track_y $net]
}
hwire m2 $first_x $last_x $mir_gate_y
to_spine vpg $first_x $mir_gate_y
foreach role {pb po} {
    set xs {}
    set c 0
    foreach r $pm_columns {
        if {$r eq $role} { lappend xs [expr {$pm_col0 + $c * $col_pitch + $jog}] }
        incr c
    }
    hwire m2 [lindex $xs 0] [lindex $xs end] [dict get $join_y $role]
}
hwire m1 [expr {$first_x + $cas_dx - 0.48}] [expr {$last_x + $cas_dx + 0.48}] $vpc_y 0.115
via1 [expr {$first_x + $cas_dx}] $vpc_y
to_spine vpc [expr {$first_x + $cas_dx}] $vpc_y

# n-well, tap ring on vdda
paint_rect nwell [expr {$pm_ring_x1 - 0.6}] [expr {$pm_ring_y1 - 0.6}] \
    [expr {$pm_ring_x2 + 0.6}] [expr {$pm_ring_y2 + 0.6}]
tap_ring mvnsub $pm_ring_x1 $pm_ring_y1 $pm_ring_x2 $pm_ring_y2
via1 $pm_ring_x1 0.0
to_spine vdda $pm_ring_x1 0.0

# channel tracks under the block
set k 0
foreach net {r1t vref_raw vbe e1 vss} {
    set channel_y($net) [expr {$pm_ring_y1 - 0.6 - 1.2 - 0.9 * $k}]
    set channel_x($net) -1e9
    incr k
}
set channel_bottom $channel_y(vss)

# ----------------------------------------------------------------------------
# NMOS pair, 12 : 4
# ----------------------------------------------------------------------------
# Four rows of one-finger devices, D A A B A D and its mirror image in the
# order a b b a: A the Q1-side diodes, B the R1-side devices, D dummies. The
# mirror in x and in y puts the 3 : 1 groups on one centroid.

set nm_rows    [list {D A A B A D} {D A B A A D} {D A B A A D} {D A A B A D}]
set nm_pitch   [expr {2 * $nmos_half_h + 1.2}]
set nm_ring_y2 [expr {$channel_bottom - 1.2}]
set nm_ring_x1 $block_x
set nm_gap     1.0
set nm_x {}
for {set k 0} {$k < 6} {incr k} {
    lappend nm_x [expr {$nm_ring_x1 + 1.0 + $nmos_half_w + $k * (2 * $nmos_half_w + $nm_gap)}]
}
set nm_ring_x2 [expr {[lindex $nm_x end] + $nmos_half_w + 1.0}]
set nm_ring_y1 [expr {$nm_ring_y2 - 2.0 - 4 * $nm_pitch + 1.2}]

set r 0
foreach row $nm_rows {
    set yr [expr {$nm_ring_y2 - 1.0 - $nmos_half_h - $r * $nm_pitch}]
    set tr [dict create nb [expr {$yr + 1.8}] vpg [expr {$yr + 0.6}] \
                r1t [expr {$yr - 0.6}] e1 [expr {$yr - 1.8}]]
    foreach u $row xd $nm_x {
        place $single_cell $xd $yr
        switch $u {
            D {
                paint_rect m1 [expr {$xd - 5.3}] [expr {$yr - 2.95}] [expr {$xd + 5.3}] [expr {$yr + 2.95}]
            }
            A {
                via1 [expr {$xd - $nmos_col}] [dict get $tr e1]
                via1 [expr {$xd + $nmos_col}] [dict get $tr nb]
            }
            B {
                via1 [expr {$xd - $nmos_col}] [dict get $tr vpg]
                via1 [expr {$xd + $nmos_col}] [dict get $tr r1t]
            }
        }
    }
    # dummies to the ring sides
    hwire m1 $nm_ring_x1 [lindex $nm_x 0] $yr 0.5
    hwire m1 [lindex $nm_x end] $nm_ring_x2 $yr 0.5
    # gate line over the top straps of the active devices, on nb
    set gx1 [expr {[lindex $nm_x 1] - $nmos_half_w + 0.31}]
    set gx2 [expr {[lindex $nm_x 4] + $nmos_half_w - 0.31}]
    hwire m1 $gx1 $gx2 [expr {$yr + $nmos_gate_y}] 0.115
    set vx [lindex $nm_x 1]
    via1 $vx [expr {$yr + $nmos_gate_y}]
    vwire m2 $vx [expr {$yr + $nmos_gate_y}] [dict get $tr nb]
    # tracks along the row to the spine
    set tx2 [expr {[lindex $nm_x 4] + $nmos_col}]
    foreach net {nb vpg r1t e1} {
        hwire m2 $nm_ring_x1 $tx2 [dict get $tr $net]
        to_spine $net $nm_ring_x1 [dict get $tr $net]
    }
    incr r
}
tap_ring mvpsub $nm_ring_x1 $nm_ring_y1 $nm_ring_x2 $nm_ring_y2
via1 $nm_ring_x1 [expr {($nm_ring_y1 + $nm_ring_y2) / 2.0}]
to_spine vss $nm_ring_x1 [expr {($nm_ring_y1 + $nm_ring_y2) / 2.0}]

# ----------------------------------------------------------------------------
# R1 and R2 array
# ----------------------------------------------------------------------------
# 34 units from one generator array: two dummies at each end, then 30 live
# slots with R1 at slots 2 6 10 15 19 23 27. An odd R1 count on an even row
# can't share R2's centroid exactly; this choice leaves 0.09 of a pitch.

set res_slots_r1 {2 6 10 15 19 23 27}
set r1_units {}
set r2_units {}
for {set s 0} {$s < 30} {incr s} {
    if {[lsearch -exact $res_slots_r1 $s] >= 0} {
        lappend r1_units [expr {$s + 2}]
    } else {
        lappend r2_units [expr {$s + 2}]
    }
}

# series links: entry at the top of the first unit, then alternate ends
# link list items: side, net, x of first end, x of second end or {}
set links {}
proc chain_links {units entry exit prefix} {
    global links
    set n [llength $units]
    lappend links [list top $entry [lindex $units 0] {}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
        lappend links [list $side ${prefix}$k [lindex $units $k] [lindex $units [expr {$k + 1}]]]
    }
    set side [expr {($n - 1) % 2 == 0 ? "bottom" : "top"}]
    lappend links [list $side $exit [lindex $units end] {}]
}
chain_links $r1_units r1t e2 r1_
chain_links $r2_units vref_raw vbe r2_

# tracks by side: first free track whose last use ends left of this one
foreach side {top bottom} {
    set items {}
    foreach l $links {
        if {[lindex $l 0] ne $side} continue
        set a [lindex $l 2]
        set b [lindex $l 3]
        if {$b eq {} && $side eq "top"} {
            lappend items [list -10 $a $l]
        } elseif {$b eq {}} {
            lappend items [list $a 100 $l]
        } else {
            lappend items [list [expr {min($a, $b)}] [expr {max($a, $b)}] $l]
        }
    }
    set items [lsort -integer -index 0 $items]
    set ends {}
    foreach it $items {
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] >= [lindex $it 0]} { incr t }
        if {$t == [llength $ends]} { lappend ends [lindex $it 1] } else { lset ends $t [lindex $it 1] }
        lappend track_of($side) [list $t [lindex $it 2]]
    }
    set n_tracks($side) [llength $ends]
}

set res_track_pitch 0.9
set res_y [expr {$channel_bottom - 1.2 - $res_ring_y - $n_tracks(top) * $res_track_pitch}]
set res_x [expr {$nm_ring_x2 + 4.5 + $res_ring_x}]
place $resistor_cell $res_x $res_y
set ring_l [expr {$res_x - $res_ring_x}]
set ring_r [expr {$res_x + $res_ring_x}]

# climbs to the channel on the left, vertical lines to the bipolar array on
# the right
set exit_x [dict create r1t [expr {$ring_l - 1.0}] vref_raw [expr {$ring_l - 2.2}] \
                vss [expr {$ring_l - 3.4}]]
set k 0
foreach net {vbe e2 e1 vss} {
    set line_x($net)  [expr {$ring_r + 1.5 + 1.2 * $k}]
    set line_lo($net) 1e9
    set line_hi($net) -1e9
    incr k
}

# metal2 from x to the vertical line of net at height y
proc to_line {net x y} {
    global line_x line_lo line_hi
    hwire m2 $x [expr {$line_x($net) + 0.2}] $y
    via2 $line_x($net) $y
    set line_lo($net) [expr {min($line_lo($net), $y)}]
    set line_hi($net) [expr {max($line_hi($net), $y)}]
}

proc unit_x {pos} {
    global res_x res_pitch
    return [expr {$res_x + ($pos - 16.5) * $res_pitch}]
}

foreach side {top bottom} {
    set sgn [expr {$side eq "top" ? 1 : -1}]
    foreach tl $track_of($side) {
        lassign $tl t l
        lassign $l s net a b
        set yt [expr {$res_y + $sgn * ($res_ring_y + ($t + 1) * $res_track_pitch)}]
        foreach pos [list $a $b] {
            if {$pos eq {}} continue
            set xu [unit_x $pos]
            vwire m1 $xu [expr {$res_y + $sgn * ($res_pad_top - 0.2)}] $yt 0.15
            via1 $xu $yt
        }
        if {$b eq {} && $side eq "top"} {
            set xe [dict get $exit_x $net]
            hwire m2 $xe [unit_x $a] $yt
            to_channel $net $xe $yt
        } elseif {$b eq {}} {
            to_line $net [unit_x $a] $yt
        } else {
            hwire m2 [unit_x $a] [unit_x $b] $yt
        }
    }
}

# dummies and ring on vss
foreach xr [list $ring_l $ring_r] {
    paint_rect viali [expr {$xr - 0.085}] [expr {$res_y - 9.5}] [expr {$xr + 0.085}] [expr {$res_y + 9.5}]
    paint_rect m1    [expr {$xr - 0.145}] [expr {$res_y - 9.6}] [expr {$xr + 0.145}] [expr {$res_y + 9.6}]
}
foreach sgn {1 -1} {
    set yp [expr {$res_y + $sgn * $res_pad_y}]
    hwire m1 $ring_l [expr {[unit_x 1] + 0.295}] $yp 0.4
    hwire m1 [expr {[unit_x 32] - 0.295}] $ring_r $yp 0.4
}
via1 $ring_l [expr {$res_y + 5.0}]
hwire m2 [dict get $exit_x vss] $ring_l [expr {$res_y + 5.0}]
to_channel vss [dict get $exit_x vss] [expr {$res_y + 5.0}]

# ----------------------------------------------------------------------------
# Bipolar array, 5 x 5
# ----------------------------------------------------------------------------
# Q1 at the centre, the eight Q2 round it, a ring of dummies outside. Q3 takes
# the lower left corner of the dummy ring: the live 3 x 3 keeps its centroid
# and the same neighbours on every side, and Q3's emitter leaves the array in
# one short track.

set pnp_pitch 6.7
set pnp_guard 1.0
set pnp_x0    [expr {$line_x(vss) + 1.5 + $pnp_guard}]
set pnp_y0    [expr {$channel_bottom - 1.2 - $pnp_guard - 4 * $pnp_pitch - $pnp_size}]
set pnp_role  [dict create]
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        if {$r == 2 && $c == 2} {
            dict set pnp_role $c,$r q1
        } elseif {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 3} {
            dict set pnp_role $c,$r q2
        } elseif {$r == 0 && $c == 0} {
            dict set pnp_role $c,$r q3
        } else {
            dict set pnp_role $c,$r dummy
        }
    }
}

for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$pnp_x0 + $c * $pnp_pitch}]
        set y [expr {$pnp_y0 + $r * $pnp_pitch}]
        place $pnp_cell $x $y
        # base ring strapped to the collector ring
        paint_rect li [expr {$x + 0.5}] [expr {$y + 2.0}] [expr {$x + 1.0}] [expr {$y + 4.7}]
        if {[dict get $pnp_role $c,$r] eq "dummy"} {
            # emitter strapped to the base ring
            paint_rect li [expr {$x + 1.2}] [expr {$y + 2.0}] [expr {$x + 1.7}] [expr {$y + 4.7}]
        }
    }
}
# collector rings joined in local interconnect across the gaps and to the
# guard ring
set ax1 [expr {$pnp_x0 - $pnp_guard}]
set ay1 [expr {$pnp_y0 - $pnp_guard}]
set ax2 [expr {$pnp_x0 + 4 * $pnp_pitch + $pnp_size + $pnp_guard}]
set ay2 [expr {$pnp_y0 + 4 * $pnp_pitch + $pnp_size + $pnp_guard}]
for {set k 0} {$k <= 5} {incr k} {
    set bx [expr {$pnp_x0 + $k * $pnp_pitch}]
    set by [expr {$pnp_y0 + $k * $pnp_pitch}]
    set lx1 [expr {$k == 0 ? $ax1 : $bx - 0.6}]
    set lx2 [expr {$k == 5 ? $ax2 : $bx + 0.6}]
    set ly1 [expr {$k == 0 ? $ay1 : $by - 0.6}]
    set ly2 [expr {$k == 5 ? $ay2 : $by + 0.6}]
    paint_rect li $lx1 $ay1 $lx2 $ay2
    paint_rect li $ax1 $ly1 $ax2 $ly2
    # tap across the joint between cells: the two collector taps stand
    # 0.26 um apart, under both the tap and the implant spacing
    if {$k > 0 && $k < 5} {
        paint_rect psd [expr {$bx - 0.2}] [expr {$pnp_y0 + 0.13}] [expr {$bx + 0.2}] [expr {$pnp_y0 + 5 * $pnp_pitch - 0.13}]
        paint_rect psd [expr {$pnp_x0 + 0.13}] [expr {$by - 0.2}] [expr {$pnp_x0 + 5 * $pnp_pitch - 0.13}] [expr {$by + 0.2}]
    }
}
tap_ring psub $ax1 $ay1 $ax2 $ay2
via1 $ax1 [expr {$pnp_y0 + 2 * $pnp_pitch + $pnp_centre}]
to_line vss $ax1 [expr {$pnp_y0 + 2 * $pnp_pitch + $pnp_centre}]

# emitters: rows 1 and 3 on e2, row 2 on e2 above and e1 below, Q3 on row 0
proc emitter {c r} {
    global pnp_x0 pnp_y0 pnp_pitch pnp_centre
    return [list [expr {$pnp_x0 + $c * $pnp_pitch + $pnp_centre}] \
                 [expr {$pnp_y0 + $r * $pnp_pitch + $pnp_centre}]]
}
foreach r {1 3} {
    lassign [emitter 3 $r] xe ye
    foreach c {1 2 3} { via1 [lindex [emitter $c $r] 0] $ye }
    hwire m2 $ax1 $xe $ye
    to_line e2 $ax1 $ye
}
lassign [emitter 3 2] xe ye
set ye2 [expr {$ye + 0.8}]
set ye1 [expr {$ye - 0.8}]
foreach c {1 3} { via1 [lindex [emitter $c 2] 0] $ye2 }
hwire m2 $ax1 $xe $ye2
to_line e2 $ax1 $ye2
lassign [emitter 2 2] xq1 yq1
via1 $xq1 $ye1
hwire m2 $ax1 $xq1 $ye1
to_line e1 $ax1 $ye1
lassign [emitter 0 0] xq3 yq3
via1 $xq3 $yq3
hwire m2 $ax1 $xq3 $yq3
to_line vbe $ax1 $yq3

# ----------------------------------------------------------------------------
# Vertical lines, channel, spine and port labels
# ----------------------------------------------------------------------------

foreach net {vbe e2 e1 vss} {
    set x $line_x($net)
    vwire m3 $x [expr {$line_lo($net) - 0.25}] [expr {$line_hi($net) + 0.25}] 0.25
    if {[info exists channel_y($net)]} {
        to_channel $net $x $line_hi($net)
    }
}
rect [expr {$line_x(e2) - 0.2}] [expr {$line_hi(e2) - 0.2}] [expr {$line_x(e2) + 0.2}] [expr {$line_hi(e2) + 0.2}]
label e2 c m3

foreach net [array names channel_y] {
    hwire m2 $block_x $channel_x($net) $channel_y($net)
    to_spine $net $block_x $channel_y($net)
}

set port_index 1
foreach net $spine_nets {
    set x $spine_x($net)
    vwire m3 $x [expr {$spine_lo($net) - 0.25}] [expr {$spine_hi($net) + 0.25}] 0.25
    rect [expr {$x - 0.2}] [expr {$spine_hi($net) - 0.2}] [expr {$x + 0.2}] [expr {$spine_hi($net) + 0.2}]
    label $net c m3
    if {[lsearch -exact {vdda vss vpg vpc vref_raw vbe} $net] >= 0} {
        port make $port_index
        incr port_index
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Magic reports eight CIF errors on HVI, where parent and child disagree
# over the abutted 5 V devices. They concern its hierarchical output only,
# and the GDS written here passes KLayout's and Magic's DRC in sign-off.
write_leaf pufref_core
