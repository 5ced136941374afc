# ============================================================================
# pufref_testmux.tcl  Draws the test multiplexer leaf from kit generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pufref_testmux.tcl
# Writes build/layout/pufref_testmux.gds. Units are um on the 5 nm grid.

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Terminal offsets below are those of the kit generator's drawing for these
# sizes, with the device centred on its origin.

proc pfet {w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf 1 guard 0]
}
proc nfet {w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w $w l $l nf 1 guard 0]
}
proc mim {s} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $s l $s]
}

set p_bias    [pfet 3 20]
set p_unit    [pfet 5 20]
set p_long    [pfet 0.42 20]
set p_latch   [pfet 0.42 8]
set p_switch  [pfet 0.42 1]
set p_inv     [pfet 1 0.5]
set p_gate    [pfet 1 2]
set p_cas     [pfet 4 1]
set n_bias    [nfet 2.5 16]
set n_diode   [nfet 1 16]
set n_inv     [nfet 0.42 0.5]
set n_pair    [nfet 2 1]
set n_pull    [nfet 0.42 20]
set n_switch  [nfet 0.42 1]
set n_sink    [nfet 3 20]
set n_sinkb   [nfet 1 20]
set n_gate    [nfet 1 2]
set c5        [mim 5]
set c6        [mim 6]
set c8        [mim 8]
set pnp_cell  sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

open_leaf pufref_testmux

# capacitors: metal3 plate half size, top plate metal4 centre from the
# origin, and the bottom plate's free margin between the MIM and its
# metal4 strip
set plate  [dict create c5 {3.43 2.7} c6 {3.93 3.2} c8 {4.93 4.2}]
set top_dx -0.73
set margin [dict create c5 2.35 c6 2.85 c8 3.85]
# pnp cell size and emitter centre
set pnp_size   6.7
set pnp_centre 3.35

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Three columns at a 23.2 um pitch, one a channel: VBE, VREF_RAW, current.
# The PMOS well runs across the top: local bias at its foot, then the slow
# driver, latches, pull-ups and the I0 replica at the top. The NMOS band
# runs along the bottom with the presets and reservoirs over it on metal3
# and metal4. The transmission gates, the diode switch and the VBE replica
# pnp stand at the left edge, the side that faces the reference.
#
# Channel plan: one metal3 track a net between the two bands and over the
# local bias row, whose gates are all vpm. Every device reaches its track by
# a vertical metal2 drop at an x of its own: PMOS drops come down, NMOS
# drops come up, and the capacitor top plates come up on metal4. The tracks
# stop short of the VREF_RAW gate, and none runs over a vpg or vpc gate.

set cx0   27.0
set pitch 23.2
set cx    [list $cx0 [expr {$cx0 + $pitch}] [expr {$cx0 + 2 * $pitch}]]
set ring_l 0.6
set ring_r [expr {[lindex $cx 2] + 10.895 + 1.0}]
set xln    [expr {$cx0 - 11.6}]

# NMOS band rows, bottom up: xbias_n, the sinks and xbias_nd, the pull-downs,
# a vss rail, the input row; the sel lines run between the sinks and the
# pull-downs, clear of the input row's up-drops
set n_ring_y1 0.6
set n_ring_y2 15.7
set y_bn   3.31
set y_n3   6.38
set y_nd   7.0
set y_n2   9.5
set y_rail 10.8
set y_n1   12.9
set y_sel  8.8

# PMOS band rows, bottom up: the local bias's diode and copy, the slow
# driver's two rows, latches, pull-ups, replica. Every gate from the bias
# rows to the pull-ups is vpm, so the tracks lie over vpm gates only, and
# the replica's vpg gates stand at the top, away from every switching net.
# The well stands 2 um over the vddl wells of the input row.
set p_ring_y1 17.8
set y_pd  [expr {$p_ring_y1 + 1.0 + 2.005}]
set y_pb  [expr {$y_pd + 4.81}]
set y_sa  [expr {$y_pb + 2.005 + 0.8 + 0.715}]
set y_sb  [expr {$y_sa + 2.23}]
set y_lat [expr {$y_sb + 2.23}]
set y_pu  [expr {$y_lat + 2.23}]
set y_rep [expr {$y_pu + 0.715 + 0.8 + 3.005}]
set p_ring_y2 [expr {$y_rep + 3.005 + 1.0}]

# tracks, bottom up, 0.8 um apart so that pads on neighbouring tracks clear.
# The three nets that close the transmission gates run lowest, under the
# well's edge, side by side and clear of every net that rises with vdda. On
# a ramp, and with vddl absent, nothing drives them until the local bias
# reaches the pulls and sinks about 100 us later, so they hold low by their
# presets against their coupling alone. Between en_vref_n and en_iref_n,
# en_vref rose to 0.74 V and its NMOS gate leaked VREF_RAW onto the test pin.
set track_nets {en_vref en_vbe en_iref lat_vref vddl vdda lat_vref_n en_vbe_n \
                    en_iref_n en_vref_n}
set k 0
foreach net $track_nets {
    set track_y($net)  [expr {17.0 + 0.8 * $k}]
    set track_lo($net) 1e9
    set track_hi($net) -1e9
    incr k
}
proc reach {net x} {
    set ::track_lo($net) [expr {min($::track_lo($net), $x)}]
    set ::track_hi($net) [expr {max($::track_hi($net), $x)}]
}

# from a terminal at (x, y) straight to the track of net
proc drop {net x y} {
    via1 $x $y
    set yt $::track_y($net)
    vwire m2 $x $y $yt
    via2 $x $yt
    reach $net $x
}
# a metal2 point already drawn, to its track
proc drop2 {net x y} {
    set yt $::track_y($net)
    vwire m2 $x $y $yt
    via2 $x $yt
    reach $net $x
}

# ----------------------------------------------------------------------------
# Level shifter, common part
# ----------------------------------------------------------------------------
# The part the three channels share, one drawing: input inverter (the PMOS
# in a vddl well of its own), input pair, cross-coupled latch and the two
# off pulls. Drawn about the column centre x0; nets names the channel's
# nets (sel seln en enn). Returns the x of the input device's source,
# which the channel ties to its interlock or to vss, and of the sel pin.

proc shifter {x0 nets} {
    global p_latch p_long n_inv n_pair n_pull p_inv y_lat y_pu y_n1 y_n2 y_rail y_sel
    lassign $nets sel seln en enn

    # cross-coupled pair, sources outside and drains inside
    set xl [expr {$x0 - 5.25}]
    set xr [expr {$x0 + 5.25}]
    place $p_latch $xl $y_lat
    place $p_latch $xr $y_lat
    # pull-up, source left, drain right
    place $p_long $x0 $y_pu

    # en: right drain to the left gate over the top strap
    via1 [expr {$x0 + 1.105}] $y_lat
    vwire m2 [expr {$x0 + 1.105}] $y_lat [expr {$y_lat + 0.53}]
    hwire m2 [expr {$x0 - 3.0}] [expr {$x0 + 1.105}] [expr {$y_lat + 0.53}]
    drop $en [expr {$x0 - 3.0}] [expr {$y_lat + 0.53}]
    # enn: left drain to the right gate under the bottom strap, the pull-up
    # drain joined on the way down
    via1 [expr {$x0 - 1.105}] $y_lat
    vwire m2 [expr {$x0 - 1.105}] [expr {$y_lat - 0.53}] $y_lat
    hwire m2 [expr {$x0 - 1.105}] [expr {$x0 + 3.0}] [expr {$y_lat - 0.53}]
    via1 [expr {$x0 + 3.0}] [expr {$y_lat - 0.53}]
    hwire m1 [expr {$x0 + 3.0}] [expr {$x0 + 10.145}] $y_pu 0.115
    drop $enn [expr {$x0 + 3.0}] $y_pu
    # vdda: the pull-up source joins the left source, both drop, and the
    # right source drops
    hwire m1 [expr {$x0 - 10.83}] [expr {$x0 - 10.145}] $y_pu 0.115
    vwire m1 [expr {$x0 - 10.715}] $y_lat $y_pu 0.115
    hwire m1 [expr {$x0 - 10.83}] [expr {$x0 - 9.395}] $y_lat 0.115
    drop vdda [expr {$x0 - 10.715}] $y_lat
    drop vdda [expr {$x0 + 9.395}] $y_lat

    # input row: inverter NMOS, input pair
    set xi  [expr {$x0 - 5.55}]
    set xof [expr {$x0 - 3.75}]
    set xon [expr {$x0 - 1.4}]
    place $n_inv  $xi  $y_n1
    place $n_pair $xof $y_n1
    place $n_pair $xon $y_n1
    # pull-down under the row, drain left
    place $n_pull $x0 $y_n2

    # inverter PMOS in its vddl well, ring on vddl
    set xp [expr {$x0 - 8.9}]
    place $p_inv $xp $y_n1
    paint_rect nwell [expr {$xp - 1.925}] [expr {$y_n1 - 2.205}] [expr {$xp + 1.925}] [expr {$y_n1 + 2.205}]
    tap_ring mvnsub [expr {$xp - 1.325}] [expr {$y_n1 - 1.605}] [expr {$xp + 1.325}] [expr {$y_n1 + 1.605}]
    hwire m1 [expr {$xp - 1.325}] [expr {$xp - 0.395}] $y_n1 0.115
    via1 [expr {$x0 - 8.6}] [expr {$y_n1 + 1.605}]
    drop2 vddl [expr {$x0 - 8.6}] [expr {$y_n1 + 1.605}]

    # seln: inverter drains, then the off device's gate over its top strap
    via1 [expr {$xp + 0.395}] $y_n1
    via1 [expr {$xi - 0.395}] $y_n1
    hwire m2 [expr {$xp + 0.395}] [expr {$xi - 0.395}] $y_n1
    vwire m2 [expr {$xi - 0.395}] $y_n1 [expr {$y_n1 + 1.275}]
    hwire m2 [expr {$xi - 0.395}] $xof [expr {$y_n1 + 1.275}]
    via1 $xof [expr {$y_n1 + 1.275}]

    # sel: the three gates from below, on a line at the pull-downs' foot,
    # down to its pin on the cell's bottom edge
    via1 $xp  [expr {$y_n1 - 0.82}]
    via1 $xi  [expr {$y_n1 - 0.485}]
    via1 $xon [expr {$y_n1 - 1.275}]
    vwire m2 $xp  $y_sel [expr {$y_n1 - 0.82}]
    vwire m2 $xi  $y_sel [expr {$y_n1 - 0.485}]
    vwire m2 $xon $y_sel [expr {$y_n1 - 1.275}]
    hwire m2 $xp $xon $y_sel
    set xs [expr {$x0 - 6.5}]
    vwire m2 $xs 0.3 $y_sel

    # vss: inverter and off device sources to the rail under the row
    hwire m1 [expr {$xi + 0.395}] [expr {$xof - 0.645}] $y_n1 0.115
    vwire m1 [expr {$xof - 1.025}] $y_rail $y_n1 0.115
    # pull-down: source to the rail, drain up to en
    hwire m1 [expr {$x0 + 10.145}] [expr {$x0 + 10.83}] $y_n2 0.115
    vwire m1 [expr {$x0 + 10.715}] $y_n2 $y_rail 0.115
    drop $en [expr {$x0 - 10.145}] $y_n2

    # input pair drains
    drop $en  [expr {$xof + 0.645}] $y_n1
    drop $enn [expr {$xon - 0.645}] $y_n1

    return [list [expr {$xon + 0.645}] $xs]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

set channels {vbe ref cur}
set ch_nets [dict create \
    vbe {sel_vbe  sel_vbe_n  en_vbe   en_vbe_n} \
    ref {sel_vref sel_vref_n lat_vref lat_vref_n} \
    cur {sel_iref sel_iref_n en_iref  en_iref_n}]

set sel_x [dict create]
foreach ch $channels x0 $cx {
    lassign [shifter $x0 [dict get $ch_nets $ch]] src_x xs
    dict set sel_x $ch $xs
    if {$ch eq "ref"} {
        # no interlock: the input device's source straight to the rail
        hwire m1 $src_x [expr {$src_x + 0.57}] $y_n1 0.115
        vwire m1 [expr {$src_x + 0.57}] $y_rail $y_n1 0.115
    } else {
        # interlock beside the input device, as wide; gate on en_vref_n
        set xk [expr {$x0 + 0.535}]
        place $n_pair $xk $y_n1
        hwire m1 $src_x [expr {$xk - 0.645}] $y_n1 0.115
        hwire m1 [expr {$xk + 0.645}] [expr {$xk + 1.215}] $y_n1 0.115
        vwire m1 [expr {$xk + 1.215}] $y_rail $y_n1 0.115
        drop en_vref_n $xk [expr {$y_n1 + 1.275}]
    }
}

# vss rail between the input row and the pull-downs, across the band
hwire m1 $xln $ring_r $y_rail 0.115

# vnm: pull-down gates on one line over their lower straps
hwire m1 [expr {[lindex $cx 0] - 9.98}] [expr {[lindex $cx 2] + 9.98}] [expr {$y_n2 - 0.485}] 0.115

# ----------------------------------------------------------------------------
# VREF_RAW channel: slow driver
# ----------------------------------------------------------------------------
# Two long PMOS in series and a switch for each gate drive, in the two rows
# over the local bias; the sinks in the NMOS band's lower row, their
# switches beside the input pair.

lassign $cx c0 c1 c2
# en_vref side in the lower row, en_vref_n side in the upper
foreach {y x_sw out ctl} [list $y_sa [expr {$c2 - 8.5}] en_vref lat_vref_n \
                              $y_sb [expr {$c2 - 5.0}] en_vref_n lat_vref] {
    place $p_long $c0 $y
    place $p_long $c1 $y
    place $p_switch $x_sw $y
    hwire m1 $ring_l [expr {$c0 - 10.145}] $y 0.115
    hwire m1 [expr {$c0 + 10.145}] [expr {$c1 - 10.145}] $y 0.115
    hwire m1 [expr {$c1 + 10.145}] [expr {$x_sw - 0.645}] $y 0.115
    drop $out [expr {$x_sw + 0.645}] $y
    drop $ctl $x_sw [expr {$y - 0.53}]
}

# sinks: ref_dn under the VREF_RAW column, refb_dn under the current column,
# their top straps on the vnm line of the pull-downs
place $n_sink  $c1 $y_n3
place $n_sinkb $c2 [expr {$y_n3 + 1.0}]
set y_sinks [expr {$y_n3 + 1.775}]
hwire m1 [expr {$c1 - 9.98}] [expr {$c2 + 9.98}] $y_sinks 0.115
vwire m1 [expr {$c1 + 11.6}] $y_sinks [expr {$y_n2 - 0.485}] 0.115
foreach {xd yd} [list $c1 $y_n3 $c2 [expr {$y_n3 + 1.0}]] {
    # source down to the ring's foot
    hwire m1 [expr {$xd - 10.83}] [expr {$xd - 10.145}] $yd 0.115
    vwire m1 [expr {$xd - 10.715}] $n_ring_y1 $yd 0.115
}
# switches beside the input pair: source from the sink, drain to the gate
foreach {xc yd dn_net gate_net out_net} [list $c1 $y_n3 ref_dn lat_vref_n en_vref \
                                         $c2 [expr {$y_n3 + 1.0}] refb_dn lat_vref en_vref_n] {
    set xw [expr {$xc + 4.0}]
    place $n_switch $xw $y_n1
    hwire m1 [expr {$xw - 0.645}] [expr {$xc + 10.145}] $yd 0.115
    via1 [expr {$xw - 0.645}] $yd
    via1 [expr {$xw - 0.645}] $y_n1
    vwire m2 [expr {$xw - 0.645}] $yd $y_n1
    drop $out_net [expr {$xw + 0.645}] $y_n1
    drop $gate_net $xw [expr {$y_n1 + 0.485}]
}

# ----------------------------------------------------------------------------
# Local bias
# ----------------------------------------------------------------------------
# PMOS diode chain in the first row and its copy in the second, each three
# devices in series left to right, the first source of the diode chain down
# to the ring's foot. Every vpm gate of a column joins on a metal1 line down
# the column centre, from the diode chain to the pull-up, which passes
# between the two latch devices; the copy's top straps join the columns.
# The NMOS source and diode stand under the VBE column.

foreach y [list $y_pd $y_pb] {
    foreach x $cx { place $p_bias $x $y }
    hwire m1 [expr {$c0 + 10.145}] [expr {$c1 - 10.145}] $y 0.115
    hwire m1 [expr {$c1 + 10.145}] [expr {$c2 - 10.145}] $y 0.115
}
hwire m1 [expr {$c0 - 10.83}] [expr {$c0 - 10.145}] $y_pd 0.115
vwire m1 [expr {$c0 - 10.715}] $p_ring_y1 $y_pd 0.115
hwire m1 $ring_l [expr {$c0 - 10.145}] $y_pb 0.115
# xbias_pd3 drain onto its own top strap
hwire m1 [expr {$c2 + 5.0}] [expr {$c2 + 10.145}] $y_pd 0.115
vwire m1 [expr {$c2 + 5.0}] $y_pd [expr {$y_pd + 1.82}] 0.115
# gate lines between the rows
foreach x $cx {
    vwire m1 $x [expr {$y_pd + 1.82}] [expr {$y_pb - 1.82}] 0.3
    if {$x == $c2} {
        vwire m1 $x [expr {$y_pb + 1.82}] [expr {$y_pu - 0.53}] 0.3
    } else {
        vwire m1 $x [expr {$y_pb + 1.82}] [expr {$y_sa - 0.53}] 0.3
        vwire m1 $x [expr {$y_sa + 0.53}] [expr {$y_sb - 0.53}] 0.3
        vwire m1 $x [expr {$y_sb + 0.53}] [expr {$y_pu - 0.53}] 0.3
    }
}
hwire m1 [expr {$c0 - 9.98}] [expr {$c2 + 9.98}] [expr {$y_pb + 1.82}] 0.115

# vnm: xbias_p3 drain down to the pull-down gate line
set x_vnm [expr {$c2 + 7.0}]
hwire m1 $x_vnm [expr {$c2 + 10.145}] $y_pb 0.115
via1 $x_vnm $y_pb
vwire m2 $x_vnm [expr {$y_n2 - 0.485}] $y_pb
via1 $x_vnm [expr {$y_n2 - 0.485}]

# NMOS source xbias_n and diode xbias_nd under the VBE column. The source
# stands lowest and right of the VBE sel pin line, so no sel line passes
# over the vng gate; the sel line under the pull-downs passes over the
# diode, on vnm.
set x_bn [expr {$c0 + 3.1}]
place $n_bias  $x_bn $y_bn
place $n_diode $c0   $y_nd
hwire m1 $xln [expr {$x_bn - 8.145}] $y_bn 0.115
hwire m1 $xln [expr {$c0 - 8.145}] $y_nd 0.115
# vpm: from the VBE pull-up's lower strap down to xbias_n's drain and the
# reservoir below it
set x_vpm [expr {$c0 + 5.0}]
set y_b   3.2
via1 $x_vpm [expr {$y_pu - 0.53}]
hwire m1 $x_vpm [expr {$x_bn + 8.145}] $y_bn 0.115
via1 $x_vpm $y_bn
vwire m2 $x_vpm $y_b [expr {$y_pu - 0.53}]
# vng: gate down to its pin
set x_vng [expr {$c0 - 3.0}]
via1 $x_vng [expr {$y_bn - 1.525}]
vwire m2 $x_vng 0.3 [expr {$y_bn - 1.525}]
# xbias_nd: drain onto its top strap, the strap up to the vnm line
paint_rect m1 [expr {$c0 + 7.9}] [expr {$y_nd + 0.66}] [expr {$c0 + 8.26}] [expr {$y_nd + 0.89}]
paint_rect m1 [expr {$c0 + 8.03}] [expr {$y_nd + 0.3}] [expr {$c0 + 8.26}] [expr {$y_nd + 0.89}]
set x_nd [expr {$c0 + 3.0}]
via1 $x_nd [expr {$y_nd + 0.775}]
via1 $x_nd [expr {$y_n2 - 0.485}]
vwire m2 $x_nd [expr {$y_nd + 0.775}] [expr {$y_n2 - 0.485}]

# ----------------------------------------------------------------------------
# I0 replica
# ----------------------------------------------------------------------------
# Three core units in the top row, one orientation, the core's: right to
# left, source on the right and drain on the left of each, then the cascode
# at the row's left end. Gates on the joined top straps. vpg and vpc leave
# on metal3 to the left edge across the empty top of the gate column.

set x_cas [expr {$c0 - 12.15}]
set y_cas $y_rep
foreach x $cx { place $p_unit $x $y_rep }
place $p_cas $x_cas $y_cas
hwire m1 [expr {$c2 + 10.145}] $ring_r $y_rep 0.115
hwire m1 [expr {$c1 + 10.145}] [expr {$c2 - 10.145}] $y_rep 0.115
hwire m1 [expr {$c0 + 10.145}] [expr {$c1 - 10.145}] $y_rep 0.115
hwire m1 [expr {$x_cas + 0.645}] [expr {$c0 - 10.145}] $y_rep 0.115
hwire m1 [expr {$c0 - 9.98}] [expr {$c2 + 9.98}] [expr {$y_rep + 2.82}] 0.115
set y_vpg [expr {$y_rep + 2.82}]
set y_vpc [expr {$y_cas - 2.32}]
via1 [expr {$c0 - 9.5}] $y_vpg
via2 [expr {$c0 - 9.5}] $y_vpg
hwire m3 0.25 [expr {$c0 - 9.5}] $y_vpg 0.15
via1 $x_cas $y_vpc
via2 $x_cas $y_vpc
hwire m3 0.25 $x_cas $y_vpc 0.15

# ----------------------------------------------------------------------------
# Transmission gates, diode switch and the VBE replica pnp
# ----------------------------------------------------------------------------
# Lanes from the left edge: VREF_RAW, VBE, diode switch, current. Each gate
# pair stands as NMOS under the PMOS across the foot of the PMOS well. The
# VREF_RAW lane is first, so its signal column is the cell's edge column
# and no track reaches it; its NMOS gate takes en_vref from below the row.

set x_ref 3.1
set x_vbe 6.1
set x_dsw 9.1
set x_cur 12.7
set y_tn  13.74
set y_tp  [expr {$p_ring_y1 + 1.0 + 1.005}]
foreach x [list $x_ref $x_vbe $x_cur] {
    place $p_gate $x $y_tp
    place $n_gate $x $y_tn
}
place $n_gate $x_dsw $y_tn

# test: VREF_RAW right and VBE left columns joined, current right column;
# all on a metal3 line between the rows
foreach y [list $y_tn $y_tp] {
    hwire m1 [expr {$x_ref + 1.145}] [expr {$x_vbe - 1.145}] $y 0.115
}
foreach x [list [expr {$x_ref + 1.145}] [expr {$x_cur + 1.145}]] {
    via1 $x $y_tn
    via1 $x $y_tp
    vwire m2 $x $y_tn $y_tp
    via2 $x 16.2
}
hwire m3 [expr {$x_ref + 1.145}] [expr {$x_cur + 1.145}] 16.2 0.15

# vbe_copy: VBE right and diode switch left columns, down to the pnp
hwire m1 [expr {$x_vbe + 1.145}] [expr {$x_dsw - 1.145}] $y_tn 0.115
set x_vc [expr {$x_vbe + 1.145}]
via1 $x_vc $y_tn
via1 $x_vc $y_tp
vwire m2 $x_vc 10.5 $y_tp

# rep_out: diode switch right and current left columns, up to the cascode
hwire m1 [expr {$x_dsw + 1.145}] [expr {$x_cur - 1.145}] $y_tn 0.115
set x_ro [expr {$x_cur - 1.145}]
via1 $x_ro $y_tn
via1 $x_ro $y_tp
via1 $x_ro [expr {$y_cas - 1.5}]
vwire m2 $x_ro $y_tn [expr {$y_cas - 1.5}]
hwire m1 $x_ro [expr {$x_cas - 0.645}] [expr {$y_cas - 1.5}] 0.115

# gates from their tracks
drop en_vbe    [expr {$x_vbe - 0.6}] [expr {$y_tn + 0.775}]
drop en_vbe_n  [expr {$x_vbe + 0.6}] [expr {$y_tp + 0.82}]
drop en_iref_n $x_dsw [expr {$y_tn + 0.775}]
drop en_iref   [expr {$x_cur - 0.6}] [expr {$y_tn + 0.775}]
drop en_iref_n [expr {$x_cur + 0.6}] [expr {$y_tp + 0.82}]
drop en_vref_n [expr {$x_ref + 0.6}] [expr {$y_tp + 0.82}]
# en_vref under the row from the VREF_RAW NMOS lower strap
set y_under 12.3
vwire m1 $x_ref $y_under [expr {$y_tn - 0.775}] 0.115
hwire m1 $x_ref 10.9 $y_under 0.115
drop en_vref 10.9 $y_under

# VREF_RAW: left columns of both devices, one short metal2 line, with a
# vss line on each side tied to the ring under it
set x_vr [expr {$x_ref - 1.145}]
via1 $x_vr $y_tn
via1 $x_vr $y_tp
vwire m2 $x_vr $y_tn $y_tp
foreach x [list [expr {$x_vr - 0.6}] [expr {$x_vr + 0.6}]] {
    vwire m2 $x [expr {$y_tn - 0.6}] [expr {$y_tp + 0.6}]
    via1 $x $n_ring_y2
}

# VBE replica pnp, drawn as Q3: base ring strapped to the collector ring,
# collector rings joined to a guard ring 1.0 um out, emitter at the centre
set pnp_x 1.6
set pnp_y 1.6
place $pnp_cell $pnp_x $pnp_y
paint_rect li [expr {$pnp_x + 0.5}] [expr {$pnp_y + 2.0}] [expr {$pnp_x + 1.0}] [expr {$pnp_y + 4.7}]
set ax1 [expr {$pnp_x - 1.0}]
set ay1 [expr {$pnp_y - 1.0}]
set ax2 [expr {$pnp_x + $pnp_size + 1.0}]
set ay2 [expr {$pnp_y + $pnp_size + 1.0}]
foreach k {0 1} {
    set bx [expr {$pnp_x + $k * $pnp_size}]
    set by [expr {$pnp_y + $k * $pnp_size}]
    set lx1 [expr {$k == 0 ? $ax1 : $bx - 0.6}]
    set lx2 [expr {$k == 1 ? $ax2 : $bx + 0.6}]
    set ly1 [expr {$k == 0 ? $ay1 : $by - 0.6}]
    set ly2 [expr {$k == 1 ? $ay2 : $by + 0.6}]
    paint_rect li $lx1 $ay1 $lx2 $ay2
    paint_rect li $ax1 $ly1 $ax2 $ly2
}
tap_ring psub $ax1 $ay1 $ax2 $ay2
set pnp_ex [expr {$pnp_x + $pnp_centre}]
set pnp_ey [expr {$pnp_y + $pnp_centre}]
via1 $pnp_ex $pnp_ey
vwire m2 $pnp_ex $pnp_ey 10.5
hwire m2 [expr {$pnp_ex - 0.16}] [expr {$x_vc + 0.16}] 10.5
# guard ring to the NMOS band's ring
hwire m1 $ax2 $xln 5.0 0.145

# ----------------------------------------------------------------------------
# Presets and reservoirs
# ----------------------------------------------------------------------------
# Over the NMOS band. Each top plate is the schematic's first terminal; the
# metal3 bottom plate is on the supply side. Row A over the pull-downs:
# each channel's pair, the vdda-side one on the left. Row B below: the bias
# reservoirs under the VBE column, the VREF_RAW gate presets under its own.
# Top plates of row A rise on metal4 to their tracks; those of row B leave
# on the left through a metal3 pad and rise on metal2. Bottom plates reach
# vss through the rail or the ring's foot, vdda through the vdda track.

set y_a 11.3
set y_b 3.2

# row A: name cell x top-net bottom-net
set row_a [list \
    vbe_enb c8 [expr {$c0 - 5.2}] en_vbe_n   vdda \
    vbe_en  c8 [expr {$c0 + 6.45}] en_vbe     vss \
    ref_latb c6 [expr {$c1 - 4.2}] lat_vref_n vdda \
    ref_lat c6 [expr {$c1 + 7.45}] lat_vref   vss \
    cur_enb c8 [expr {$c2 - 5.2}] en_iref_n  vdda \
    cur_en  c8 [expr {$c2 + 6.45}] en_iref    vss]
foreach {name cell x top bot} $row_a {
    place [set $cell] $x $y_a
    lassign [dict get $plate $cell] hw hh
    # top plate up to its track on metal4
    set xt [expr {$x + $top_dx}]
    set yt $track_y($top)
    vwire m4 $xt [expr {$y_a + $hh - 0.6}] $yt 0.3
    via3 $xt $yt
    reach $top $xt
    # bottom plate
    set xm [expr {$x + [dict get $margin $cell]}]
    if {$bot eq "vss"} {
        via2 $xm $y_rail
        via1 $xm $y_rail
    } else {
        set yv [expr {$y_a + $hh - 0.5}]
        via2 $xm $yv
        drop2 vdda $xm $yv
    }
}

# row B: name cell x top-net bottom-net
set row_b [list \
    dec_vnm c5 [expr {$c0 - 4.0}] vnm       vss \
    dec_vpm c5 [expr {$c0 + 8.89}] vpm      vdda \
    ref_en  c6 [expr {$c1 - 4.0}] en_vref   vss \
    ref_enb c5 [expr {$c1 + 5.9}] en_vref_n vdda]
foreach {name cell x top bot} $row_b {
    place [set $cell] $x $y_b
    lassign [dict get $plate $cell] hw hh
    # top plate out to a pad on the left
    set xp [expr {$x - $hw - 1.5}]
    paint_rect m4 [expr {$xp - 0.2}] [expr {$y_b - 0.3}] [expr {$x - 2.8}] [expr {$y_b + 0.3}]
    via3 $xp $y_b
    via2 $xp $y_b
    switch $top {
        vnm {
            hwire m2 $xp [expr {$c0 - 7.5}] $y_b
            vwire m2 [expr {$c0 - 7.5}] $y_b [expr {$y_nd + 0.775}]
            via1 [expr {$c0 - 7.5}] [expr {$y_nd + 0.775}]
        }
        vpm { hwire m2 $xp $x_vpm $y_b }
        default { drop2 $top $xp $y_b }
    }
    set xm [expr {$x + [dict get $margin $cell]}]
    if {$bot eq "vss"} {
        via2 $xm [expr {$y_b - 2.0}]
        vwire m2 $xm $n_ring_y1 [expr {$y_b - 2.0}]
        via1 $xm $n_ring_y1
    } else {
        via2 $xm [expr {$y_b + 2.0}]
        drop2 vdda $xm [expr {$y_b + 2.0}]
    }
}

# ----------------------------------------------------------------------------
# Wells, rings and tracks
# ----------------------------------------------------------------------------

# PMOS well, tap ring on vdda, joined to the vdda track
paint_rect nwell [expr {$ring_l - 0.6}] [expr {$p_ring_y1 - 0.6}] \
    [expr {$ring_r + 0.6}] [expr {$p_ring_y2 + 0.6}]
tap_ring mvnsub $ring_l $p_ring_y1 $ring_r $p_ring_y2
set x_pv [expr {$xln - 0.4}]
via1 $x_pv $p_ring_y1
drop2 vdda $x_pv $p_ring_y1

# NMOS band and gate rings on vss, the block's substrate tie with the pnp's
# guard ring
tap_ring mvpsub $xln $n_ring_y1 $ring_r $n_ring_y2
tap_ring mvpsub $ring_l 11.7 $xln $n_ring_y2

foreach net $track_nets {
    set x1 $track_lo($net)
    set x2 $track_hi($net)
    if {$net eq "vddl"} { set x2 [expr {$ring_r + 0.4}] }
    hwire m3 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $track_y($net) 0.15
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
# The vbe port reaches nothing here: VBE mode reads the replica. It is a
# labelled metal3 pin of its own at the left edge, by the replica pnp.

proc pin {net layer x y} {
    rect [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    label $net c $layer
}

via1 $ring_l 35.0
via1  $ring_l 5.0
paint_rect m3 0.1 10.35 0.9 10.85
set ports [list \
    vdda     m2 $ring_l 35.0 \
    vss      m2 $ring_l 5.0 \
    vddl     m3 [expr {$ring_r + 0.4}] $track_y(vddl) \
    vpg      m3 0.5 $y_vpg \
    vpc      m3 0.5 $y_vpc \
    vng      m2 $x_vng 0.45 \
    vbe      m3 0.5 10.6 \
    vref_raw m2 $x_vr 16.5 \
    test     m3 [expr {$x_cur + 1.145}] 16.2 \
    sel_vbe  m2 [dict get $sel_x vbe] 0.45 \
    sel_vref m2 [dict get $sel_x ref] 0.45 \
    sel_iref m2 [dict get $sel_x cur] 0.45]
set port_index 1
foreach {net layer x y} $ports {
    pin $net $layer $x $y
    port make $port_index
    incr port_index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_leaf pufref_testmux
