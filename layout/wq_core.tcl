# Wader-Quad core layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/wq_core.tcl

source layout/wq_common.tcl

set build build/layout
file mkdir $build
cd $build
load wq_core -silent
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The I half sits at x < 0 and the Q half is its mirror image. Each row drops
# its drains, sources and gates on Metal3 to the trunks of the channel beside it.
set half 86.0
set spine [expr {$half + 2.0}]

# Metal3 link between a net's lower and upper trunk
proc connect {x lower upper} {
    global trunk trunk_metal
    vline metal3 $x $trunk($lower) $trunk($upper)
    via 3 $trunk_metal($lower) $x $trunk($lower)
    via 3 $trunk_metal($upper) $x $trunk($upper)
}

# ----------------------------------------------------------------------------
# Footers: drains up to their ft trunks, sources to vss, gates to en
# ----------------------------------------------------------------------------

set w_foot 5.0
set y 0.5
tie $y [expr {-$half}] $half
set y_foot [expr {$y + 0.25 + 1.3 + $w_foot / 2.0}]
set y_c1 [expr {$y_foot + $w_foot / 2.0 + 1.2}]
tie [expr {$y_c1 - 0.35}] [expr {-$half}] $half
set ft_nets {cs_ft_i cs_ft_q sp_ft_i sp_ft_q sn_ft_i sn_ft_q}
set c1 [list [list en $half]]
foreach net $ft_nets {lappend c1 [list lower_$net 30]}
foreach net $ft_nets {lappend c1 [list $net $half]}
lappend c1 [list nbias $half]
set top_c1 [channel $y_c1 $c1]

# between the tail units' source drops, outside the footers
foreach net $ft_nets x {-21.36 21.36 -24.92 24.92 -28.48 28.48} {
    connect $x lower_$net $net
}

set footers {
    foot_i 16 cs_ft_i -1   cfoot_p_i 4 sp_ft_i -1   cfoot_n_i 4 sn_ft_i -1
    cfoot_n_q 4 sn_ft_q 1  cfoot_p_q 4 sp_ft_q 1    foot_q 16 cs_ft_q 1
}
set widths {}
foreach {name nf net side} $footers {
    lappend widths [expr {$nf * 0.51 + 0.3 + 2.0}]
}
set total [expr [join $widths +]]
set x [expr {-$total / 2.0}]
foreach {name nf net side} $footers width $widths {
    set xc [expr {$x + $width / 2.0}]
    lassign [mos $name sg13_lv_nmos $w_foot 0.13 $nf $xc $y_foot down up up $side] \
        ux uy dx dy gx gy
    to_trunk $ux $uy lower_$net
    to_trunk $gx $gy en
    # sources straight down to the tie strip under the row
    via 1 2 $dx $dy
    rect metal1 [expr {$dx - 0.2}] 0.5 [expr {$dx + 0.2}] $dy
    set x [expr {$x + $width}]
}

# ----------------------------------------------------------------------------
# Tail units: 48 of w = 10 um, each group's centroid at x = 0 and the Q
# groups the mirror image of the I groups
# ----------------------------------------------------------------------------

set w_tail 5.0
set y_tail [expr {$top_c1 + 1.3 + $w_tail / 2.0}]
tie [expr {$top_c1 + 0.35}] [expr {-$half}] $half
set y_c2 [expr {$y_tail + $w_tail / 2.0 + 1.2}]
tie [expr {$y_c2 - 0.35}] [expr {-$half}] $half

set order {
    Pq Nq Tq Ti Ti Tq Ti Pi Ni Tq Tq Tq Ti Ti Tq Pi Ni Ti Ti Ti Tq Tq Pq Nq
    Ni Pi Ti Ti Tq Tq Tq Nq Pq Ti Tq Tq Ti Ti Ti Nq Pq Tq Ti Tq Tq Ti Ni Pi
}
array set tail_drain {Ti cs_i Tq cs_q Pi sp_i Pq sp_q Ni sn_i Nq sn_q}
array set tail_source {Ti cs_ft_i Tq cs_ft_q Pi sp_ft_i Pq sp_ft_q Ni sn_ft_i Nq sn_ft_q}
# Every trunk lies between vss shields, and the nets follow the order in which
# the I-to-Q rotation maps them onto each other (sp_i, sp_q, sn_i, sn_q), so
# that every pair of nets sees the same crossings.
set c2 {{vss 0}}
foreach net {cs_i cs_q sp_i sp_q sn_i sn_q} {lappend c2 [list $net $half] {vss 0}}
set top_c2 [channel $y_c2 $c2]
set far_c2 [expr {$top_c2 - 0.9}]

set n 0
set tail_columns {}
foreach unit $order xc [slots 48 3.56] {
    incr n
    lassign [mos tail$n sg13_lv_nmos $w_tail 0.5 2 $xc $y_tail up down down $xc] \
        ux uy dx dy gx gy
    through $ux $uy $tail_drain($unit) $far_c2
    to_trunk $dx $dy $tail_source($unit)
    to_trunk $gx $gy nbias
    lappend tail_columns $ux
}

# ----------------------------------------------------------------------------
# Trim units: 128 devices of two 0.38 um fingers in two rows above the tails.
# The lower row holds every weight but the 32 units, its drains down to the
# lower sp and sn trunks and its sources up to the footer nets. The upper row
# holds the 32 units and is the lower row mirrored top to bottom: sources down
# to a channel of their own, drains up to the upper sp and sn trunks. The
# gates of a row are on one Metal1 rail that the nbias link reaches at x = 0.
# ----------------------------------------------------------------------------

# Sets: A sp_i, B sn_i, C sp_q, D sn_q. Each entry is a device of the left
# half, from the centre out in slots of 2.4 um: its set and the weights of its
# inner and outer finger (6 is the extra unit). The right half mirrors it with
# I and Q swapped. For 8 and 16 units every set's signed positions sum to
# zero, and the I and Q centroids of the smaller weights lie half a slot from
# the centre at most. The used slots of a row add up to an odd number, so the
# upper row cannot balance exactly: set D's slots sum to one more than set
# B's, which puts the I and Q centroids of the 32 units 0.075 um either side
# of the centre. Slot 12 is left free for the sp, cs and sn links, and slot 34
# holds a dummy.
array set trim_order {
    lower {
        A06 D06 A11 D11 A44 B44 A44 B44 A33 D22 C33 -   D44 C44 D44 A22 B33
        C44 B22 C44 D33 C44 D44 C22 D33 C33 D44 A33 B33 A44 B44 A44 B44
    }
    upper {
        A55 B55 C55 D55 C55 D55 A55 B55 A55 B55 C55 -   D55 C55 D55 A55 B55
        A55 B55 C55 D55 C55 D55 A55 B55 A55 B55 C55 D55 C55 D55 A55 B55
    }
}
array set row_weights {lower {0 1 2 3 4 6} upper {5}}
array set mirror_set {A C B D C A D B}
array set set_drain {A sp_i B sn_i C sp_q D sn_q}
set trim_pitch 2.4
set trim_dummy 34
set link_slot 12
set link_x {sp 28.0 cs 28.8 sn 29.6}
set w_unit 0.38
set unit_gate [expr {$w_unit / 2.0 + 0.22}]

# The kit's source and drain contacts on a finger this narrow leave only
# 0.072 um2 of Metal1 (the rule asks 0.09), so every column gets a pad of
# 0.32 by 0.29 um, 0.185 um clear of the gate straps.
proc finger_pads {first count pitch y} {
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + $k * $pitch}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    }
}

# every device of both rows as {row x set inner outer}, both halves
set trim_devices {}
foreach row {lower upper} {
    set k 0
    foreach entry $trim_order($row) {
        incr k
        if {$entry eq "-"} continue
        lassign [split $entry ""] set inner outer
        set xc [expr {$k * $trim_pitch}]
        lappend trim_devices [list $row [expr {-$xc}] $set $inner $outer] \
            [list $row $xc $mirror_set($set) $inner $outer]
    }
    if {$k != $trim_dummy - 1} {
        error "$row trim order has $k slots, expected [expr {$trim_dummy - 1}]"
    }
}

# Each set must hold 1, 2, 4, 8, 16, 32 and 1 units, and the I and Q units of
# each weight must share a centroid; the log gives the offsets.
foreach device $trim_devices {
    lassign $device row xc set inner outer
    set side [expr {$xc < 0 ? 1 : -1}]
    foreach weight [list $inner $outer] x [list [expr {$xc + $side * 0.44}] [expr {$xc - $side * 0.44}]] {
        lappend unit_x($set$weight) $x
    }
}
foreach weight {0 1 2 3 4 5 6} count {1 2 4 8 16 32 1} {
    set sum_i 0.0
    set sum_q 0.0
    foreach set {A B C D} {
        if {[llength $unit_x($set$weight)] != $count} {
            error "trim set $set has [llength $unit_x($set$weight)] units of weight $weight, expected $count"
        }
        foreach x $unit_x($set$weight) {
            if {$set in {A B}} {
                set sum_i [expr {$sum_i + $x}]
            } else {
                set sum_q [expr {$sum_q + $x}]
            }
        }
    }
    puts [format "trim weight %d: I centroid %.3f um, Q centroid %.3f um" $weight \
        [expr {$sum_i / (2 * $count)}] [expr {$sum_q / (2 * $count)}]]
}

proc clear_of {x columns} {
    foreach column $columns {
        if {abs($x - $column) < 0.6} {return 0}
    }
    return 1
}

# One row of trim units at y. A drain leaves on Metal2 for a jog on the side
# of its trunks (facing -1 below the row, 1 above) and drops from its own
# column, or from the nearest one clear of the given columns. The gate rail
# runs on the other side, and the dummies tie to the strip on the drain side.
# Returns the drain drops as {x y net}.
proc unit_row {row y facing columns} {
    global trim_devices trim_pitch trim_dummy w_unit unit_gate set_drain
    set jog [expr {$y + $facing * 0.9}]
    set drops {}
    set n 0
    foreach device $trim_devices {
        lassign $device device_row xc set inner outer
        if {$device_row ne $row} continue
        place sg13_lv_nmos trim_$row[incr n] $xc $y w $w_unit l 0.5 nf 2 guard 0 conn_gates 1 \
            viasrc 100 viadrn 100 viagate 0
        finger_pads [expr {$xc - 0.88}] 3 0.88 $y

        set drop_x $xc
        foreach shift {0 -0.3 0.3 -0.6 0.6 -0.9 0.9} {
            set x [expr {$xc + ($xc < 0 ? $shift : -$shift)}]
            if {[clear_of $x $columns]} {
                set drop_x $x
                break
            }
        }
        if {![clear_of $drop_x $columns]} {
            error "trim unit at $xc of the $row row finds no clear column for its drain"
        }
        vline metal2 $xc $y [expr {$jog + $facing * 0.15}] 0.2
        hline metal2 $jog [expr {min($xc, $drop_x) - 0.1}] [expr {max($xc, $drop_x) + 0.1}] 0.3
        lappend drops [list $drop_x $jog $set_drain($set)]
    }
    set rail [expr {($trim_dummy - 0.5) * $trim_pitch}]
    hline metal1 [expr {$y - $facing * $unit_gate}] [expr {-$rail}] $rail 0.16

    # dummies: gates and diffusion on the tie strip
    set tie_y [expr {$y + $facing * 1.175}]
    set gate_y [expr {$y + $facing * $unit_gate}]
    foreach xc [list [expr {-$trim_dummy * $trim_pitch}] [expr {$trim_dummy * $trim_pitch}]] {
        place sg13_lv_nmos trim_${row}_dummy[expr {$xc < 0 ? "_i" : "_q"}] $xc $y w $w_unit l 0.5 nf 2 \
            guard 0 conn_gates 1 viasrc 100 viadrn 100 viagate 0
        finger_pads [expr {$xc - 0.88}] 3 0.88 $y
        foreach dx {-0.88 0 0.88} {
            vline metal2 [expr {$xc + $dx}] $tie_y $y 0.2
            via 1 2 [expr {$xc + $dx}] $tie_y
        }
        set outward [expr {$xc < 0 ? -1 : 1}]
        rect metal1 [expr {$xc + $outward * 0.88}] [expr {$gate_y - 0.08}] \
            [expr {$xc + $outward * 1.5}] [expr {$gate_y + 0.08}]
        vline metal1 [expr {$xc + $outward * 1.4}] $tie_y [expr {$gate_y - $facing * 0.08}] 0.2
    }
    return $drops
}

# unit sources of a row at y to their footer nets
proc unit_sources {row y} {
    global trim_devices
    foreach device $trim_devices {
        lassign $device device_row xc set inner outer
        if {$device_row ne $row} continue
        set side [expr {$xc < 0 ? 1 : -1}]
        to_trunk [expr {$xc + $side * 0.88}] $y f$set$inner
        to_trunk [expr {$xc - $side * 0.88}] $y f$set$outer
    }
}

set y_trim_tie [expr {$top_c2 + 0.35}]
tie $y_trim_tie [expr {-$half}] $half
set y_trim [expr {$y_trim_tie + 1.175}]
tie [expr {$y_trim + 1.175}] [expr {-$half}] $half
set y_cx [expr {$y_trim + 1.175 + 0.35}]

# A lower drain drops straight down unless a tail drain or a link runs there.
# Every drop runs on down to the vss shield under the lowest sp trunk, because
# drops of unequal length would give the I sources more wire than the Q
# sources, and a drop ending on a trunk couples to it less.
set lower_columns $tail_columns
foreach {name x} $link_x {lappend lower_columns $x [expr {-$x}]}
lappend lower_columns 0.0
foreach item [unit_row lower $y_trim -1 $lower_columns] {
    lassign $item x y net
    drop $x $y $trunk($net)
    vline metal3 $x [expr {$trunk(sp_i) - 1.2}] $trunk($net)
}

# ----------------------------------------------------------------------------
# Trim footers: one a weight and set, I at x < 0 and Q mirrored, drains and
# gates down to a trim channel on the unit grid, sources up to the tie strip.
# The 32-unit footers have a row of their own, over a second channel.
# ----------------------------------------------------------------------------

proc on_grid {x} {
    global trim_pitch link_slot
    set k [expr {int(floor($x / $trim_pitch + 1e-6))}]
    if {$k == -$link_slot} {incr k -1}
    return [expr {$k * $trim_pitch}]
}

# every footer as {row x gate_x set weight nf}, with the row of its units
set trim_footers {}
foreach {row order} {
    lower {A 4 B 4 A 3 B 3 A 2 B 2 A 1 B 1 A 0 B 0 A 6 B 6}
    upper {A 5 B 5}
} {
    set bound -0.3
    foreach {set weight} $order {
        set nf [expr {$weight == 6 ? 1 : 1 << $weight}]
        set extent [expr {$nf * 0.255 + 0.15}]
        set xc [on_grid [expr {$bound - $extent}]]
        set gate_x [on_grid [expr {$xc - $nf * 0.255 - 0.51}]]
        lappend trim_footers [list $row $xc $gate_x $set $weight $nf]
        set bound [expr {$gate_x - 0.41}]
    }
}
foreach footer $trim_footers {
    lassign $footer row xc gate_x set weight nf
    lappend trim_footers [list $row [expr {-$xc}] [expr {-$gate_x}] $mirror_set($set) $weight $nf]
}

# footer trunks as wide as their drops
set trim_drops {}
foreach device $trim_devices {
    lassign $device row xc set inner outer
    set side [expr {$xc < 0 ? 1 : -1}]
    lappend trim_drops [expr {$xc + $side * 0.88}] f$set$inner [expr {$xc - $side * 0.88}] f$set$outer
}
foreach footer $trim_footers {
    lassign $footer row xc gate_x set weight nf
    lappend trim_drops $xc f$set$weight
}
foreach {x key} $trim_drops {
    set reach [expr {abs($x) + 0.5}]
    if {![info exists trim_extent($key)] || $reach > $trim_extent($key)} {
        set trim_extent($key) $reach
    }
}

# Trunks of a trim channel: the footer nets of the given weights in rotation
# order within each weight, then their lines. The units' sources reach them
# from below or from above, and the footers' drains and gates from above on
# the grid of the unit centres, where no unit source drops.
proc trim_trunks {weights} {
    global half trim_extent
    set trunks {}
    foreach weight $weights {
        foreach set {A C B D} {
            lappend trunks [list f$set$weight $trim_extent(f$set$weight)]
        }
    }
    foreach weight $weights {
        lappend trunks [list ti$weight $half] [list tq$weight $half]
    }
    return $trunks
}

array set footer_line {
    A0 ti0 A1 ti1 A2 ti2 A3 ti3 A4 ti4 A5 ti5 A6 ti6
    B0 ti0 B1 ti1 B2 ti2 B3 ti3 B4 ti4 B5 ti5 B6 ti6
    C0 tq0 C1 tq1 C2 tq2 C3 tq3 C4 tq4 C5 tq5 C6 tq6
    D0 tq0 D1 tq1 D2 tq2 D3 tq3 D4 tq4 D5 tq5 D6 tq6
}

# the footers of a row at y, sources up to the tie strip at tie_y
proc footer_row {row y tie_y} {
    global trim_footers footer_line w_unit unit_gate
    foreach footer $trim_footers {
        lassign $footer footer_row xc gate_x set weight nf
        if {$footer_row ne $row} continue
        # an odd finger count swaps the columns on the Q side, as in the cross pairs
        set sides [expr {$xc < 0 || $nf % 2 == 0 ? {up down} : {down up}}]
        lassign [mos trim_foot_$set$weight sg13_lv_nmos $w_unit 0.13 $nf $xc $y {*}$sides \
            down $xc $gate_x] ux uy dx dy gx gy
        finger_pads [expr {$xc - $nf * 0.255}] [expr {$nf + 1}] 0.51 $y
        to_trunk $dx $dy f$set$weight
        to_trunk $gx $gy $footer_line($set$weight)
        via 1 2 $ux $uy
        rect metal1 [expr {$ux - 0.2}] $uy [expr {$ux + 0.2}] $tie_y
        if {$nf == 1} {
            # the single gate's unused top contact is below the Metal1 area rule
            hline metal1 [expr {$y + $unit_gate}] [expr {$xc - 0.3}] [expr {$xc + 0.3}] 0.16
        }
    }
}

set top_cx [channel $y_cx [trim_trunks $row_weights(lower)]]
unit_sources lower $y_trim

set y_footer_tie [expr {$top_cx + 0.35}]
tie $y_footer_tie [expr {-$half}] $half
set y_trim_foot [expr {$y_footer_tie + 1.175}]
set y_source_tie [expr {$y_trim_foot + 1.175}]
tie $y_source_tie [expr {-$half}] $half
footer_row lower $y_trim_foot $y_source_tie

# ----------------------------------------------------------------------------
# Upper trim row: its channel, the 32-unit footers above it and the units
# above those, whose sources come down past the footers between their drops
# ----------------------------------------------------------------------------

set top_cy [channel [expr {$y_source_tie + 0.35}] [trim_trunks $row_weights(upper)]]
set y_upper_foot_tie [expr {$top_cy + 0.35}]
tie $y_upper_foot_tie [expr {-$half}] $half
set y_upper_foot [expr {$y_upper_foot_tie + 1.175}]
set y_upper_tie [expr {$y_upper_foot + 1.175}]
tie $y_upper_tie [expr {-$half}] $half
footer_row upper $y_upper_foot $y_upper_tie

# The coupling pairs' sources come down to the upper sp and sn trunks, so the
# upper drains keep clear of them as well as of the links.
set couple_slots [slots 16 2.82]
set upper_columns $couple_slots
foreach {name x} $link_x {lappend upper_columns $x [expr {-$x}]}
set y_upper [expr {$y_upper_tie + 1.175}]
tie [expr {$y_upper + 1.175}] [expr {-$half}] $half
set upper_drops [unit_row upper $y_upper 1 $upper_columns]
unit_sources upper $y_upper

# nbias up from the tails' trunk to both rails
vline metal3 0 $trunk(nbias) [expr {$y_upper - $unit_gate}]
via 3 4 0 $trunk(nbias)
via 1 3 0 [expr {$y_trim + $unit_gate}]
via 1 3 0 [expr {$y_upper - $unit_gate}]

# ----------------------------------------------------------------------------
# Coupling sources: their own set of sp and sn trunks, joined to the lower
# set through the trim rows in slot 12
# ----------------------------------------------------------------------------

set y_c2u [expr {$y_upper + 1.175 + 0.35}]
set c2u {{vss 0}}
foreach net {sp_i sp_q sn_i sn_q} {lappend c2u [list upper_$net $half] {vss 0}}
set top_c2 [channel $y_c2u $c2u]
set far_c2u [expr {$trunk(upper_sp_i) - 1.2}]
foreach net {sp_i sp_q sn_i sn_q} {
    set x [dict get $link_x [string range $net 0 1]]
    connect [expr {[string index $net end] eq "i" ? -$x : $x}] $net upper_$net
}

# The upper row's drain drops run on up to the shield over the highest sn
# trunk, as the lower row's run down past the lowest sp trunk.
foreach item $upper_drops {
    lassign $item x y net
    drop $x $y $trunk(upper_$net)
    vline metal3 $x $trunk(upper_$net) [expr {$trunk(upper_sn_q) + 1.2}]
}

# ----------------------------------------------------------------------------
# Coupling pairs: 16 segments, common centroid, drains and gates up to the
# tank trunks, sources down to sp and sn
# ----------------------------------------------------------------------------

set w_couple 1.5
set y_couple [expr {$top_c2 + 1.3 + $w_couple / 2.0}]
tie [expr {$top_c2 + 0.35}] -25 25
set y_c3 [expr {$y_couple + $w_couple / 2.0 + 1.2}]
tie [expr {$y_c3 - 0.35}] -25 25

# segment: drain, gate, source
array set couple {
    Ip {ip qn sp_i} In {in qp sn_i} Qp {qp ip sp_q} Qn {qn in sn_q}
}
array set cross {
    Ip {ip in cs_i} In {in ip cs_i} Qp {qp qn cs_q} Qn {qn qp cs_q}
}
set centroid {Ip In Qp Qn Qn Qp In Ip Qp Qn Ip In In Ip Qn Qp}

# Tank channel: a lower set of tank trunks for the coupling pairs and an
# upper set for the cross pairs, in the same order, so that every tank
# node's drops add up to the same length. vss shields lie between them.
set c3 {}
foreach net {ip qp in qn} {
    lappend c3 {vss 0} [list lower_$net 33]
}
lappend c3 {vss 0}
foreach net {ip qp in qn} {
    lappend c3 [list $net 70] {vss 0}
}
set top_c3 [channel $y_c3 $c3 5 1.7 1.0]
foreach net {ip in qp qn} x {-30.0 -31.5 30.0 31.5} {
    connect $x lower_$net $net
}
# the coupling pairs' drops end 0.3 um short of the shield between the two
# sets of tank trunks and the cross pairs' drops 0.3 um beyond it
set far_couple [expr {$trunk(lower_qn) + 1.4}]
set far_cross [expr {$trunk(ip) - 1.4}]

# A vss line on Metal3 between two neighbouring tank drops, through to the
# end of the drops, tied to the given vss shields of the channel. The order
# of the segments cannot give every pair of tank nodes the same number of
# neighbouring drops (an I node would face its own tank's other node where a
# Q node faces itself), and 0.5 fF a neighbour is a tenth of a degree of
# quadrature error at the fast corner, so no two tank drops face each other.
proc drop_shield {x y1 y2 shields} {
    vline metal3 $x $y1 $y2
    foreach y $shields {
        via 3 5 $x $y
    }
}
set couple_shields {}
set cross_shields {}
foreach net {ip qp in qn} {
    lappend couple_shields [expr {$trunk(lower_$net) - 1.7}]
    lappend cross_shields [expr {$trunk($net) + 1.7}]
}

set n 0
foreach segment $centroid xc $couple_slots {
    incr n
    lassign $couple($segment) drain gate source
    lassign [mos couple$n sg13_lv_nmos $w_couple 0.13 2 $xc $y_couple up down up $xc] \
        ux uy dx dy gx gy
    through $ux $uy lower_$drain $far_couple
    through $dx $dy upper_$source $far_c2u
    through $gx $gy lower_$gate $far_couple
    # between the drain and the gate, and between the gate and the next drain out
    set outward [expr {$xc < 0 ? -1 : 1}]
    foreach offset {0.655 2.065} {
        drop_shield [expr {$xc + $outward * $offset}] $y_c3 $far_couple $couple_shields
    }
}
# between the two middle drains
drop_shield 0 $y_c3 $far_couple $couple_shields

# ----------------------------------------------------------------------------
# Cross pairs: 16 segments, common centroid, drains and gates down to the
# tank trunks, sources up to cs
# ----------------------------------------------------------------------------

set w_cross 2.0
set y_cross [expr {$top_c3 + 1.3 + $w_cross / 2.0}]
tie [expr {$top_c3 + 0.35}] [expr {-$half}] $half
set y_c4 [expr {$y_cross + $w_cross / 2.0 + 1.2}]
tie [expr {$y_c4 - 0.35}] [expr {-$half}] $half
set top_c4 [channel $y_c4 [list {vss 0} [list cs_i_up $half] {vss 0} [list cs_q_up $half] {vss 0}]]
set far_c4 [expr {$top_c4 - 0.9}]

set n 0
foreach segment $centroid xc [slots 16 3.33] {
    incr n
    lassign $cross($segment) drain gate source
    # with an odd finger count the Q side swaps drain and source columns, so
    # that it stays the mirror image of the I side
    if {$xc < 0} {
        set sides {down up}
    } else {
        set sides {up down}
    }
    lassign [mos cross$n sg13_lv_nmos $w_cross 0.13 3 $xc $y_cross {*}$sides down $xc] \
        ux uy dx dy gx gy
    through $dx $dy $drain $far_cross
    through $ux $uy ${source}_up $far_c4
    through $gx $gy $gate $far_cross
    set outward [expr {$xc < 0 ? -1 : 1}]
    foreach offset {0.7825 2.4475} {
        drop_shield [expr {$xc + $outward * $offset}] $far_cross $top_c3 $cross_shields
    }
}
drop_shield 0 $far_cross $top_c3 $cross_shields

# the cs trunks above the cross pairs join those under the coupling pairs,
# both links running on to the shield over the higher trunk
foreach net {cs_i cs_q} x [list [expr {-[dict get $link_x cs]}] [dict get $link_x cs]] {
    vline metal3 $x $trunk($net) $far_c4
    via 3 4 $x $trunk($net)
    via 3 4 $x $trunk(${net}_up)
}

# ----------------------------------------------------------------------------
# Varactors: one well on vss, 16 instances of w = 64 um interleaved over the
# four tank nodes, a dummy at each end, gates up to the varactor gate trunks
# ----------------------------------------------------------------------------

set w_var 8.0
set y_var [expr {$top_c4 + 2.4 + $w_var / 2.0}]
set y_bus [expr {$y_var - $w_var / 2.0 - 0.85}]
set y_ntap [expr {$y_var - $w_var / 2.0 - 1.7}]
set y_c5 [expr {$y_var + $w_var / 2.0 + 1.2}]
set top_c5 [channel $y_c5 {{vss 0} {g_ip 114} {vss 0} {g_qp 114} {vss 0} {g_in 114} {vss 0} {g_qn 114} {vss 0}}]
set far_c5 [expr {$top_c5 - 0.9}]

# The order alternates pairs of nodes that couple the tanks with one sign
# (ip-qp, in-qn) and the other (ip-qn, qp-in), so that neighbouring gates add
# no net capacitance from I to Q, and it puts each tank's own varactor under
# that tank's TopMetal1 run to its capacitors.
set row {dummy in qp ip qn in qp ip qn in qp ip qn in qp ip qn dummy}
set xs [slots 18 8.84]
rect nwell [expr {[lindex $xs 0] - 5.5}] [expr {$y_ntap - 0.7}] \
    [expr {[lindex $xs end] + 5.5}] [expr {$y_var + $w_var / 2.0 + 0.6}]
set ntap [expr {[lindex $xs end] + 4.5}]
rect nsd [expr {-$ntap}] [expr {$y_ntap - 0.25}] $ntap [expr {$y_ntap + 0.25}]
rect nsc [expr {-$ntap + 0.2}] [expr {$y_ntap - 0.1}] [expr {$ntap - 0.2}] [expr {$y_ntap + 0.1}]
rect metal1 [expr {-$ntap + 0.15}] [expr {$y_ntap - 0.15}] [expr {$ntap - 0.15}] [expr {$y_ntap + 0.15}]
rect metal2 [expr {-$spine}] [expr {$y_ntap - 0.15}] $spine [expr {$y_bus + 0.25}]
foreach x [slots 40 4.0] {
    via 1 2 $x $y_ntap
}
via 2 3 [expr {-$spine}] $y_bus
via 2 3 $spine $y_bus

set n 0
foreach node $row xc $xs {
    incr n
    lassign [mos var$n sg13_lv_pmos $w_var 0.5 8 $xc $y_var down down up $xc] \
        ux uy dx dy gx gy
    if {$node eq "dummy"} {
        # gate to the well's vss bus
        vline metal2 $gx $y_bus $gy 0.4
    } else {
        through $gx $gy g_$node $far_c5
    }
}

# ----------------------------------------------------------------------------
# Coupling capacitors, four 22.5 um squares a node (the kit's largest is 30 um),
# with the vtune resistors beside them and the tank ports on TopMetal1 above
# ----------------------------------------------------------------------------

set y_mim [expr {$top_c5 + 0.6 + 24.1}]
set y_vtune [expr {$y_mim + 24.1 + 1.5}]
set y_top [expr {$y_vtune + 3.0}]
hline metal4 $y_vtune -114 114 0.5
foreach node {in ip qp qn} xc {-81.0 -27.0 27.0 81.0} xr {-112.0 -109.0 109.0 112.0} {
    set n 0
    foreach dx {-12.25 12.25} {
        foreach dy {-12.25 12.25} {
            place cap_cmim cc_${node}[incr n] [expr {$xc + $dx}] [expr {$y_mim + $dy}] w 22.5 l 22.5
        }
    }

    # bottom plates joined, and run down to the varactor gates
    rect metal5 [expr {$xc - 24.1}] [expr {$y_mim - 24.1}] [expr {$xc + 24.1}] [expr {$y_mim + 24.1}]
    set tab [expr {$xc < 0 ? $xc - 15 : $xc + 15}]
    vline metal5 $tab $trunk(g_$node) [expr {$y_mim - 23.6}] 1.0
    via 4 5 $tab $trunk(g_$node)

    # Top plates joined on TopMetal1 that crosses the gaps square on, since a
    # strip along a plate's edge would break the TopMetal1 to MIM space. The
    # inner column takes the tank trunk from below and the port above. Every
    # tank's run starts at the lowest upper tank trunk, so all four are equally
    # long and cross the same trunks.
    set inner [expr {$xc < 0 ? $xc + 12.25 : $xc - 12.25}]
    set outer [expr {$xc < 0 ? $xc - 12.25 : $xc + 12.25}]
    vline metal6 $inner [expr {$trunk(ip) - 0.5}] $y_top 2.0
    vline metal6 $outer [expr {$y_mim - 12.25}] [expr {$y_mim + 12.25}] 2.0
    hline metal6 [expr {$y_mim - 12.25}] $inner $outer 2.0
    hline metal6 [expr {$y_mim + 12.25}] $inner $outer 2.0
    via 5 6 $inner $trunk($node)
    box [format %.3fum [expr {$inner - 1}]] [format %.3fum [expr {$y_top - 2}]] \
        [format %.3fum [expr {$inner + 1}]] [format %.3fum $y_top]
    label $node center metal6

    # vtune resistor: one end to the varactor gates, the other to vtune
    place rppd rvt_$node $xr $y_mim w 0.5 l 38 bar 0
    drop $xr [expr {$y_mim + 19.24}] $y_vtune
    drop $xr [expr {$y_mim - 19.24}] $trunk(g_$node)
    vline metal3 $xr $trunk(g_$node) [expr {$trunk(g_ip) - 1.2}]
}

# ----------------------------------------------------------------------------
# Source capacitors (10 um squares) over the lower sp and sn trunks: top
# plate to sp, bottom plate to sn
# ----------------------------------------------------------------------------

set cs_size 10.0
set plate [expr {$cs_size / 2.0 + 0.6}]
# centred between the sp trunk of I and the sn trunk of Q, so that both halves'
# sp trunks reach the top plate and their sn trunks the bottom plate
set y_cs [expr {($trunk(sp_i) + $trunk(sn_q)) / 2.0}]
foreach half_name {i q} xc {-40.0 40.0} {
    set outward [expr {$xc < 0 ? -1 : 1}]
    place cap_cmim cs_$half_name $xc $y_cs w $cs_size l $cs_size

    set edge [expr {$xc + $outward * $plate}]
    set x_sn [expr {$edge + $outward * 1.9}]
    hline metal5 $trunk(sn_$half_name) [expr {$edge - $outward * 0.3}] [expr {$x_sn + $outward * 0.5}] 1.0
    via 4 5 $x_sn $trunk(sn_$half_name)
    set x_sp [expr {$edge + $outward * 4.4}]
    hline metal6 $trunk(sp_$half_name) $xc [expr {$x_sp + $outward * 0.9}] 2.0
    via 4 6 $x_sp $trunk(sp_$half_name)
}

# ----------------------------------------------------------------------------
# vss spines, ports, output
# ----------------------------------------------------------------------------

foreach x [list [expr {-$spine}] $spine] {
    vline metal3 $x 0.0 $top_c5 2.0
}
box [format %.3fum [expr {-$spine - 1}]] 0um [format %.3fum [expr {-$spine + 1}]] 2um
label vss center metal3
set ports [list nbias $trunk(nbias) en $trunk(en) vtune $y_vtune]
foreach line {0 1 2 3 4 5 6} {
    lappend ports ti$line $trunk(ti$line) tq$line $trunk(tq$line)
}
foreach {net y} $ports {
    box [format %.3fum [expr {-$half}]] [format %.3fum [expr {$y - 0.25}]] \
        [format %.3fum [expr {-$half + 1}]] [format %.3fum [expr {$y + 0.25}]]
    label $net center metal4
}

finish wq_core
