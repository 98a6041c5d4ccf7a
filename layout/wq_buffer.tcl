# Wader-Quad LO buffer layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/wq_buffer.tcl

source layout/wq_common.tcl

set build build/layout
file mkdir $build
cd $build
load wq_buffer -silent
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The p side sits at x < 0 and the n side is its mirror image. The tank
# inputs come in at the bottom, which faces the core, and the outputs leave
# at the top.
set half 37.0
set spine [expr {$half + 2.0}]
set x_pair 9.0
set x_cap 14.5

# vdda channel
set top_c0 [channel 0.0 [list [list vdda $half]]]

# ----------------------------------------------------------------------------
# Followers: drains down to vdda, sources up to sp and sn, gates down to
# the tank inputs on TopMetal1
# ----------------------------------------------------------------------------

set w_follow 2.0
set y_follow [expr {$top_c0 + 1.3 + $w_follow / 2.0}]
tie [expr {$top_c0 + 0.35}] [expr {-$half}] $half
set y_c1 [expr {$y_follow + $w_follow / 2.0 + 1.2}]
tie [expr {$y_c1 - 0.35}] [expr {-$half}] $half
set top_c1 [channel $y_c1 [list {vss 0} [list sp $half] [list sn $half] {vss 0}]]
set far_up [expr {$top_c1 - 0.9}]
set far_down [expr {$y_c1 + 0.9}]

foreach name {follow_p follow_n} side {-1 1} net {sp sn} input {inp inn} {
    set xc [expr {$side * $x_pair}]
    lassign [mos $name sg13_lv_nmos $w_follow 0.13 20 $xc $y_follow down up down $side] \
        ux uy dx dy gx gy
    foreach offset {-2.55 0 2.55} {
        through [expr {$xc + $offset}] $uy $net $far_up
        to_trunk [expr {$xc + $offset}] $dy vdda
    }
    via 3 6 $gx $gy
    vline metal6 $gx 0.0 [expr {$gy + 0.9}] 2.0
    box [format %.3fum [expr {$gx - 1}]] 0um [format %.3fum [expr {$gx + 1}]] 2um
    label $input center metal6
}

# ----------------------------------------------------------------------------
# Tail units: four a side in one row, each side's centroid at x = 0 and the
# n units the mirror image of the p units
# ----------------------------------------------------------------------------

set w_tail 2.5
set y_tail [expr {$top_c1 + 1.3 + $w_tail / 2.0}]
tie [expr {$top_c1 + 0.35}] [expr {-$half}] $half
set y_c2 [expr {$y_tail + $w_tail / 2.0 + 1.2}]
tie [expr {$y_c2 - 0.35}] [expr {-$half}] $half
set top_c2 [channel $y_c2 [list [list nbuf $half] {vss 0} [list sp_ft $half] [list sn_ft $half] {vss 0} [list en $half]]]

array set tail_drain {P sp N sn}
array set tail_source {P sp_ft N sn_ft}
array set count {P 0 N 0}
foreach unit {P N N P N P P N} xc [slots 8 9.0] {
    set name tail_[string tolower $unit][incr count($unit)]
    set side [expr {$xc < 0 ? -1 : 1}]
    lassign [mos $name sg13_lv_nmos $w_tail 0.5 8 $xc $y_tail up down up $side] \
        ux uy dx dy gx gy
    through $dx $dy $tail_drain($unit) $far_down
    to_trunk $ux $uy $tail_source($unit)
    to_trunk $gx $gy nbuf
}

# ----------------------------------------------------------------------------
# Footers: drains down to sp_ft and sn_ft, gates down to en, sources up to
# a vss strap on the tie strip above
# ----------------------------------------------------------------------------

set w_foot 2.0
set y_foot [expr {$top_c2 + 1.3 + $w_foot / 2.0}]
tie [expr {$top_c2 + 0.35}] [expr {-$half}] $half
set y_strap [expr {$y_foot + $w_foot / 2.0 + 0.85}]
tie $y_strap [expr {-$half}] $half

foreach name {foot_p foot_n} side {-1 1} net {sp_ft sn_ft} {
    set xc [expr {$side * $x_pair}]
    lassign [mos $name sg13_lv_nmos $w_foot 0.13 20 $xc $y_foot up down down $side] \
        ux uy dx dy gx gy
    to_trunk $dx $dy $net
    to_trunk $gx $gy en
    for {set k 0} {$k <= 20} {incr k 2} {
        via 1 2 [expr {$xc - 5.1 + $k * 0.51}] $uy
    }
}

# The footers' source buses join into one Metal2 strap out to the spines,
# so that their 3.2 mA does not return through the tie strip's thin Metal1.
hline metal2 $y_strap [expr {-$spine}] $spine 0.5
via 2 3 [expr {-$spine}] $y_strap
via 2 3 $spine $y_strap

# ----------------------------------------------------------------------------
# Output capacitors: top plates up from sp and sn on TopMetal1, bottom
# plates out to the mixer gates on Metal5
# ----------------------------------------------------------------------------

set cap 25.8
set y_cap [expr {$y_strap + 1.0 + $cap / 2.0 + 0.6}]
set y_top [expr {$y_cap + $cap / 2.0 + 0.6 + 2.0}]
foreach name {cout_p cout_n} side {-1 1} net {sp sn} output {outp outn} {
    set xc [expr {$side * $x_cap}]
    place cap_cmim $name $xc $y_cap w $cap l $cap
    via 4 6 $xc $trunk($net)
    vline metal6 $xc [expr {$trunk($net) - 0.9}] $y_cap 2.0
    vline metal5 $xc $y_cap $y_top 2.0
    box [format %.3fum [expr {$xc - 1}]] [format %.3fum [expr {$y_top - 2}]] \
        [format %.3fum [expr {$xc + 1}]] [format %.3fum $y_top]
    label $output center metal5
}

# ----------------------------------------------------------------------------
# vss spines, ports, output
# ----------------------------------------------------------------------------

foreach x [list [expr {-$spine}] $spine] {
    vline metal3 $x 0.0 [expr {$y_strap + 0.5}] 2.0
}
edge_ports {vdda nbuf en}

finish wq_buffer
