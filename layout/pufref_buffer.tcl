# ============================================================================
# pufref_buffer.tcl  Draws the reference buffer leaf from kit generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pufref_buffer.tcl
# Writes build/layout/pufref_buffer.gds. Units are um on the 5 nm grid.

source layout/draw.tcl

# metal1 up to metal3
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Terminal offsets below are those of the kit generator's drawing for these
# sizes. A cell drawn without its lower gate contacts (botc 0) sits off
# centre, so its offsets are taken from the bottom of its diffusion.

set pair_cell      [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                        w 20 l 4 nf 10 guard 0]
set load_cell      [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                        w 12 l 8 nf 4 guard 0 botc 0]
set load_dummy     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                        w 12 l 4 nf 1 guard 0 botc 0]
set output_cell    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                        w 6 l 2 nf 10 guard 0 botc 0]
set source_cell    [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                        w 0.76 l 6 nf 12 guard 0 botc 0]
set tail_cas_cell  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                        w 2 l 1 nf 4 guard 0 botc 0]
set out_cas_cell   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                        w 2.5 l 1 nf 4 guard 0 botc 0]
set resistor_cell  [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
                        w 0.69 l 15 nx 6 guard 1]
# the generator stops at 30 um a side unless its limits are raised
set cap_cell       [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                        w 42 l 42 wmax 42 lmax 42]

open_leaf pufref_buffer

# finger pitch, first column and first finger from the origin, gate strap
#                  pitch   column0   finger0   strap y   strap half
set geom(pair)   {4.29     -21.45    -19.305   10.32     1.98}
set geom(load)   {8.29     -16.58    -12.435   6.12      3.98}
set geom(output) {2.29     -11.45    -10.305   3.12      0.98}
set geom(source) {6.29     -37.74    -34.595   0.52      2.98}
set geom(cas)    {1.29     -2.58     -1.935    0.0       0.48}

# diffusion half widths
set pair_half_w      21.595
set pair_half_h      10.0
set load_half_w      16.725
set dummy_half_w     2.29
set source_half_w    37.885
set cas_half_w       2.725
# diffusion bottoms below the origin of the botc 0 cells
set load_bottom      6.155
set output_bottom    3.155
set source_bottom    0.56
set tail_cas_bottom  1.18
set out_cas_bottom   1.43
# outer edges of the cells beyond the diffusion
set cell_margin      0.185
set cell_top         [dict create load 6.305 output 3.305]
set cell_low         [dict create load 6.34  output 3.34]
# cascode gate straps above their diffusion bottom
set tail_cas_gate    2.32
set out_cas_gate     2.82
# resistor array turned by 90 degrees: unit pitch, pad and ring
set res_pitch        1.17
set res_pad_x        8.5
set res_pad_inner    7.445
set res_ring_x       10.145
set res_ring_y       3.835
# capacitor plates from its origin, metal3 bottom and metal4 top
set cap_m3_left      21.93
set cap_m3_low       21.2
set cap_m4_low       20.805

proc column_x {kind x0 j} {
    global geom
    return [expr {$x0 + [lindex $geom($kind) 1] + $j * [lindex $geom($kind) 0]}]
}
proc finger_x {kind x0 k} {
    global geom
    return [expr {$x0 + [lindex $geom($kind) 2] + $k * [lindex $geom($kind) 0]}]
}

# Metal1 from a gate strap to the outer column beside its finger, for a
# dummy finger or a diode. The strap and the column stand 0.05 apart.
proc strap_to_column {kind x0 k j y_strap side} {
    set xc [column_x $kind $x0 $j]
    set xf [finger_x $kind $x0 $k]
    set sgn [expr {$side eq "top" ? 1 : -1}]
    set y_out [expr {$y_strap + $sgn * 0.115}]
    set y_in  [expr {$y_strap - $sgn * 0.52}]
    paint_rect m1 [expr {min($xc, $xf) - 0.115}] [expr {min($y_in, $y_out)}] \
        [expr {max($xc, $xf) + 0.115}] [expr {max($y_in, $y_out)}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The pair sits over the NMOS block at the left, the capacitor with Rz under
# it at the right, and the PMOS row of vdda devices runs along the top. Each
# group joins its columns on metal2 straps. Nets between groups drop on
# metal3, and every port leaves on a stub at the left edge.

set group_x       24.6
set nmos_ring_y1  1.0
set output_y      [expr {$nmos_ring_y1 + 1.0 + [dict get $cell_low output]}]
set load_y        [expr {$output_y + [dict get $cell_top output] + 1.5 + [dict get $cell_low load]}]
set nmos_ring_y2  [expr {$load_y + [dict get $cell_top load] + 1.0}]
set pair_ring_y1  [expr {$nmos_ring_y2 + 2.5}]
set pair_y        [expr {$pair_ring_y1 + $pair_half_h + 1.505}]
set pair_ring_y2  [expr {$pair_y + $pair_half_h + 1.505}]

set res_x         61.0
set res_y         [expr {$nmos_ring_y1 + $res_ring_y}]
set cap_x         [expr {51.5 + $cap_m3_left}]
set cap_y         [expr {$res_y + $res_ring_y + 2.8 + $cap_m3_low}]
set riser_x       50.0

set top_ring_y1   [expr {$cap_y + $cap_m3_low + 0.9}]
set row_y         [expr {$top_ring_y1 + 1.6}]
set line_y        [expr {$row_y + 3.6}]
set top_ring_y2   [expr {$row_y + 4.6}]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# One row of ten w=20 fingers in the order D A A B B B B A A D: A the two
# inp devices, B the two inn devices, each device two fingers about its
# drain, D dummies. ABBA puts both sides on one centroid, the sources are
# shared between sides, and the dummies share the tail diffusion at the
# row ends.

set pair_columns  {tail tail stage1 tail mirror tail mirror tail stage1 tail tail}
set pair_track    [dict create tail 4.0 stage1 -2.0 mirror -4.0]
set pair_ring_x1  [expr {$group_x - $pair_half_w - $cell_margin - 1.2}]
set pair_ring_x2  [expr {$group_x + $pair_half_w + $cell_margin + 1.2}]
set strap_y       [lindex $geom(pair) 3]

place $pair_cell $group_x $pair_y

# sources and drains on their straps
set j 0
foreach net $pair_columns {
    via1 [column_x pair $group_x $j] [expr {$pair_y + [dict get $pair_track $net]}]
    incr j
}
hwire m2 $pair_ring_x1 $pair_ring_x2 [expr {$pair_y + [dict get $pair_track tail]}]
foreach net {stage1 mirror} {
    set js [lsearch -all -exact $pair_columns $net]
    hwire m2 [column_x pair $group_x [lindex $js 0]] [column_x pair $group_x [lindex $js end]] \
        [expr {$pair_y + [dict get $pair_track $net]}]
}

# dummy gates to the outer columns, top and bottom
foreach {k j} {0 0 9 10} {
    foreach side {top bottom} {
        set ys [expr {$side eq "top" ? $pair_y + $strap_y : $pair_y - $strap_y}]
        strap_to_column pair $group_x $k $j $ys $side
    }
}

# inn on the lower straps of the B fingers, inp on the upper straps of the A
# fingers, each A pair bridged in metal1 and the two joined on metal2
set half [lindex $geom(pair) 4]
hwire m1 [expr {[finger_x pair $group_x 3] - $half}] [expr {[finger_x pair $group_x 6] + $half}] \
    [expr {$pair_y - $strap_y}] 0.115
foreach {k1 k2} {1 2 7 8} {
    hwire m1 [expr {[finger_x pair $group_x $k1] - $half}] [expr {[finger_x pair $group_x $k2] + $half}] \
        [expr {$pair_y + $strap_y}] 0.115
}
set inp_y [expr {$pair_y + $strap_y}]
set inn_y [expr {$pair_y - $strap_y}]
set inn_x [expr {$group_x - 8.0}]
via1 [column_x pair $group_x 2] $inp_y
via1 [column_x pair $group_x 8] $inp_y
hwire m2 0.0 [column_x pair $group_x 8] $inp_y
via1 $inn_x $inn_y
hwire m2 0.0 $inn_x $inn_y

# n-well of its own on tail, ring strapped to the tail track
paint_rect nwell [expr {$pair_ring_x1 - 0.6}] [expr {$pair_ring_y1 - 0.6}] \
    [expr {$pair_ring_x2 + 0.6}] [expr {$pair_ring_y2 + 0.6}]
tap_ring mvnsub $pair_ring_x1 $pair_ring_y1 $pair_ring_x2 $pair_ring_y2
via1 $pair_ring_x1 [expr {$pair_y + [dict get $pair_track tail]}]
via1 $pair_ring_x2 [expr {$pair_y + [dict get $pair_track tail]}]

# ----------------------------------------------------------------------------
# Mirror load and output units
# ----------------------------------------------------------------------------
# Load: four w=12 fingers in the order A B B A, A the diode xload1 and B
# xload2, so the two share one centroid and their sources. A dummy of the
# same width, with a shorter gate, stands at each end. Output: the ten units
# as one row of ten fingers, drains and sources alternating, all on one gate
# line.

set dummy_dx      [expr {$load_half_w + 1.0 + $dummy_half_w}]
set nmos_ring_x1  [expr {$group_x - $dummy_dx - $dummy_half_w - $cell_margin - 1.2}]
set nmos_ring_x2  [expr {$group_x + $dummy_dx + $dummy_half_w + $cell_margin + 1.2}]
set load_vss_y    [expr {$load_y - 3.0}]
set load_gate_y   [expr {$load_y + [lindex $geom(load) 3]}]
set output_out_y  [expr {$output_y + 0.8}]
set output_gate_y [expr {$output_y + [lindex $geom(output) 3]}]

place $load_cell $group_x $load_y
foreach sgn {-1 1} {
    set xd [expr {$group_x + $sgn * $dummy_dx}]
    place $load_dummy $xd $load_y
    # every terminal on vss through one sheet out to the ring
    paint_rect m1 [expr {$xd - $dummy_half_w - 0.01}] [expr {$load_y - $load_bottom}] \
        [expr {$xd + $dummy_half_w + 0.01}] [expr {$load_gate_y + 0.115}]
    hwire m1 [expr {$sgn < 0 ? $nmos_ring_x1 : $nmos_ring_x2}] $xd $load_y 0.5
}

# gates on mirror, the A fingers' outer columns up to the joined straps
set half [lindex $geom(load) 4]
hwire m1 [expr {[finger_x load $group_x 0] - $half}] [expr {[finger_x load $group_x 3] + $half}] \
    $load_gate_y 0.115
strap_to_column load $group_x 0 0 $load_gate_y top
strap_to_column load $group_x 3 4 $load_gate_y top

# sources to the ring sides, stage1 drain
foreach j {1 3} { via1 [column_x load $group_x $j] $load_vss_y }
hwire m2 0.0 $nmos_ring_x2 $load_vss_y
via1 $nmos_ring_x1 $load_vss_y
via1 $nmos_ring_x2 $load_vss_y
via12 $group_x $load_y

# output units: sources down to the ring, drains on the out strap
place $output_cell $group_x $output_y
for {set j 0} {$j <= 10} {incr j} {
    set xc [column_x output $group_x $j]
    if {$j % 2 == 0} {
        vwire m1 $xc $nmos_ring_y1 [expr {$output_y - $output_bottom}] 0.115
    } else {
        via1 $xc $output_out_y
    }
}
hwire m2 0.0 $riser_x $output_out_y
set half [lindex $geom(output) 4]
hwire m1 [expr {[finger_x output $group_x 0] - $half}] [expr {[finger_x output $group_x 9] + $half}] \
    $output_gate_y 0.115
# the via sits over a finger, clear of the drain column under the centre line
via1 [finger_x output $group_x 5] $output_gate_y
via2 $group_x $output_gate_y

tap_ring mvpsub $nmos_ring_x1 $nmos_ring_y1 $nmos_ring_x2 $nmos_ring_y2

# ----------------------------------------------------------------------------
# Pair to load drops
# ----------------------------------------------------------------------------

# stage1 down the centre line, past the load drain to the output gates
set stage1_top [expr {$pair_y + [dict get $pair_track stage1]}]
via2 $group_x $stage1_top
vwire m3 $group_x $output_gate_y $stage1_top 0.25

# mirror to the load's gate line
set mirror_x [column_x pair $group_x 4]
set mirror_top [expr {$pair_y + [dict get $pair_track mirror]}]
via2 $mirror_x $mirror_top
via12 $mirror_x $load_gate_y
vwire m3 $mirror_x $load_gate_y $mirror_top 0.25

# ----------------------------------------------------------------------------
# PMOS row on vdda
# ----------------------------------------------------------------------------
# One diffusion of twelve w=0.76 fingers on vpg: the tail pair xtail2 and
# xtail1, then the ten source units in the order a b b a a b b a a b, a on
# vdda and b on srcout. Columns between a and b finger are srcmid. The
# tail cascode stands at the left end and the output cascode at the right,
# four fingers each on vpc.

set source_columns {tailcas tailmid vdda srcmid srcout srcmid vdda srcmid srcout srcmid vdda srcmid srcout}
set top_ring_x1    1.0
set tail_cas_x     [expr {$top_ring_x1 + 1.2 + $cas_half_w + $cell_margin}]
set source_x       [expr {$tail_cas_x + $cas_half_w + 1.0 + $source_half_w}]
set out_cas_x      [expr {$source_x + $source_half_w + 1.0 + $cas_half_w}]
set top_ring_x2    [expr {$out_cas_x + $cas_half_w + $cell_margin + 1.2}]
set column_mid_y   [expr {$row_y + 0.38}]
set srcmid_y       [expr {$top_ring_y1 + 0.9}]
set source_gate_y  [expr {$row_y + $source_bottom + [lindex $geom(source) 3]}]

place $tail_cas_cell $tail_cas_x [expr {$row_y + $tail_cas_bottom}]
place $source_cell   $source_x   [expr {$row_y + $source_bottom}]
place $out_cas_cell  $out_cas_x  [expr {$row_y + $out_cas_bottom}]

# source row columns by net
set j 0
set srcout_x {}
foreach net $source_columns {
    set xc [column_x source $source_x $j]
    switch $net {
        vdda   { vwire m1 $xc $top_ring_y1 $row_y 0.115 }
        srcmid {
            via1 $xc $column_mid_y
            vwire m2 $xc $srcmid_y $column_mid_y
        }
        srcout {
            via1 $xc $column_mid_y
            vwire m2 $xc $column_mid_y $line_y
            lappend srcout_x $xc
        }
        tailcas { via1 $xc $column_mid_y }
    }
    incr j
}
set first_mid [column_x source $source_x 3]
set last_mid  [column_x source $source_x 11]
hwire m2 [expr {$first_mid - 0.16}] [expr {$last_mid + 0.16}] $srcmid_y
set half [lindex $geom(source) 4]
hwire m1 [expr {[finger_x source $source_x 0] - $half}] [expr {[finger_x source $source_x 11] + $half}] \
    $source_gate_y 0.115

# vpg up from the first finger's strap, then left to its port
set vpg_x [finger_x source $source_x 0]
via1 $vpg_x $source_gate_y
vwire m2 $vpg_x $source_gate_y $line_y
hwire m2 0.0 [expr {$vpg_x + 0.16}] $line_y

# tail cascode: tailcas columns to the row's first column, tail columns
# joined and dropped to the pair's tail track
set tail_join_y [expr {$row_y + 1.5}]
foreach j {0 2 4} { via1 [column_x cas $tail_cas_x $j] $column_mid_y }
hwire m2 [column_x cas $tail_cas_x 0] [column_x source $source_x 0] $column_mid_y
foreach j {1 3} { via1 [column_x cas $tail_cas_x $j] $tail_join_y }
hwire m2 [column_x cas $tail_cas_x 1] [column_x cas $tail_cas_x 3] $tail_join_y
set tail_top [expr {$pair_y + [dict get $pair_track tail]}]
via2 $tail_cas_x $tail_join_y
via2 $tail_cas_x $tail_top
vwire m3 $tail_cas_x $tail_top $tail_join_y 0.25

# output cascode: srcout columns up to the srcout line, out columns joined
# and dropped onto the capacitor's bottom plate
set out_join_y [expr {$row_y + 0.4}]
set srcout_top [expr {$row_y + 2.2}]
foreach j {0 2 4} {
    set xc [column_x cas $out_cas_x $j]
    via1 $xc $srcout_top
    vwire m2 $xc $srcout_top $line_y
    lappend srcout_x $xc
}
hwire m2 [expr {[lindex $srcout_x 0] - 0.16}] [expr {[lindex $srcout_x end] + 0.16}] $line_y
foreach j {1 3} { via1 [column_x cas $out_cas_x $j] $out_join_y }
hwire m2 [column_x cas $out_cas_x 1] [column_x cas $out_cas_x 3] $out_join_y
via2 $out_cas_x $out_join_y
vwire m3 $out_cas_x [expr {$cap_y + $cap_m3_low - 1.0}] $out_join_y 0.25

# vpc: both cascodes' straps joined and up to one metal3 line
set half [lindex $geom(cas) 4]
foreach {xc yg} [list $tail_cas_x [expr {$row_y + $tail_cas_gate}] \
                     $out_cas_x  [expr {$row_y + $out_cas_gate}]] {
    hwire m1 [expr {[finger_x cas $xc 0] - $half}] [expr {[finger_x cas $xc 3] + $half}] $yg 0.115
    set xg [finger_x cas $xc 1]
    via12 $xg $yg
    vwire m3 $xg $yg $line_y 0.15
}
hwire m3 0.0 [expr {[finger_x cas $out_cas_x 1] + 0.15}] $line_y 0.15

# n-well, tap ring on vdda
paint_rect nwell [expr {$top_ring_x1 - 0.6}] [expr {$top_ring_y1 - 0.6}] \
    [expr {$top_ring_x2 + 0.6}] [expr {$top_ring_y2 + 0.6}]
tap_ring mvnsub $top_ring_x1 $top_ring_y1 $top_ring_x2 $top_ring_y2
set vdda_y [expr {$top_ring_y1 + 0.8}]
via1 $top_ring_x1 $vdda_y
hwire m2 0.0 $top_ring_x1 $vdda_y

# ----------------------------------------------------------------------------
# Rz
# ----------------------------------------------------------------------------
# Six units of one generator array turned to lie along x: a dummy at each
# end, and the four live units in series between them. stage1 enters at the
# top live unit and zero leaves at the bottom one, both at the left end.

place $resistor_cell $res_x $res_y 90

proc unit_y {slot} {
    global res_y res_pitch
    return [expr {$res_y + ($slot - 2.5) * $res_pitch}]
}
set res_left  [expr {$res_x - $res_pad_x}]
set res_right [expr {$res_x + $res_pad_x}]
set ring_l    [expr {$res_x - $res_ring_x}]
set ring_r    [expr {$res_x + $res_ring_x}]
set ring_b    [expr {$res_y - $res_ring_y}]
set ring_t    [expr {$res_y + $res_ring_y}]

# links: 4 to 3 right, 3 to 2 left, 2 to 1 right
foreach {a b xe} [list 4 3 $res_right 3 2 $res_left 2 1 $res_right] {
    paint_rect m1 [expr {$xe - 0.8}] [expr {[unit_y $b] - 0.295}] [expr {$xe + 0.8}] [expr {[unit_y $a] + 0.295}]
}

# dummies and ring on vss
foreach slot {0 5} {
    hwire m1 $ring_l [expr {$res_x - $res_pad_inner}] [unit_y $slot] 0.295
    hwire m1 [expr {$res_x + $res_pad_inner}] $ring_r [unit_y $slot] 0.295
}
foreach xr [list $ring_l $ring_r] {
    paint_rect viali [expr {$xr - 0.085}] [expr {$ring_b + 0.4}] [expr {$xr + 0.085}] [expr {$ring_t - 0.4}]
    vwire m1 $xr [expr {$ring_b - 0.145}] [expr {$ring_t + 0.145}] 0.145
}
foreach yr [list $ring_b $ring_t] {
    paint_rect viali [expr {$ring_l + 0.4}] [expr {$yr - 0.085}] [expr {$ring_r - 0.4}] [expr {$yr + 0.085}]
    hwire m1 [expr {$ring_l - 0.145}] [expr {$ring_r + 0.145}] $yr 0.145
}
hwire m1 $nmos_ring_x2 $ring_l $res_y 0.145

# stage1 from the output gate line
set stage1_y [unit_y 4]
hwire m2 $group_x $res_left $output_gate_y
vwire m2 $res_left $stage1_y $output_gate_y
via1 $res_left $stage1_y

# zero up to the top plate on metal4
set zero_y [unit_y 1]
via12 $res_left $zero_y
via3 $res_left $zero_y
vwire m4 $res_left $zero_y [expr {$cap_y - $cap_m4_low + 1.0}] 0.2

# ----------------------------------------------------------------------------
# Miller capacitor
# ----------------------------------------------------------------------------
# The metal3 bottom plate is on out, the low-impedance side, so its
# parasitic to the substrate loads the driven node. The top plate is zero.

place $cap_cell $cap_x $cap_y
set plate_x1 [expr {$cap_x - $cap_m3_left}]
set join_y   [expr {$cap_y - $cap_m3_low + 2.0}]
via2 $riser_x $output_out_y
vwire m3 $riser_x $output_out_y $join_y 0.25
hwire m3 $riser_x [expr {$plate_x1 + 0.5}] $join_y 0.25

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc pin {net layer x y} {
    rect [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    label $net c $layer
}

set port_index 1
foreach {net layer y} [list vdda m2 $vdda_y  vss m2 $load_vss_y  vpg m2 $line_y \
                           vpc m3 $line_y  inp m2 $inp_y  inn m2 $inn_y  out m2 $output_out_y] {
    pin $net $layer 0.2 $y
    port make $port_index
    incr port_index
}
pin stage1 m3 $group_x [expr {$stage1_top - 3.0}]
pin mirror m3 $mirror_x [expr {$mirror_top - 3.0}]
pin tail   m3 $tail_cas_x [expr {$tail_top + 3.0}]
pin zero   m4 $res_left [expr {$zero_y + 3.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Magic reports one CIF error on HVI, where parent and child disagree along
# the foot of the NMOS ring. It concerns its hierarchical output only, and
# the GDS written here passes KLayout's and Magic's DRC in sign-off.
write_leaf pufref_buffer
