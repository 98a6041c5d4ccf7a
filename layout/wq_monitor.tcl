# Wader-Quad amplitude monitor layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/wq_monitor.tcl

source layout/wq_common.tcl

set build build/layout
file mkdir $build
cd $build
load wq_monitor -silent
snap internal

# ----------------------------------------------------------------------------
# Channels: Metal4 trunks, Metal3 drops and links. Every Metal3 line is kept
# in a list, and one that comes too close to another stops the build.
# ----------------------------------------------------------------------------

set metal3 {}
proc metal3_line {x y1 y2 net {width 0.3}} {
    global metal3
    lappend metal3 [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net $width]
    vline metal3 $x $y1 $y2 $width
}

proc metal3_pad {x y net} {
    global metal3
    lappend metal3 [list $x [expr {$y - 0.2}] [expr {$y + 0.2}] $net 0.4]
}

# Tracks of a channel from its bottom edge, bottom up; nets that share a
# track must not overlap. Returns the top edge.
proc channel {name bottom tracks} {
    global trunk track_nets pins
    set y [expr {$bottom + 0.9}]
    set track_nets($name) $tracks
    set pins($name) {}
    foreach track $tracks {
        foreach net $track {
            set trunk($name,$net) $y
        }
        set y [expr {$y + 1.2}]
    }
    return [expr {$y - 1.2 + 0.9}]
}

# a point on Metal<layer> that drops on Metal3 to its trunk
proc pin {name x y net layer} {
    global pins trunk
    if {![info exists trunk($name,$net)]} {
        error "channel $name has no trunk for $net (pin at $x $y)"
    }
    lappend pins($name) [list $x $y $net $layer]
}

# Metal3 lines as they will be once every pin has dropped
proc planned_metal3 {} {
    global metal3 pins trunk
    set lines $metal3
    foreach name [array names pins] {
        foreach item $pins($name) {
            lassign $item x y net layer
            if {$layer eq "link"} continue
            set y_trunk $trunk($name,$net)
            lappend lines [list $x [expr {min($y, $y_trunk)}] [expr {max($y, $y_trunk)}] $net 0.3] \
                [list $x [expr {$y_trunk - 0.2}] [expr {$y_trunk + 0.2}] $net 0.4] \
                [list $x [expr {$y - 0.2}] [expr {$y + 0.2}] $net 0.4]
        }
    }
    return $lines
}

# nearest clear column to x, up to reach away
proc clear_x {x y1 y2 net reach} {
    set lines [planned_metal3]
    for {set k 0} {$k <= round($reach * 40)} {incr k} {
        set try [expr {$x + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.05}]
        set clear 1
        foreach line $lines {
            lassign $line lx a b other width
            if {$other eq $net && abs($lx - $try) < 0.001} continue
            if {abs($lx - $try) < $width / 2.0 + 0.2 + 0.25 && $y1 < $b + 0.25 && $a < $y2 + 0.25} {
                set clear 0
                break
            }
        }
        if {$clear} {return $try}
    }
    error "no clear column for $net near $x from $y1 to $y2"
}

# Metal3 from a net's trunk in one channel to its trunk in a channel above,
# through the rows between
proc link {net x lower upper {reach 2.0}} {
    global pins trunk
    set y1 $trunk($lower,$net)
    set y2 $trunk($upper,$net)
    set x [clear_x $x $y1 $y2 $net $reach]
    metal3_line $x $y1 $y2 $net
    foreach y [list $y1 $y2] {
        via 3 4 $x $y
        metal3_pad $x $y $net
    }
    lappend pins($lower) [list $x $y1 $net link]
    lappend pins($upper) [list $x $y2 $net link]
}

# trunks and drops, once all pins are known
proc draw_channel {name} {
    global trunk track_nets pins spine
    foreach track $track_nets($name) {
        set spans {}
        foreach net $track {
            set xs {}
            foreach item $pins($name) {
                lassign $item x y pin_net layer
                if {$pin_net eq $net} {lappend xs $x}
            }
            if {$net in {vss vdda}} {
                set left [expr {-$spine($net)}]
                set right $spine($net)
                via 3 4 $left $trunk($name,$net)
                via 3 4 $right $trunk($name,$net)
            } elseif {[llength $xs] < 2} {
                error "trunk $net of channel $name has [llength $xs] pins"
            } else {
                set left [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
                set right [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
            }
            foreach span $spans {
                lassign $span other a b
                if {$left < $b + 0.4 && $right > $a - 0.4} {
                    error "trunks $other and $net of channel $name overlap"
                }
            }
            lappend spans [list $net $left $right]
            hline metal4 $trunk($name,$net) $left $right 0.5
        }
    }
    foreach item $pins($name) {
        lassign $item x y net layer
        if {$layer eq "link"} continue
        set y_trunk $trunk($name,$net)
        metal3_line $x $y $y_trunk $net
        if {$layer < 3} {
            via $layer 3 $x $y
        } elseif {$layer > 3} {
            via 3 $layer $x $y
        }
        if {$layer != 3} {metal3_pad $x $y $net}
        via 3 4 $x $y_trunk
        metal3_pad $x $y_trunk $net
    }
}

# Metal3 space, and notches between lines of one net
proc check_metal3 {} {
    global metal3
    set count [llength $metal3]
    set faults {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $metal3 $i] x1 a1 b1 net1 w1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $metal3 $j] x2 a2 b2 net2 w2
            set gap [expr {abs($x1 - $x2) - ($w1 + $w2) / 2.0}]
            if {$a1 > $b2 + 0.22 || $a2 > $b1 + 0.22} continue
            if {$gap < 0.22 && ($net1 ne $net2 || ($gap > 0.0 && $a1 < $b2 && $a2 < $b1))} {
                lappend faults "$net1 at x $x1 ($a1 to $b1) and $net2 at x $x2 ($a2 to $b2)"
            }
        }
    }
    if {[llength $faults]} {
        error "Metal3 too close:\n[join $faults \n]"
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# channels and strips of the row being placed; the strip net is vss or vdda
proc row {below above strip_net strip_below strip_above} {
    global row_info
    array set row_info [list below $below above $above net $strip_net \
        bottom $strip_below top $strip_above]
}

# reach left and right of a device's centre, gate pad included
proc reach {spec} {
    lassign $spec name kind w l nf nets routes gate
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set pad [lindex $gate 3]
    set left [expr {$half + ($pad eq "l" ? 1.0 : 0.15)}]
    set right [expr {$half + ($pad eq "r" ? 1.0 : 0.15)}]
    foreach route $routes {
        lassign $route net side to col dx
        if {$dx eq ""} continue
        set x [expr {$col * $pitch - $half + $dx}]
        set left [expr {max($left, 0.35 - $x)}]
        set right [expr {max($right, $x + 0.35)}]
    }
    return [list $left $right]
}

# centres packed left to right from x, and the end
proc pack {specs x gap} {
    set centres {}
    foreach spec $specs {
        lassign [reach $spec] left right
        lappend centres [expr {$x + $left}]
        set x [expr {$x + $left + $right + $gap}]
    }
    return [list $centres [expr {$x - $gap}]]
}

# the same device seen in a mirror
proc mirrored {spec} {
    lassign $spec name kind w l nf nets routes gate
    set flipped {}
    foreach route $routes {
        lassign $route net side to col dx
        if {$col eq ""} {
            set columns [lsearch -all -exact $nets $net]
            set col [lindex $columns [expr {[llength $columns] / 2}]]
        }
        set col [expr {$nf - $col}]
        if {$dx ne ""} {set dx [expr {-$dx}]}
        lappend flipped [list $net $side $to $col $dx]
    }
    lassign $gate net side to pad
    set pad [expr {$pad eq "l" ? "r" : "l"}]
    return [list $name $kind $w $l $nf [lreverse $nets] $flipped [list $net $side $to $pad]]
}

# One kit transistor centred at (xc, yc), from {name kind w l nf nets routes gate}.
# nets: the net of each source and drain column, left to right.
# routes: {net side ?to? ?col? ?dx?} a net: its columns join on a Metal2 bus
#   on side t or b, which drops up (u) or down (d) to the row's channel from
#   column col (default the middle one), dx um aside. The strip net runs on
#   Metal1 to the strip on the bus side instead, and a net to "-" stays on
#   its bus.
# gate: {net side to pad}: the t or b strap, out to a Metal3 pad left (l) or
#   right (r), which drops up or down, or "-" where a gate line passes.
proc fet {spec xc yc} {
    global row_info
    lassign $spec name kind w l nf nets routes gate
    # Under a long gate the generator puts the gate contacts of a 0.15 um
    # finger 0.12 um from the source and drain metal (M1.b); they go where
    # it puts them for a short gate.
    set more {}
    if {$w < 0.16 && $l > 0.3} {set more {gate_to_polycont 0.295}}
    place $kind $name $xc $yc w $w l $l nf $nf guard 0 conn_gates 1 \
        viasrc 100 viadrn 100 viagate 0 {*}$more
    set pitch [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    set active [expr {max($w, 0.3) / 2.0}]

    # The contacts of a finger up to 0.3 um wide leave too little Metal1
    # (M1.d), so the outer columns get wider pads; so does the unused gate
    # strap of a single short gate.
    if {$w < 0.35} {
        rect metal1 [expr {$first - 0.3}] [expr {$yc - 0.105}] [expr {$first + 0.15}] [expr {$yc + 0.105}]
        rect metal1 [expr {$last - 0.15}] [expr {$yc - 0.105}] [expr {$last + 0.3}] [expr {$yc + 0.105}]
    }
    if {$nf == 1 && $l < 0.2} {
        foreach sign {1 -1} {
            hline metal1 [expr {$yc + $sign * ($active + 0.22)}] [expr {$xc - 0.3}] [expr {$xc + 0.3}] 0.16
        }
    }
    array set bus [list t [expr {$yc + $active + 0.85}] b [expr {$yc - $active - 0.85}]]
    array set strap [list t [expr {$yc + $active + 0.22}] b [expr {$yc - $active - 0.22}]]
    array set channel [list u $row_info(above) d $row_info(below)]
    array set strip [list t $row_info(top) b $row_info(bottom)]

    set routed {}
    foreach route $routes {
        lassign $route net side to col dx
        set columns [lsearch -all -exact $nets $net]
        if {![llength $columns]} {error "$name has no column on $net"}
        if {$to eq ""} {set to [expr {$side eq "t" ? "u" : "d"}]}
        if {$col eq ""} {set col [lindex $columns [expr {[llength $columns] / 2}]]}
        if {$dx eq ""} {set dx 0.0}
        set px [expr {$first + $col * $pitch + $dx}]
        set xs [list $px]
        foreach k $columns {
            set x [expr {$first + $k * $pitch}]
            rect metal2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $bus($side)
            lappend xs $x
        }
        hline metal2 $bus($side) [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] 0.5
        if {$net eq $row_info(net)} {
            via 1 2 $px $bus($side)
            rect metal1 [expr {$px - 0.2}] $strip($side) [expr {$px + 0.2}] $bus($side)
        } elseif {$to ne "-"} {
            pin $channel($to) $px $bus($side) $net 2
        }
        lappend routed $net
    }
    foreach net $nets {
        if {$net ni $routed} {error "$name leaves $net unrouted"}
    }

    lassign $gate net side to pad
    set gx [expr {$pad eq "l" ? $first - 0.8 : $last + 0.8}]
    set edge [expr {$pad eq "l" ? $first : $last}]
    rect metal1 $gx [expr {$strap($side) - 0.08}] $edge [expr {$strap($side) + 0.08}]
    via 1 3 $gx $strap($side)
    metal3_pad $gx $strap($side) $net
    if {$to ne "-"} {
        pin $channel($to) $gx $strap($side) $net 3
    }
}

# rppd segment with its lower end at (x, y); returns the upper end's y
proc segment {name x y l} {
    place rppd $name $x [expr {$y + $l / 2.0 + 0.28}] w 0.5 l $l bar 0 guard 0
    return [expr {$y + $l + 0.56}]
}

# Metal2 between two segment ends at one height
proc join_ends {x1 x2 y} {
    hline metal2 $y [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] 0.4
}

# MIM, its top plate up on TopMetal1 to a via stack down to Metal3 at
# y_via; returns the half size of the bottom plate
proc mim {name x y size y_via {x_via ""}} {
    if {$x_via eq ""} {set x_via $x}
    place cap_cmim $name $x $y w $size l $size
    vline metal6 $x_via $y [expr {$y_via + 0.9}] 1.8
    via 3 6 $x_via $y_via
    return [expr {$size / 2.0 + 0.6}]
}

# substrate tie and n-well tap strips, drawn once the spines are known
set strips {}
proc strip {kind y} {
    global strips
    lappend strips $kind $y
}

proc draw_strips {} {
    global strips half spine
    foreach {kind y} $strips {
        if {$kind eq "tie"} {
            rect psd [expr {-$half}] [expr {$y - 0.25}] $half [expr {$y + 0.25}]
            rect psc [expr {-$half + 0.2}] [expr {$y - 0.1}] [expr {$half - 0.2}] [expr {$y + 0.1}]
            set reach $spine(vss)
        } else {
            rect nsd [expr {-$half}] [expr {$y - 0.25}] $half [expr {$y + 0.25}]
            rect nsc [expr {-$half + 0.2}] [expr {$y - 0.1}] [expr {$half - 0.2}] [expr {$y + 0.1}]
            set reach $spine(vdda)
        }
        hline metal1 $y [expr {-$reach}] $reach 0.3
        via 1 3 [expr {-$reach}] $y
        via 1 3 $reach $y
    }
}

# ----------------------------------------------------------------------------
# Floorplan, bottom up: MIMs and tank ports, detector NMOS, resistors with
# the front of the second stage in the I detector's bay, PMOS, then the NMOS
# of the second stage, timer, output and mirror. The I detector lies at x < 0
# and the Q dummy is its mirror image. Within a detector, v runs from its in
# (qn) side to its ip (qp) side, towards the middle.
# ----------------------------------------------------------------------------

set x_detector 20.5
proc at {side v} {
    global x_detector
    return [expr {$side * ($x_detector - $v)}]
}

set y_mim 3.6
set y_via 7.2

# MIM sides of xc_* and xsettle_cap
set coupling_mim 4.4
set timer_mim 2

set top_c1 [channel c1 8.3 {{hold_i hold_q}}]
set y_tie1 [expr {$top_c1 + 0.35}]
set y_row1 [expr {$y_tie1 + 2.05}]
set y_tie1_up [expr {$y_row1 + 2.05}]
strip tie $y_tie1
strip tie $y_tie1_up
set top_c2 [channel c2 [expr {$y_tie1_up + 0.35}] {
    nbias vdda pd bias_low bias_high high_foot {sense_i base sense_q} decide
}]
set y_res [expr {$top_c2 + 0.7}]

# front of the second stage in the I detector's resistor bay, and its channel
set y_front [expr {$top_c2 + 1.6}]
set top_g [channel g [expr {$y_front + 2.65}] {vdda vss pg sink1 good base}]

# Each bent rppd of the schematic is b + 1 straight segments in series.
# Magic's snake rppd extracts with both ends on one node and fails Rppd.a,
# so the segments are separate devices, their lengths set so that the chain
# with its extra contacts simulates as the bent resistor.
set l_gate 19.10
set l_keep 15.14
set l_hys 13.65
set l_base 4.39
set y_res_top [expr {$y_res + $l_gate + 0.56}]

set top_c3 [channel c3 [expr {$y_res_top + 0.8}] {
    bias_low bias_high vss {settle hys_top}
}]
set y_ntap [expr {$top_c3 + 0.35}]
set y_row3 [expr {$y_ntap + 1.85}]
set y_ntap_up [expr {$y_row3 + 1.85}]
strip ntap $y_ntap
strip ntap $y_ntap_up
set top_c4 [channel c4 [expr {$y_ntap_up + 0.35}] {
    {sink1 ok_mid} pg {settle bad hys_top base} settle_n {good amp_ok} pd nbias
}]
set y_tie4 [expr {$top_c4 + 0.35}]
set y_row4 [expr {$y_tie4 + 2.05}]
set y_tie4_up [expr {$y_row4 + 2.05}]
strip tie $y_tie4
strip tie $y_tie4_up
set y_top [channel c5 [expr {$y_tie4_up + 0.35}] {
    {ref1 sink2 sink_foot}
}]

# ----------------------------------------------------------------------------
# Detector: coupling and hold MIMs, NMOS row, gate resistors. Drawn for the
# I side (-1) and mirrored for the Q dummy (1).
# ----------------------------------------------------------------------------

proc detector_row {s} {
    return [list \
        [list tail2_$s sg13_lv_nmos 1 1 1 [list vss tail_$s] [list {vss b} [list tail_$s t -]] {nbias t u l}] \
        [list tail1_$s sg13_lv_nmos 1 1 1 [list tail_$s hold_$s] [list [list tail_$s t -] [list hold_$s b]] {nbias t u r}] \
        [list rep_$s sg13_lv_nmos 0.5 0.13 2 [list hold_$s rep_$s hold_$s] [list [list hold_$s b] [list rep_$s t -]] {bias_high t u l}] \
        [list cas_$s sg13_lv_nmos 1 0.5 1 [list rep_$s sense_$s] [list [list rep_$s t -] [list sense_$s t]] {bias_high t u l}] \
        [list pd_sense_$s sg13_lv_nmos 0.5 0.13 1 [list sense_$s vss] [list [list sense_$s t -] {vss b}] {pd t u r}] \
        [list pd_hold_$s sg13_lv_nmos 1 0.13 1 [list hold_$s vss] [list [list hold_$s b] {vss t}] {pd t u r}] \
    ]
}

proc detector {side} {
    global y_mim y_via y_row1 y_res y_res_top y_tie1 y_tie1_up l_gate pins coupling_mim
    if {$side < 0} {
        lassign {i ip in} s p n
    } else {
        lassign {q qp qn} s p n
    }
    row c1 c2 vss $y_tie1 $y_tie1_up

    # NMOS row, rectifiers at the ends
    set specs [detector_row $s]
    lassign [pack $specs 0.0 0.7] centres width
    set shift [expr {-$width / 2.0}]
    set rect_v [expr {$width / 2.0 + 0.7 + 0.405}]
    set rects [list \
        [list rect_$n sg13_lv_nmos 0.5 0.13 1 [list vdda hold_$s] [list {vdda t} [list hold_$s b]] [list gate_$n t - l]] \
        [list rect_$p sg13_lv_nmos 0.5 0.13 1 [list hold_$s vdda] [list {vdda t} [list hold_$s b]] [list gate_$p t - r]]]
    lappend specs {*}$rects
    foreach c $centres {lappend vs [expr {$c + $shift}]}
    lappend vs [expr {-$rect_v}] $rect_v
    foreach spec $specs v $vs {
        if {$side > 0} {set spec [mirrored $spec]}
        fet $spec [at $side $v] $y_row1
        set centre([lindex $spec 0]) $v
    }
    set gate_v [expr {$rect_v + 1.055}]

    # The tail units, the replicas and the cascode, and the cascode and its
    # power-down switch join on Metal2 in the row. The cascode's gate drop is
    # on its source side, away from the sense drop, because coupling from
    # sense into bias_high works against the trip.
    hline metal2 [expr {$y_row1 + 1.35}] [at $side [expr {$centre(tail2_$s) + 0.69}]] \
        [at $side [expr {$centre(tail1_$s) - 0.69}]] 0.5
    hline metal2 [expr {$y_row1 + 1.35}] [at $side [expr {$centre(cas_$s) + 0.44}]] \
        [at $side [expr {$centre(pd_sense_$s) - 0.255}]] 0.5
    set x1 [at $side $centre(rep_$s)]
    set x2 [at $side [expr {$centre(cas_$s) - 0.44}]]
    rect metal2 [expr {$x1 - 0.1}] [expr {$y_row1 + 1.1}] [expr {$x1 + 0.1}] [expr {$y_row1 + 1.65}]
    hline metal2 [expr {$y_row1 + 1.5}] $x1 $x2 0.3

    # coupling MIMs, tank ports, gate lines and resistors
    foreach node [list $n $p] sign {-1 1} {
        set v [expr {$sign * $gate_v}]
        set x [at $side $v]
        set plate [mim c_$node $x $y_mim $coupling_mim $y_via]
        rect metal5 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$y_mim - $plate + 0.5}]
        box [format %.3fum [expr {$x - 1.0}]] 0um [format %.3fum [expr {$x + 1.0}]] 1um
        label $node center metal5

        set outer [expr {$sign * ($gate_v + 1.6)}]
        segment r_${node}_a $x $y_res $l_gate
        segment r_${node}_b [at $side $outer] $y_res $l_gate
        join_ends $x [at $side $outer] $y_res_top
        metal3_line $x $y_via $y_res gate_$node
        via 2 3 $x $y_res
        pin c2 [at $side $outer] $y_res bias_low 2
    }
    # hold MIM, its top plate out under the nearest hold column of the row
    set x [at $side 0]
    set x_via {}
    foreach item $pins(c1) {
        lassign $item px py net
        if {$net eq "hold_$s" && ($x_via eq "" || abs($px - $x) < abs($x_via - $x))} {
            set x_via $px
        }
    }
    set plate [mim c_hold_$s $x $y_mim 4 $y_via $x_via]
    pin c1 $x_via $y_via hold_$s 3

    # bottom plate to the tie strip
    set strap [at $side -1.5]
    vline metal5 $strap [expr {$y_mim + $plate - 0.5}] $y_tie1 0.6
    via 1 5 $strap $y_tie1
    metal3_pad $strap $y_tie1 vss

    return $gate_v
}

set gate_v [detector -1]
detector 1

# ----------------------------------------------------------------------------
# Bias diodes and power-down between the detectors
# ----------------------------------------------------------------------------

row c1 c2 vss $y_tie1 $y_tie1_up
set middle1 {
    {pd_low sg13_lv_nmos 0.5 0.13 1 {bias_low vss} {{bias_low t} {vss b}} {pd t u l}}
    {low_diode sg13_lv_nmos 0.5 0.13 4 {base bias_low base bias_low base} {{bias_low t u 3} {base b u 0}} {bias_low t u l}}
    {high_diode sg13_lv_nmos 0.5 0.13 4 {high_foot bias_high high_foot bias_high high_foot} {{bias_high t u 1} {high_foot b u 4}} {bias_high t u r}}
    {pd_high sg13_lv_nmos 0.5 0.13 1 {vss bias_high} {{bias_high t} {vss b}} {pd t u r}}
}
lassign [pack $middle1 0.0 0.7] centres width
foreach spec $middle1 c $centres {
    fet $spec [expr {$c - $width / 2.0}] $y_row1
}

# ----------------------------------------------------------------------------
# xkeep, xhys and xbase between the detectors
# ----------------------------------------------------------------------------

set res_pitch 1.6
set names {keep_a keep_b keep_c hys base_a base_b base_c base_d base_e}
set lengths [list $l_keep $l_keep $l_keep $l_hys $l_base $l_base $l_base $l_base $l_base]
foreach name $names l $lengths k {0 1 2 3 4 5 6 7 8} {
    set rx($name) [expr {($k - 4) * $res_pitch}]
    set rtop($name) [segment r_$name $rx($name) $y_res $l]
}
# xkeep
pin c2 $rx(keep_a) $y_res high_foot 2
join_ends $rx(keep_a) $rx(keep_b) $rtop(keep_a)
join_ends $rx(keep_b) $rx(keep_c) $y_res
# xhys
vline metal2 $rx(hys) $rtop(hys) $rtop(keep_c) 0.4
join_ends $rx(keep_c) $rx(hys) $rtop(keep_c)
pin c3 $rx(keep_c) $rtop(keep_c) hys_top 2
join_ends $rx(hys) $rx(base_a) $y_res
# xbase
pin c2 $rx(base_a) $y_res base 2
join_ends $rx(base_a) $rx(base_b) $rtop(base_a)
join_ends $rx(base_b) $rx(base_c) $y_res
join_ends $rx(base_c) $rx(base_d) $rtop(base_c)
join_ends $rx(base_d) $rx(base_e) $y_res
pin g $rx(base_e) $rtop(base_e) vss 2

# ----------------------------------------------------------------------------
# Front of the second stage in the I detector's resistor bay, right over its
# cascode, so that sense_i and decide stay within a few um: the I load, cs,
# the first inverter and the top sink unit. good and the sink stack go on up
# to the rows above. The Q load sits in the mirror image of the I load.
# ----------------------------------------------------------------------------

proc local_strip {kind y x1 x2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    set diffusion [expr {$kind eq "tie" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "tie" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    hline metal1 $y $x1 $x2 0.3
}

# the bay, over 1.4 um clear of the gate resistors
set bay_left [expr {[at -1 -$gate_v] + 1.7}]
set bay_right [expr {[at -1 $gate_v] - 1.7}]
set y_front_tie [expr {$y_front + 2.05}]
set y_front_tap [expr {$y_front + 1.85}]

set front_n {
    {good_n sg13_lv_nmos 0.15 0.13 1 {good vss} {{good b u 0 -0.45} {vss t}} {decide b d r}}
    {sink1 sg13_lv_nmos 1 1 1 {sink1 decide} {{sink1 t u} {decide b d}} {nbias b d l}}
}
set front_p {
    {good_p sg13_lv_pmos 0.3 0.3 1 {vdda good} {{vdda t} {good b u 1 0.45}} {decide b d l}}
    {cs sg13_lv_pmos 0.3 0.5 1 {vdda decide} {{vdda t} {decide b d}} {sense_i b d l}}
    {load_i sg13_lv_pmos 0.5 1 2 {vdda sense_i vdda} {{vdda t} {sense_i b d 1}} {pg t u r}}
}
lassign [pack $front_n $bay_left 0.7] centres n_end
row c2 g vss $y_front_tie $y_front_tie
foreach spec $front_n c $centres {
    fet $spec $c $y_front
}
set p_start [expr {$n_end + 1.3}]
lassign [pack $front_p $p_start 0.7] centres p_end
if {$p_end > $bay_right} {
    error "the front of the second stage overruns the bay by [expr {$p_end - $bay_right}] um"
}
row c2 g vdda $y_front_tap $y_front_tap
foreach spec $front_p c $centres {
    fet $spec $c $y_front
    set front_x([lindex $spec 0]) $c
}
set spec [mirrored [lindex $front_p end]]
lset spec 0 load_q
set spec [string map {sense_i sense_q} $spec]
fet $spec [expr {-$front_x(load_i)}] $y_front

# substrate tie over the NMOS, n-well and tap over the PMOS, each side alike
local_strip tie $y_front_tie [expr {$bay_left - 0.2}] [expr {$n_end + 0.2}]
foreach side {-1 1} {
    set x1 [expr {$side * ($p_start - 0.2)}]
    set x2 [expr {$side * ($p_end + 0.2)}]
    local_strip tap $y_front_tap $x1 $x2
    rect nwell [expr {$side * ($p_start - 0.6)}] [expr {$y_front - 1.2}] \
        [expr {$side * ($p_end + 0.6)}] [expr {$y_front_tap + 0.6}]
}
set x [clear_x [expr {$n_end - 0.3}] $y_front_tie $trunk(g,vss) vss 2.0]
pin g $x $y_front_tie vss 1
foreach side {-1 1} {
    set x [clear_x [expr {$side * ($p_start + 0.3)}] $y_front_tap $trunk(g,vdda) vdda 2.0]
    pin g $x $y_front_tap vdda 1
}

# ----------------------------------------------------------------------------
# NMOS row: hysteresis switch, second inverter and output over the I bay,
# the rest of the sink stack and the timer towards the middle, then the
# reference stack of the bias mirror. hys_top and base climb straight into
# the switch's drops, good 4 um aside of them.
# ----------------------------------------------------------------------------

set stage4 {
    {hys_sw sg13_lv_nmos 1 0.13 2 {base hys_top base} {{hys_top b} {base t d 2 0.7}} {good b d l}}
    {bad_n sg13_lv_nmos 0.15 0.13 1 {vss bad} {{bad b} {vss t}} {good b d l}}
    {ok_n1 sg13_lv_nmos 0.3 0.13 1 {vss amp_ok} {{amp_ok b} {vss t}} {bad b d l}}
    {ok_n2 sg13_lv_nmos 0.3 0.13 1 {amp_ok vss} {{amp_ok b} {vss t}} {settle_n b d r}}
}
set timer4 {
    {sink2 sg13_lv_nmos 1 1 1 {sink1 sink2} {{sink1 b d} {sink2 t}} {nbias b d l}}
    {sink3 sg13_lv_nmos 1 1 1 {sink2 sink_foot} {{sink2 t} {sink_foot t}} {nbias b d l}}
    {sink_en sg13_lv_nmos 1 0.13 1 {sink_foot vss} {{sink_foot t} {vss b}} {settle b d r}}
    {settle_n sg13_lv_nmos 0.15 0.13 1 {vss settle_n} {{settle_n b} {vss t}} {settle b d l}}
    {pd_settle sg13_lv_nmos 0.5 0.13 1 {settle vss} {{settle b} {vss t}} {pd b d r}}
}
set x_hys [expr {$front_x(good_p) - 2.5}]
set climb_good [expr {$x_hys - 4.0}]
set climb_hys $x_hys
set climb_base [expr {$x_hys + 0.51 + 0.7}]
set left [lindex [reach [lindex $stage4 0]] 0]
lassign [pack $stage4 [expr {$x_hys - $left}] 0.7] centres stage4_end
foreach spec $stage4 c $centres {
    set x4([lindex $spec 0]) $c
}

# a gap for the amp_ok port line, then the sink stack, timer and references
set amp_ok_x [expr {$stage4_end + 0.9}]
lassign [pack $timer4 [expr {$amp_ok_x + 0.9}] 0.7] centres timer4_end
foreach spec $timer4 c $centres {
    set x4([lindex $spec 0]) $c
}
set ref4 {
    {ref1 sg13_lv_nmos 1 1 1 {pg ref1} {{pg b} {ref1 t}} {nbias b d l}}
    {ref2 sg13_lv_nmos 1 1 1 {ref1 vss} {{ref1 t} {vss b}} {nbias b d l}}
}
lassign [pack $ref4 [expr {$timer4_end + 1.5}] 0.7] centres
foreach spec $ref4 c $centres {
    set x4([lindex $spec 0]) $c
}

row c4 c5 vss $y_tie4 $y_tie4_up
foreach spec [concat $stage4 $timer4 $ref4] {
    fet $spec $x4([lindex $spec 0]) $y_row4
}

# ----------------------------------------------------------------------------
# PMOS row in one n-well: second inverter and output pair right of the
# climb, timer source and inverter over the timer, then the bias sources,
# the mirror diode and the bias_low boost
# ----------------------------------------------------------------------------

row c3 c4 vdda $y_ntap $y_ntap_up

# bad_p's drain drop lands on ok_n1's gate drop
set stage3 {
    {bad_p sg13_lv_pmos 0.15 1 1 {vdda bad} {{vdda b} {bad t}} {good t u l}}
    {ok_p1 sg13_lv_pmos 0.6 0.5 1 {vdda ok_mid} {{vdda b} {ok_mid t}} {bad t u l}}
    {ok_p2 sg13_lv_pmos 0.6 0.5 1 {ok_mid amp_ok} {{ok_mid t} {amp_ok t}} {settle_n t u r}}
}
set left [lindex [reach [lindex $stage3 0]] 0]
set start [expr {$x4(ok_n1) - 0.255 - 0.8 - 0.69 - $left}]
if {$start < $climb_base + 0.6} {
    error "bad_p reaches into the climb"
}
lassign [pack $stage3 $start 0.7] centres
foreach spec $stage3 c $centres {
    fet $spec $c $y_row3
}

set timer3 {
    {settle_src sg13_lv_pmos 0.5 1 1 {vdda settle} {{vdda b} {settle t}} {pg t u l}}
    {settle_p sg13_lv_pmos 0.15 1 1 {vdda settle_n} {{vdda b} {settle_n t}} {settle t u l}}
    {low_src sg13_lv_pmos 0.5 1 4 {vdda bias_low vdda bias_low vdda} {{vdda t} {bias_low b}} {pg t u r}}
    {ref_load sg13_lv_pmos 0.5 1 4 {vdda pg vdda pg vdda} {{vdda b} {pg t}} {pg t u r}}
    {high_src sg13_lv_pmos 0.5 1 4 {vdda bias_high vdda bias_high vdda} {{vdda t} {bias_high b}} {pg t u r}}
    {low_boost sg13_lv_pmos 1 0.5 2 {low_boost vdda low_boost} {{vdda b} {low_boost t -}} {pg b u l}}
    {low_boost_sw sg13_lv_pmos 1 0.13 1 {low_boost bias_low} {{low_boost t -} {bias_low b}} {settle b u r}}
}
# settle_src's drain drop lands on pd_settle's, and the timer link rises in it
set settle_drop [expr {$x4(pd_settle) - 0.255}]
set left [lindex [reach [lindex $timer3 0]] 0]
lassign [pack $timer3 [expr {$settle_drop - 0.69 - $left}] 0.7] centres
foreach spec $timer3 c $centres {
    fet $spec $c $y_row3
    set x3([lindex $spec 0]) $c
}

# boost source and switch share low_boost on Metal2
hline metal2 [expr {$y_row3 + 0.5 + 0.85}] [expr {$x3(low_boost) + 0.88}] [expr {$x3(low_boost_sw) - 0.255}] 0.5

# ----------------------------------------------------------------------------
# Timer MIM between the detectors, above channel g
# ----------------------------------------------------------------------------

set settle_x $rx(base_c)
set settle_y [expr {$top_g + 2.6}]
set settle_via [expr {$settle_y + $timer_mim / 2.0 + 0.6 + 1.4}]
set plate [mim c_settle $settle_x $settle_y $timer_mim $settle_via]
pin c3 $settle_x $settle_via settle 3
set strap [expr {$settle_x - 1.5}]
vline metal5 $strap [expr {$settle_y + $plate - 0.5}] [expr {$settle_via + 1.0}] 0.6
pin c3 $strap [expr {$settle_via + 1.0}] vss 5

# ----------------------------------------------------------------------------
# Links between channels
# ----------------------------------------------------------------------------

foreach {net x lower upper} {
    bias_low -5.6 c2 c3
    bias_high -4.0 c2 c3
} {
    link $net $x $lower $upper
}
pin g $rx(base_a) $y_res base 2
link good $climb_good g c4 0
link hys_top $climb_hys c3 c4 0
link base $climb_base g c4 0
link sink1 [expr {$x4(sink2) - 0.69}] g c4 1.0
link settle $settle_drop c3 c4 0
link pg [expr {($rx(keep_a) + [at -1 [expr {$gate_v + 1.6}]]) / 2.0}] g c4 1.0

# pd climbs at the I edge and nbias at the Q edge, so that the four gate
# lines see the same wiring
set x_edge [expr {$x_detector + 12.4}]
link pd [expr {-$x_edge - 0.8}] c2 c4 0
link nbias [expr {$x_edge + 0.8}] c2 c4 0

# ----------------------------------------------------------------------------
# Spines, trunks, ports
# ----------------------------------------------------------------------------

set half [expr {$x_edge + 2.3}]
array set spine [list vss [expr {$half + 1.0}] vdda [expr {$half + 2.5}]]

# The vss spine runs beside the outer coupling MIMs (in, qn); a vss line as
# far from the inner ones (ip, qp) gives them the same neighbour.
set plate [expr {$coupling_mim / 2.0 + 0.6}]
set plate_gap [expr {$spine(vss) - 0.5 - (abs([at -1 -$gate_v]) + $plate)}]
foreach side {-1 1} {
    set x [expr {$side * (abs([at -1 $gate_v]) - $plate - $plate_gap - 0.5)}]
    metal3_line $x 0 $y_tie1 vss 1.0
    via 1 3 [expr {$x + $side * 0.3}] $y_tie1
}

# nbias and pd ports at the left end of their trunks, amp_ok at the top
# above the output pair
foreach net {nbias pd} {
    lappend pins(c4) [list [expr {-$half}] $trunk(c4,$net) $net link]
}
pin c4 $amp_ok_x $y_top amp_ok 3

foreach name {c1 c2 g c3 c4 c5} {
    draw_channel $name
}
draw_strips
rect nwell [expr {-$half - 0.5}] [expr {$y_ntap - 0.6}] [expr {$half + 0.5}] [expr {$y_ntap_up + 0.6}]

foreach net {vdda vss} {
    foreach x [list [expr {-$spine($net)}] $spine($net)] {
        metal3_line $x 0 $y_top $net 1.0
    }
    box [format %.3fum [expr {-$spine($net) - 0.5}]] [format %.3fum [expr {$y_top - 1.0}]] \
        [format %.3fum [expr {-$spine($net) + 0.5}]] [format %.3fum $y_top]
    label $net center metal3
}
foreach net {nbias pd} {
    box [format %.3fum [expr {-$half}]] [format %.3fum [expr {$trunk(c4,$net) - 0.25}]] \
        [format %.3fum [expr {-$half + 1.0}]] [format %.3fum [expr {$trunk(c4,$net) + 0.25}]]
    label $net center metal4
}
box [format %.3fum [expr {$amp_ok_x - 0.15}]] [format %.3fum [expr {$y_top - 1.0}]] \
    [format %.3fum [expr {$amp_ok_x + 0.15}]] [format %.3fum $y_top]
label amp_ok center metal3

check_metal3
finish wq_monitor
