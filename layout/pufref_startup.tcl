# ============================================================================
# pufref_startup.tcl  Draws the Pufref start-up leaf from kit generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pufref_startup.tcl
# Writes build/layout/pufref_startup.gds. Units are um on the 5 nm grid.

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Terminal offsets below are those of the kit generator's drawing for these
# sizes, with the device centred on its origin.

set stack_cell   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w 0.42 l 20 nf 1 guard 0]
set cascode_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w 0.42 l 1 nf 1 guard 0]
set release_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w 0.42 l 2 nf 1 guard 0]
set kick_cell    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w 0.42 l 4 nf 1 guard 0]

open_leaf pufref_startup

# stack unit w=0.42 l=20: drain and source columns, gate straps top and bottom
set stk_col      10.145
set stk_jog      10.715
set stk_edge     10.83
set stk_half_h   0.715
set stk_strap    0.53
# cascode w=0.42 l=1
set cas_col      0.645
# NMOS w=0.42 at l=2 and l=4
set rel_col      1.145
set kck_col      2.145
set nm_half_h    0.67
set nm_strap     0.53
set nm_bus_dx    0.7

# A column's neighbours share one gate strap at these pitches, so each
# column has one gate and its units stand 0.55 to 0.64 um apart in diffusion.
set stk_pitch    1.06
set nm_pitch     0.97

# ----------------------------------------------------------------------------
# Column helpers
# ----------------------------------------------------------------------------

# Series chain down a column of stack units, the joins alternating between
# the column's sides. ys lists the units in chain order and side is where
# the first source lies; returns the side of the last drain.
proc stack_chain {cell xc ys side} {
    global stk_col stk_jog
    set n [llength $ys]
    for {set k 0} {$k < $n} {incr k} {
        place $cell $xc [lindex $ys $k]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$side eq "left" ? "right" : "left"}]
        set sgn  [expr {$side eq "left" ? -1 : 1}]
        set ya [lindex $ys $k]
        set yb [lindex $ys [expr {$k + 1}]]
        stack_stub $xc $ya $side
        stack_stub $xc $yb $side
        vwire m1 [expr {$xc + $sgn * $stk_jog}] $ya $yb 0.115
    }
    return [expr {$side eq "left" ? "right" : "left"}]
}

# metal1 from a stack unit's source or drain out to its jog line
proc stack_stub {xc y side} {
    global stk_col stk_jog
    set sgn [expr {$side eq "left" ? -1 : 1}]
    hwire m1 [expr {$xc + $sgn * $stk_col}] [expr {$xc + $sgn * ($stk_jog + 0.115)}] $y 0.2
}

# metal1 from an NMOS unit's source or drain out to the bus line beside it
proc nmos_stub {xc col y side} {
    global nm_bus_dx
    set sgn [expr {$side eq "left" ? -1 : 1}]
    hwire m1 [expr {$xc + $sgn * $col}] [expr {$xc + $sgn * ($col + $nm_bus_dx + 0.115)}] $y 0.2
}

# Diode strap: the drain on the given side joins the unit's lower gate
# strap in metal1, clear of the bus line on that side.
proc nmos_diode {xc col y side} {
    set sgn [expr {$side eq "left" ? -1 : 1}]
    set xo  [expr {$xc + $sgn * ($col + 0.115)}]
    set xi  [expr {$xc + $sgn * ($col - 0.115)}]
    set xs  [expr {$xc + $sgn * ($col - 0.245)}]
    paint_rect m1 [expr {min($xo, $xs)}] [expr {$y - 0.6}] [expr {max($xo, $xs)}] [expr {$y - 0.37}]
    paint_rect m1 [expr {min($xo, $xi)}] [expr {$y - 0.6}] [expr {max($xo, $xi)}] [expr {$y + 0.21}]
}

# ----------------------------------------------------------------------------
# Channel plan
# ----------------------------------------------------------------------------
# One metal3 track a net in a channel between the NMOS ring below and the
# n-well above. Every device group reaches its track by a vertical metal2
# drop, so drops cross the other tracks freely. Ports sit at the left end.

set track_nets  {vss kick sense vpg vpc vnc vdda}
set track_pitch 0.9
set left_x      -0.6

proc drop {net x y} {
    global track_y track_lo track_hi
    vwire m2 $x $y $track_y($net) 0.16
    via2 $x $track_y($net)
    set track_lo($net) [expr {min($track_lo($net), $x)}]
    set track_hi($net) [expr {max($track_hi($net), $x)}]
}

# ----------------------------------------------------------------------------
# NMOS bank
# ----------------------------------------------------------------------------
# Nine bus lines with eight columns between them, each column on one gate
# net. The two release columns (l=2) come first, the sense diode at the
# foot of the first. The l=4 columns on kick follow: the kick diode, whose
# drain bus and gate meet on the kick track, the vpg and vpc injectors and
# the vnc hold. Each drain net's units share the bus between two columns.

set nm_x0      0.0
set nm_y0      2.0

# injector gate net
set inj_gate kick

# kind, gate net, units from the foot up, left and right bus
set columns [list \
    [list rel sense     9 kick vss ] \
    [list rel sense     8 vss  kick] \
    [list kck kick      1 kick vss ] \
    [list kck $inj_gate 3 vss  vpg ] \
    [list kck $inj_gate 2 vpg  vss ] \
    [list kck $inj_gate 2 vss  vpc ] \
    [list kck $inj_gate 2 vpc  vss ] \
    [list kck kick      1 vss  vnc ]]

proc column_half {kind} {
    global rel_col kck_col
    return [expr {$kind eq "rel" ? $rel_col : $kck_col}]
}

# Bus and column centres. The first bus sits 3 um in, which keeps every
# injector gate drop clear of the pull-up's kick drop coming down from the
# n-well: an injector drop under it would join kick to any other gate net.
set x [expr {$nm_x0 + 3.0}]
set bus_x   [list $x]
set bus_net [list [lindex $columns 0 3]]
set col_x   {}
foreach column $columns {
    set half [column_half [lindex $column 0]]
    set x [expr {$x + $half + $nm_bus_dx}]
    lappend col_x $x
    set x [expr {$x + $half + $nm_bus_dx}]
    lappend bus_x $x
    lappend bus_net [lindex $column 4]
}
set nm_ring_x1 $nm_x0
set nm_ring_x2 [expr {[lindex $bus_x end] + 1.5}]

# units; the sense diode's drain joins its gate strap, off the kick bus
set nm_top $nm_y0
foreach column $columns xc $col_x {
    lassign $column kind gate units
    set cell [expr {$kind eq "rel" ? $release_cell : $kick_cell}]
    set half [column_half $kind]
    for {set k 0} {$k < $units} {incr k} {
        set y [expr {$nm_y0 + $k * $nm_pitch}]
        place $cell $xc $y
        nmos_stub $xc $half $y right
        if {$xc == [lindex $col_x 0] && $k == 0} {
            nmos_diode $xc $half $y left
        } else {
            nmos_stub $xc $half $y left
        }
    }
    set nm_top [expr {max($nm_top, $y)}]
}

set nm_ring_y1 [expr {$nm_y0 - $nm_half_h - 1.2}]
set nm_ring_y2 [expr {$nm_top + 0.69 + 1.2}]
tap_ring mvpsub $nm_ring_x1 $nm_ring_y1 $nm_ring_x2 $nm_ring_y2

# channel tracks over the ring
set k 0
foreach net $track_nets {
    set track_y($net)  [expr {$nm_ring_y2 + 1.2 + $k * $track_pitch}]
    set track_lo($net) 1e9
    set track_hi($net) -1e9
    incr k
}

# bus lines: vss down to the ring, the drain buses up to their tracks
set last [expr {[llength $columns] - 1}]
for {set b 0} {$b <= [llength $columns]} {incr b} {
    set net [lindex $bus_net $b]
    set xb  [lindex $bus_x $b]
    set lo  1e9
    set hi  -1e9
    foreach c [list [expr {$b - 1}] $b] {
        if {$c < 0 || $c > $last} { continue }
        set units [lindex $columns $c 2]
        set first [expr {$b == 0 ? 1 : 0}]
        set lo [expr {min($lo, $nm_y0 + $first * $nm_pitch)}]
        set hi [expr {max($hi, $nm_y0 + ($units - 1) * $nm_pitch)}]
    }
    if {$net eq "vss"} {
        vwire m1 $xb $nm_ring_y1 $hi 0.115
    } else {
        set yv [expr {$hi + $nm_strap}]
        vwire m1 $xb $lo $yv 0.115
        via1 $xb $yv
        drop $net $xb $yv
    }
}

# column gates from the top strap
foreach column $columns xc $col_x {
    lassign $column kind gate units
    set yv [expr {$nm_y0 + ($units - 1) * $nm_pitch + $nm_strap}]
    via1 $xc $yv
    drop $gate $xc $yv
}

# ring to its track
via1 0.8 $nm_ring_y2
drop vss 0.8 $nm_ring_y2

# ----------------------------------------------------------------------------
# PMOS stacks
# ----------------------------------------------------------------------------
# Three columns of eight rows in one n-well. The pull-up climbs the first
# column and comes down the second to kick; the sense stack comes down the
# third onto its vpc cascode.

set pm_ring_y1 [expr {$track_y(vdda) + 1.2}]
set pm_y0      [expr {$pm_ring_y1 + $stk_half_h + 1.0}]
set pm_ring_x1 $nm_x0
set col_pitch  22.0
set pm_x1      [expr {$pm_ring_x1 + 1.2 + $stk_edge}]
set pm_x2      [expr {$pm_x1 + $col_pitch}]
set pm_x3      [expr {$pm_x2 + $col_pitch}]
set pm_ring_x2 [expr {$pm_x3 + $stk_edge + 1.2}]

set rows {}
for {set k 0} {$k < 8} {incr k} { lappend rows [expr {$pm_y0 + $k * $stk_pitch}] }
set y_bot [lindex $rows 0]
set y_top [lindex $rows end]
set pm_ring_y2 [expr {$y_top + $stk_half_h + 1.0}]

# pull-up, xpu1 at the foot of the first column
stack_chain $stack_cell $pm_x1 $rows right
stack_stub $pm_x1 $y_bot right
vwire m1 [expr {$pm_x1 + $stk_jog}] $y_bot $pm_ring_y1 0.115
hwire m1 [expr {$pm_x1 + $stk_col}] [expr {$pm_x2 - $stk_col}] $y_top 0.2
stack_chain $stack_cell $pm_x2 [lreverse $rows] left
stack_stub $pm_x2 $y_bot left
via1 [expr {$pm_x2 - $stk_jog}] $y_bot
drop kick [expr {$pm_x2 - $stk_jog}] $y_bot
foreach xc [list $pm_x1 $pm_x2] {
    via1 $xc [expr {$y_bot - $stk_strap}]
    drop vnc $xc [expr {$y_bot - $stk_strap}]
}

# sense stack, xps1 at the head of the third column
set sense_rows [lrange [lreverse $rows] 0 5]
set y_last     [lindex $sense_rows end]
stack_chain $stack_cell $pm_x3 $sense_rows right
hwire m1 [expr {$pm_x3 + $stk_col}] $pm_ring_x2 $y_top 0.2
via1 [expr {$pm_x3 - 5.0}] [expr {$y_last - $stk_strap}]
drop vpg [expr {$pm_x3 - 5.0}] [expr {$y_last - $stk_strap}]

# sense cascode under the stack
set cas_x [expr {$pm_x3 + 8.0}]
set cas_y [expr {$y_last - 1.8}]
place $cascode_cell $cas_x $cas_y
stack_stub $pm_x3 $y_last right
vwire m1 [expr {$pm_x3 + $stk_jog}] $y_last $cas_y 0.115
hwire m1 [expr {$cas_x + $cas_col}] [expr {$pm_x3 + $stk_jog + 0.115}] $cas_y 0.2
hwire m1 [expr {$cas_x - 1.66}] [expr {$cas_x - $cas_col}] $cas_y 0.2
via1 [expr {$cas_x - 1.5}] $cas_y
drop sense [expr {$cas_x - 1.5}] $cas_y
via1 $cas_x [expr {$cas_y - $stk_strap}]
drop vpc $cas_x [expr {$cas_y - $stk_strap}]

# n-well, tap ring on vdda
paint_rect nwell [expr {$pm_ring_x1 - 0.6}] [expr {$pm_ring_y1 - 0.6}] \
    [expr {$pm_ring_x2 + 0.6}] [expr {$pm_ring_y2 + 0.6}]
tap_ring mvnsub $pm_ring_x1 $pm_ring_y1 $pm_ring_x2 $pm_ring_y2
via1 0.8 $pm_ring_y1
drop vdda 0.8 $pm_ring_y1

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------

foreach net $track_nets {
    set y  $track_y($net)
    set x1 [expr {$net in {kick sense} ? $track_lo($net) - 0.25 : $left_x}]
    hwire m3 $x1 [expr {$track_hi($net) + 0.25}] $y 0.15
}

set port_index 1
foreach net {vdda vss vpg vpc vnc kick sense} {
    set y $track_y($net)
    set x [expr {$net in {kick sense} ? $track_lo($net) : $left_x + 0.2}]
    rect [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    label $net c m3
    if {$net ni {kick sense}} {
        port make $port_index
        incr port_index
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Magic reports twelve CIF errors on HVI, where parent and child disagree in
# slivers across the NMOS bank's columns. They concern its hierarchical
# output only, and the GDS written here passes KLayout's and Magic's DRC in
# sign-off.
write_leaf pufref_startup
