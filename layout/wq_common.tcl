# Wader-Quad layout: geometry procedures shared by the block scripts (magic -dnull).
# Units are um. Each block script sources this file, then places the kit's own
# generators with "place" or "mos" and draws its wires with these procedures.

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

# one kit device centred at (xc, yc)
proc place {cell name xc yc args} {
    box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
    magic::gencell sg13g2::$cell $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [format %.3fum [expr {$xc - ($x1 + $x2) / 2.0}]] [format %.3fum [expr {$yc - ($y1 + $y2) / 2.0}]]
    select clear
}

# One kit transistor centred at (xc, yc), with its source and drain columns
# strapped on Metal2 to a bus above ("up") or below ("down"), and its gate
# brought out on the outer side to a Metal3 pad. Returns the bus and gate
# points as {up_x up_y down_x down_y gate_x gate_y}.
proc mos {name kind w l nf xc yc even odd gate_side outer {gate_x ""}} {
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
        set gx [expr {$gate_x eq "" ? $first - 0.8 : $gate_x}]
        rect metal1 $gx [expr {$strap - 0.08}] $first [expr {$strap + 0.08}]
    } else {
        set gx [expr {$gate_x eq "" ? $last + 0.8 : $gate_x}]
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

# A drop that runs on past its trunk to the shield at far, so that every drop
# into a channel crosses all of its trunks and runs beside its neighbours for
# the same length, whichever trunk it ends on. Without it a drop to the
# nearest trunk is short and one to the farthest is long, and the I and Q
# nets of a channel see different capacitance (doc/layout.rst).
proc through {x y key far} {
    global trunk
    to_trunk $x $y $key
    vline metal3 $x $trunk($key) $far
}

# slots of a row, centred on x = 0
proc slots {count width} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {($k - ($count - 1) / 2.0) * $width}]
    }
    return $xs
}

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

# vss on the left spine, and each listed trunk on Metal4 at the left edge
proc edge_ports {nets} {
    global spine half trunk
    box [format %.3fum [expr {-$spine - 1}]] 0um [format %.3fum [expr {-$spine + 1}]] 2um
    label vss center metal3
    foreach net $nets {
        box [format %.3fum [expr {-$half}]] [format %.3fum [expr {$trunk($net) - 0.25}]] \
            [format %.3fum [expr {-$half + 1}]] [format %.3fum [expr {$trunk($net) + 0.25}]]
        label $net center metal4
    }
}

# vias last, then the cell and its GDS into the build folder
proc finish {cell} {
    paint_vias
    select top cell
    puts "$cell bbox [box values]"
    save $cell
    gds write $cell.gds
    quit -noprompt
}
