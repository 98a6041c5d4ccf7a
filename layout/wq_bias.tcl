# Wader-Quad bias layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/wq_bias.tcl

source layout/wq_common.tcl

set build build/layout
file mkdir $build
cd $build
load wq_bias -silent
snap internal

# Metal4 trunks of a channel from its bottom edge; returns its top edge
proc channel {bottom keys} {
    global trunk half
    set y [expr {$bottom + 0.9}]
    foreach key $keys {
        set trunk($key) $y
        hline metal4 $y [expr {-$half}] $half 0.5
        set y [expr {$y + 1.2}]
    }
    return [expr {$y - 0.3}]
}

proc to_trunk {x y key} {
    global trunk
    vline metal3 $x $y $trunk($key)
    via 2 3 $x $y
    via 3 4 $x $trunk($key)
}

# Metal3 link through the trunks of one net
proc connect {x keys} {
    global trunk
    set ys {}
    foreach key $keys {
        lappend ys $trunk($key)
        via 3 4 $x $trunk($key)
    }
    vline metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Metal3 wire between two Metal2 buses
proc jumper {x y1 y2} {
    vline metal3 $x $y1 $y2
    via 2 3 $x $y1
    via 2 3 $x $y2
}

# A kit transistor as "mos" draws it. The single gate of a 0.13 um device
# has contacts too short for the Metal1 area rule, so the unused one gets a pad.
proc device {name kind w l nf xc yc even odd gate_side outer {gate_x ""}} {
    set points [mos $name $kind $w $l $nf $xc $yc $even $odd $gate_side $outer $gate_x]
    if {$nf == 1 && $l < 0.2} {
        set unused [expr {2 * $yc - [lindex $points 5]}]
        hline metal1 $unused [expr {$xc - 0.3}] [expr {$xc + 0.3}] 0.16
    }
    return $points
}

# A dummy with its drain, source and gate all on the rail strip at the top
# edge of its row, which LVS then drops.
proc dummy {name kind w l nf xc yc outer} {
    lassign [device $name $kind $w $l $nf $xc $yc up up up $outer] ux uy dx dy gx gy
    via 1 2 $ux $uy
    rect metal1 [expr {$gx - 0.2}] $gy [expr {$gx + 0.2}] $uy
    rect metal2 [expr {$gx - 0.2}] $gy [expr {$gx + 0.2}] $uy
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Three rows from the bottom: the 0.13 um footers and switches, the NMOS
# diodes with the reference pair, and the PMOS mirror in its n-well. The
# footer nets run straight up from each footer to its device. The upper
# channel gives the NMOS and PMOS rows their own trunks, and the links at
# the right join each net's trunks in both channels.
set half 15.0
set spine [expr {$half + 2.0}]
set x_vdda [expr {-$half + 0.4}]

# ----------------------------------------------------------------------------
# Footers and switches: sources down to the tie strip, drains and gates up.
# Bottoms are level, so that every source bus lies on the strip.
# ----------------------------------------------------------------------------

set y_tie0 0.5
tie $y_tie0 [expr {-$half}] $half
set bottom1 [expr {$y_tie0 + 0.85}]
set top1 [expr {$bottom1 + 2.5}]
tie [expr {$top1 + 0.85}] [expr {-$half}] $half
set top_c1 [channel [expr {$top1 + 1.2}] {en pd nbias_low nbuf_low nmon_low}]

# name w nf x drain gate outer gate_x
set lower_row {
    shunt          2.0 2 -12.0 nbias_low pd -1 {}
    bufdiode_foot  2.5 2  -7.5 {}        en -1 {}
    ref_foot       2.5 1  -1.0 {}        en  1 0.0
    sink_foot      2.5 1   1.0 {}        en -1 0.0
    bufoff         2.0 1   5.0 nbuf_low  pd  1 {}
    monoff         1.0 1   8.0 nmon_low  pd  1 {}
}
foreach {name w nf xc drain gate outer gate_x} $lower_row {
    set yc [expr {$bottom1 + $w / 2.0}]
    lassign [device $name sg13_lv_nmos $w 0.13 $nf $xc $yc down up up $outer $gate_x] \
        ux uy dx dy gx gy
    via 1 2 $dx $dy
    to_trunk $gx $gy $gate
    if {$drain ne ""} {
        to_trunk $ux $uy $drain
    }
    set drain_y($name) $uy
}

# ----------------------------------------------------------------------------
# NMOS diodes and the reference/sink pair, a dummy at each end of the pair.
# Sources down (the footer nets straight to their footers), drains and
# gates up.
# ----------------------------------------------------------------------------

set w_pair 5.0
set bottom2 [expr {$top_c1 + 1.3}]
set y_row2 [expr {$bottom2 + $w_pair / 2.0}]
tie [expr {$top_c1 + 0.35}] [expr {-$half}] $half
set top2 [expr {$bottom2 + $w_pair}]
tie [expr {$top2 + 0.85}] [expr {-$half}] $half
set y_c2 [expr {$top2 + 1.2}]
set top_c2 [channel $y_c2 {nbias vdda boost nbuf nmon pbias nbuf_up nmon_up}]

lassign [device boost sg13_lv_nmos 2.5 0.13 4 -12.0 $y_row2 down up up -1] ux uy dx dy gx gy
to_trunk $dx $dy nbias_low
to_trunk $ux $uy vdda
to_trunk $gx $gy boost

lassign [device bufdiode sg13_lv_nmos 2.5 0.5 4 -7.5 $y_row2 down up up -1] ux uy dx dy gx gy
jumper $dx $drain_y(bufdiode_foot) $dy
to_trunk $ux $uy nbuf
to_trunk $gx $gy nbuf

dummy ref_dummy sg13_lv_nmos $w_pair 0.5 1 -3.0 $y_row2 -1
dummy sink_dummy sg13_lv_nmos $w_pair 0.5 1 3.0 $y_row2 1

# Both gates meet on one pad between the pair; the two devices face the same way.
foreach name {ref sink} xc {-1.0 1.0} outer {1 -1} drain {nbias pbias} {
    lassign [device $name sg13_lv_nmos $w_pair 0.5 1 $xc $y_row2 down up up $outer 0.0] \
        ux uy dx dy gx gy
    jumper $dx $drain_y(${name}_foot) $dy
    to_trunk $ux $uy $drain
}
to_trunk $gx $gy nbias

lassign [device mondiode sg13_lv_nmos 1.0 1.0 1 7.5 $y_row2 down up up 1] ux uy dx dy gx gy
via 1 2 $dx $dy
rect metal1 [expr {$dx - 0.2}] [expr {$top_c1 + 0.35}] [expr {$dx + 0.2}] $dy
to_trunk $ux $uy nmon
to_trunk $gx $gy nmon

foreach net {nbias nbuf nmon} x {11.0 12.0 13.0} {
    connect $x [lsearch -all -inline [array names trunk] $net*]
}

# ----------------------------------------------------------------------------
# PMOS mirror: the diode (A) and the buffer line (B) in two-finger units
# about the monitor line's device (M), every group centred on x = 0, a dummy
# at each end. Sources up to the n-well tap, drains down, gates on one
# Metal1 line along the bottom.
# ----------------------------------------------------------------------------

set w_unit 4.0
set bottom3 [expr {$top_c2 + 1.3}]
set y_row3 [expr {$bottom3 + $w_unit / 2.0}]
set y_ntap [expr {$bottom3 + $w_unit + 0.85}]
set ntap [expr {$half - 1.2}]
rect nwell [expr {-$half + 0.8}] [expr {$bottom3 - 0.6}] [expr {$half - 0.8}] [expr {$y_ntap + 0.6}]
rect nsd [expr {-$ntap}] [expr {$y_ntap - 0.25}] $ntap [expr {$y_ntap + 0.25}]
rect nsc [expr {-$ntap + 0.2}] [expr {$y_ntap - 0.1}] [expr {$ntap - 0.2}] [expr {$y_ntap + 0.1}]
rect metal1 [expr {-$ntap + 0.15}] [expr {$y_ntap - 0.15}] [expr {$ntap - 0.15}] [expr {$y_ntap + 0.15}]
hline metal2 $y_ntap $x_vdda [expr {$ntap + 0.1}] 0.5
vline metal3 $x_vdda $trunk(vdda) $y_ntap
via 3 4 $x_vdda $trunk(vdda)
via 2 3 $x_vdda $y_ntap

array set unit_drain {A pbias B nbuf_up}
array set count {A 0 B 0}
set pitch 3.0
foreach unit {D B A B M B A B D} k {-4 -3 -2 -1 0 1 2 3 4} {
    set xc [expr {$k * $pitch}]
    set inward [expr {$xc < 0 ? 1 : -1}]
    switch $unit {
        D {
            dummy pdummy[expr {$xc < 0 ? 1 : 2}] sg13_lv_pmos $w_unit 0.5 2 $xc $y_row3 [expr {-$inward}]
        }
        M {
            # bottom level with the units, so that its gate meets their line
            set yc [expr {$bottom3 + 0.8}]
            lassign [device pmon sg13_lv_pmos 1.6 0.5 1 $xc $yc up down down -1 [expr {-$pitch / 2}]] \
                ux uy dx dy gx gy
            jumper $xc $uy $y_ntap
            to_trunk $dx $dy nmon_up
        }
        default {
            set name [expr {$unit eq "A" ? "pdiode" : "pbuf"}][incr count($unit)]
            lassign [device $name sg13_lv_pmos $w_unit 0.5 2 $xc $y_row3 up down down \
                $inward [expr {$xc + $pitch / 2 * $inward}]] ux uy dx dy gx gy
            via 1 2 $ux $uy
            to_trunk $dx $dy $unit_drain($unit)
            if {$unit eq "A"} {
                to_trunk $gx $gy pbias
            }
        }
    }
}
set reach [expr {3 * $pitch + 0.88}]
hline metal1 [expr {$bottom3 - 0.22}] [expr {-$reach}] $reach 0.16

# ----------------------------------------------------------------------------
# vss spines, ports, output
# ----------------------------------------------------------------------------

foreach x [list [expr {-$spine}] $spine] {
    vline metal3 $x 0.0 [expr {$top2 + 1.35}] 2.0
}
edge_ports {en pd nbias vdda boost nbuf nmon}

finish wq_bias
