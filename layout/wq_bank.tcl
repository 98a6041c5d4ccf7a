# Wader-Quad tank bank layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/wq_bank.tcl

source layout/wq_common.tcl

set build build/layout
file mkdir $build
cd $build
load wq_bank -silent
snap internal

# substrate tie strip, its diffusion in pieces between the resistor rings and
# its Metal1 run out to the vss spines
proc tie {y centres half} {
    global spine
    foreach x $centres {
        rect psd [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
        rect psc [expr {$x - $half + 0.2}] [expr {$y - 0.1}] [expr {$x + $half - 0.2}] [expr {$y + 0.1}]
    }
    hline metal1 $y [expr {-$spine}] $spine 0.3
    via 1 3 [expr {-$spine}] $y
    via 1 3 $spine $y
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Seven units in a row about x = 0, the fixed capacitor at the left end and a
# dummy plate on p at the right end. Each unit is its own image under a half
# turn about its centre (p side above, n side below), and so is the row, since
# the code order reads the same from both ends.
set pitch 14.0
set res_x 5.8
set mim_y 15.1
set stack_y 9.9
set head_y 19.24
set tie_y 3.0
set fixed_size 25.68
set fixed_x 64.6
set fixed_y [expr {4.0 + (26.4 - $fixed_size) / 2.0}]
set spine 80.5
set rail_end [expr {$spine + 1.0}]
set edge [expr {$spine + 6.0}]

# rails over the unit capacitors, p above and n below
set rail_in [expr {$mim_y - 4.3}]
set rail_out [expr {$mim_y + 4.3}]

array set code_y {0 -1.0 1 0.0 2 1.0}
array set code_b_y {0 21.2 1 22.4 2 23.6}
array set link_x {0 83.0 1 84.2 2 85.4}

# unit, code line, from left to right; codes 0, 1 and 2 share one centroid
set units {
    b2a 2
    b1a 1
    b2b 2
    b0  0
    b2c 2
    b1b 1
    b2d 2
}

# ----------------------------------------------------------------------------
# Code lines: Metal4 over the switches for the gates, and a set above and
# below the row for the bias resistors, joined at the right end
# ----------------------------------------------------------------------------

foreach code {0 1 2} {
    hline metal4 $code_y($code) [expr {-$rail_end}] $edge 0.4
    hline metal4 $code_b_y($code) [expr {-$rail_end}] $edge
    hline metal4 [expr {-$code_b_y($code)}] [expr {-$rail_end}] [expr {$link_x($code) + 0.25}]
    vline metal3 $link_x($code) [expr {-$code_b_y($code)}] $code_b_y($code)
    via 3 4 $link_x($code) $code_b_y($code)
    via 3 4 $link_x($code) [expr {-$code_b_y($code)}]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# One unit centred at (xc, 0): the p capacitor above the switch and the n
# capacitor below it, each bottom plate stacked down to its side of the
# switch and out to its bias resistor, whose far end takes code_b from the
# set of lines on the other side of the row.
proc unit {name xc code} {
    global res_x mim_y stack_y head_y code_y code_b_y

    place cap_cmim ${name}_cp $xc $mim_y w 8 l 8
    place cap_cmim ${name}_cn $xc [expr {-$mim_y}] w 8 l 8

    lassign [mos ${name}_sw sg13_lv_nmos 2.0 0.13 7 $xc 0 up down up 1] \
        ux uy dx dy gx gy
    drop $gx $gy $code_y($code)

    # Bottom plates down to the switch. Via4 keeps 0.81 um from the MIM edge
    # (MIM.i in Magic's rules, which the KLayout deck does not check).
    foreach side {1 -1} bus_y [list $uy $dy] {
        set y [expr {$side * $stack_y}]
        vline metal2 $xc $bus_y $y
        via 2 5 $xc $y
        rect metal5 [expr {$xc - 0.5}] [expr {$y - $side * 0.3}] \
            [expr {$xc + 0.5}] [expr {$side * ($mim_y - 4.5)}]
    }

    # bias resistors: plate end by the capacitor, code_b end across the row
    foreach side {1 -1} suffix {x y} {
        set x [expr {$xc - $side * $res_x}]
        place rppd ${name}_r$suffix $x 0 w 0.5 l 38 bar 0
        set head [expr {$side * $head_y}]
        via 2 5 $x $head
        rect metal5 [expr {$x - $side * 0.5}] [expr {$head - $side * 0.5}] \
            [expr {$xc - $side * 4.5}] [expr {$side * ($mim_y + 4.6)}]
        drop $x [expr {-$head}] [expr {-$side * $code_b_y($code)}]
    }
}

set centres {}
set k 0
foreach {name code} $units {
    set xc [expr {($k - 3) * $pitch}]
    unit $name $xc $code
    lappend centres $xc
    incr k
}

foreach side {1 -1} {
    tie [expr {$side * $tie_y}] $centres 4.5
}

# ----------------------------------------------------------------------------
# Fixed capacitor and its dummy
# ----------------------------------------------------------------------------

# The fixed capacitor sits up by fixed_y so that its top plate meets the p rail
# and clears the n rail. Its bottom plate reaches down to the n rail.
set plate [expr {$fixed_size / 2.0 + 0.6}]
set tab [expr {2.5 + 26.4 - $fixed_size}]
place cap_cmim fix [expr {-$fixed_x}] $fixed_y w $fixed_size l $fixed_size
rect metal5 [expr {-$fixed_x - $plate}] [expr {$fixed_y - $plate - $tab}] \
    [expr {-$fixed_x + $plate}] [expr {$fixed_y - $plate}]

# A bare Metal5 plate on p under the p rail at the right end stands in for the
# fixed bottom plate on n. It is as tall as that plate with its tab, and its
# width was set on the extracted netlist so that p and n carry the same
# capacitance, since Magic also gives the fixed top plate some to the substrate.
set dummy_width [expr {2.0 * $plate - 0.3}]
rect metal5 [expr {$fixed_x - $plate}] [expr {$fixed_y - $plate}] \
    [expr {$fixed_x - $plate + $dummy_width}] [expr {$fixed_y + $plate + $tab}]

for {set x [expr {-$plate + 1.0}]} {$x < $plate - 0.9} {set x [expr {$x + 2.0}]} {
    via 5 6 [expr {-$fixed_x + $x}] [expr {-$rail_in - 0.9}]
    via 5 6 [expr {$fixed_x - $x}] [expr {$rail_in + 0.9}]
}

# ----------------------------------------------------------------------------
# Rails, vss spines, ports, output
# ----------------------------------------------------------------------------

foreach side {1 -1} {
    rect metal6 [expr {-$rail_end}] [expr {$side * $rail_in}] $rail_end [expr {$side * $rail_out}]
}

foreach x [list [expr {-$spine}] $spine] {
    vline metal3 $x [expr {-$tie_y - 0.5}] [expr {$tie_y + 0.5}] 2.0
}

foreach net {p n} side {1 -1} {
    box [format %.3fum [expr {-$rail_end}]] [format %.3fum [expr {$side * $rail_in}]] \
        [format %.3fum [expr {-$rail_end + 2.0}]] [format %.3fum [expr {$side * $rail_out}]]
    label $net center metal6
}
box [format %.3fum [expr {-$spine - 1}]] [format %.3fum [expr {-$tie_y - 0.5}]] \
    [format %.3fum [expr {-$spine + 1}]] [format %.3fum [expr {$tie_y + 0.5}]]
label vss center metal3
foreach code {0 1 2} {
    foreach net [list code$code code${code}_b] y [list $code_y($code) $code_b_y($code)] {
        box [format %.3fum [expr {$edge - 1}]] [format %.3fum [expr {$y - 0.2}]] \
            [format %.3fum $edge] [format %.3fum [expr {$y + 0.2}]]
        label $net center metal4
    }
}

finish wq_bank
