# Wader-Quad core layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/wq_core.tcl

set build build/layout
file mkdir $build
cd $build
load wq_core -silent
snap internal

# geometry helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are painted after all wires, because painting a metal over a contact
# would erase its cut.
set vias {}
proc via {from to x y} {
    global vias
    for {set level $from} {$level < $to} {incr level} {
        lappend vias $level $x $y
    }
}

proc paint_vias {} {
    global vias
    foreach {level x y} $vias {
        if {$level == 5} {
            square metal5 $x $y 0.5
            square metal6 $x $y 0.9
        } else {
            square metal$level $x $y 0.2
            square metal[expr {$level + 1}] $x $y 0.2
        }
    }
    foreach {level x y} $vias {
        square via$level $x $y [expr {$level == 5 ? 0.4 : 0.13}]
    }
}

proc vline {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hline {layer y x1 x2 {width 0.5}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# One kit transistor centred at (xc, yc), with its source and drain columns
# strapped on Metal2 to a bus above ("up") or below ("down"), and its gate
# brought out on the outer side to a Metal3 pad. Returns the bus and gate
# points as {up_x up_y down_x down_y gate_x gate_y}.
proc mos {name kind w l nf xc yc even odd gate_side outer} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l nf $nf guard 0 conn_gates 1 \
        viasrc 100 viadrn 100 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$xc - ($x1 + $x2) / 2.0}]
    set dy [expr {$yc - ($y1 + $y2) / 2.0}]
    move [format %.3fum $dx] [format %.3fum $dy]
    select clear

    set pitch [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    set up [expr {$yc + $w / 2.0 + 0.85}]
    set down [expr {$yc - $w / 2.0 - 0.85}]

    # columns 0, 2, ... take "even", the others "odd"
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        set side [expr {$k % 2 ? $odd : $even}]
        if {$side eq "up"} {
            rect metal2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $up
        } else {
            rect metal2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $down
        }
    }
    foreach bus [list $up $down] {
        if {$bus == $up && "up" ni [list $even $odd]} continue
        if {$bus == $down && "down" ni [list $even $odd]} continue
        hline metal2 $bus [expr {$first - 0.1}] [expr {$last + 0.1}] 0.5
    }

    # gate out on the outer side, from the strap nearer the gate's channel
    set strap [expr {$gate_side eq "up" ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
    if {$outer < 0} {
        set gx [expr {$first - 0.8}]
        rect metal1 $gx [expr {$strap - 0.08}] $first [expr {$strap + 0.08}]
    } else {
        set gx [expr {$last + 0.8}]
        rect metal1 $last [expr {$strap - 0.08}] $gx [expr {$strap + 0.08}]
    }
    via 1 3 $gx $strap
    return [list $xc $up $xc $down $gx $strap]
}

# A Metal3 drop from a point to a trunk, with the vias up to the trunk's metal
proc drop {x y trunk_y {metal 4}} {
    vline metal3 $x $y $trunk_y
    via 2 3 $x $y
    via 3 $metal $x $trunk_y
}

# substrate tie strip, its Metal1 run out to the vss spines
proc tie {y x1 x2} {
    global spine
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    hline metal1 $y [expr {-$spine}] $spine 0.3
    via 1 3 [expr {-$spine}] $y
    via 1 3 $spine $y
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The I half sits at x < 0 and the Q half is its mirror image. Each row drops
# its drains, sources and gates on Metal3 to the trunks of the channel beside it.
set half 86.0
set spine [expr {$half + 2.0}]

# Trunks of a channel from its bottom edge, each {key extent} on the given
# metal; returns the channel's top edge. A channel shared by two rows gives
# each row its own set of trunks, lower for the row below and upper for the
# row above, so that drops from the two sides never meet.
proc channel {bottom trunks {metal 4} {pitch 1.2} {width 0.5}} {
    global trunk trunk_metal spine
    set y [expr {$bottom + 0.9}]
    foreach item $trunks {
        lassign $item key extent
        if {$key eq "vss"} {
            # shields run out to the vss spines
            set extent [expr {$spine + 0.5}]
            via 3 $metal [expr {-$spine}] $y
            via 3 $metal $spine $y
        } else {
            set trunk($key) $y
            set trunk_metal($key) $metal
        }
        hline metal$metal $y [expr {-$extent}] $extent $width
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.9}]
}

proc to_trunk {x y key} {
    global trunk trunk_metal
    drop $x $y $trunk($key) $trunk_metal($key)
}

# Metal3 link between a net's lower and upper trunk
proc connect {x lower upper} {
    global trunk trunk_metal
    vline metal3 $x $trunk($lower) $trunk($upper)
    via 3 $trunk_metal($lower) $x $trunk($lower)
    via 3 $trunk_metal($upper) $x $trunk($upper)
}

# slots of a row, centred on x = 0
proc slots {count width} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {($k - ($count - 1) / 2.0) * $width}]
    }
    return $xs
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
set c2 {}
foreach net {cs_i cs_q sp_i sp_q sn_i sn_q} {lappend c2 [list $net $half] {vss 0}}
foreach net {sp_i sp_q sn_i sn_q} {lappend c2 [list upper_$net 35] {vss 0}}
set top_c2 [channel $y_c2 $c2]
foreach net {sp_i sp_q sn_i sn_q} x {-24.92 24.92 -32.04 32.04} {
    connect $x $net upper_$net
}

# room beside the coupling row for the source capacitors
set top_c2 [expr {max($top_c2, $y_c2 + 12.5)}]
set n 0
foreach unit $order xc [slots 48 3.56] {
    incr n
    lassign [mos tail$n sg13_lv_nmos $w_tail 0.5 2 $xc $y_tail up down down $xc] \
        ux uy dx dy gx gy
    to_trunk $ux $uy $tail_drain($unit)
    to_trunk $dx $dy $tail_source($unit)
    to_trunk $gx $gy nbias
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

set n 0
foreach segment $centroid xc [slots 16 2.82] {
    incr n
    lassign $couple($segment) drain gate source
    lassign [mos couple$n sg13_lv_nmos $w_couple 0.13 2 $xc $y_couple up down up $xc] \
        ux uy dx dy gx gy
    to_trunk $ux $uy lower_$drain
    to_trunk $dx $dy upper_$source
    to_trunk $gx $gy lower_$gate
}

# ----------------------------------------------------------------------------
# Cross pairs: 16 segments, common centroid, drains and gates down to the
# tank trunks, sources up to cs
# ----------------------------------------------------------------------------

set w_cross 2.0
set y_cross [expr {$top_c3 + 1.3 + $w_cross / 2.0}]
tie [expr {$top_c3 + 0.35}] [expr {-$half}] $half
set y_c4 [expr {$y_cross + $w_cross / 2.0 + 1.2}]
tie [expr {$y_c4 - 0.35}] [expr {-$half}] $half
set top_c4 [channel $y_c4 [list [list cs_i_up $half] {vss 0} [list cs_q_up $half]]]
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
    to_trunk $dx $dy $drain
    to_trunk $ux $uy ${source}_up
    to_trunk $gx $gy $gate
}

# the cs trunks above the cross pairs join those under the coupling pairs
foreach net {cs_i cs_q} x {-28.48 28.48} {
    vline metal3 $x $trunk($net) $trunk(${net}_up)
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
        to_trunk $gx $gy g_$node
    }
}

# ----------------------------------------------------------------------------
# Coupling capacitors, four 22.5 um squares a node (the kit's largest is 30 um),
# with the vtune resistors beside them and the tank ports on TopMetal1 above
# ----------------------------------------------------------------------------

proc place {cell name xc yc args} {
    box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
    magic::gencell sg13g2::$cell $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [format %.3fum [expr {$xc - ($x1 + $x2) / 2.0}]] [format %.3fum [expr {$yc - ($y1 + $y2) / 2.0}]]
    select clear
}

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
}

# ----------------------------------------------------------------------------
# Source capacitors (14 um squares) beside the coupling pairs: top plate to
# sp, bottom plate to sn
# ----------------------------------------------------------------------------

set y_cs [expr {$y_c2 + 0.2 + 7.6}]
foreach half_name {i q} xc {-40.0 40.0} {
    set outward [expr {$xc < 0 ? -1 : 1}]
    place cap_cmim cs_$half_name $xc $y_cs w 14 l 14

    set edge [expr {$xc + $outward * 7.6}]
    set x_sn [expr {$xc + $outward * 9.5}]
    hline metal5 $trunk(sn_$half_name) [expr {$edge - $outward * 0.3}] [expr {$x_sn + $outward * 0.5}] 1.0
    via 4 5 $x_sn $trunk(sn_$half_name)
    set x_sp [expr {$xc + $outward * 12.0}]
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
foreach {net y} [list nbias $trunk(nbias) en $trunk(en) vtune $y_vtune] {
    box [format %.3fum [expr {-$half}]] [format %.3fum [expr {$y - 0.25}]] \
        [format %.3fum [expr {-$half + 1}]] [format %.3fum [expr {$y + 0.25}]]
    label $net center metal4
}

paint_vias
select top cell
puts "wq_core bbox [box values]"
save wq_core
gds write wq_core.gds
quit -noprompt
