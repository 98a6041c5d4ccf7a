# Extracted wiring capacitance of each tank node, from the core netlist of the run
source [file join [file dirname [info script]] post_common.tcl]

set channel [open cells.spice]
set text [read $channel]
close $channel

# ngspice continuation lines joined, the core's subcircuit cut out
set lines [split [string map {"\n+" " "} $text] "\n"]
set inside 0
set extracted 0
set core {}
foreach line $lines {
    set words [string tolower [string trim $line]]
    if {[string match "* wq_core, extracted by*" $words]} {
        set extracted 1
    }
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "wq_core"} {
        set inside 1
    } elseif {$inside && [lindex $words 0] eq ".ends"} {
        set inside 0
    } elseif {$inside} {
        lappend core $words
    }
}
if {[llength $core] == 0} {
    error "cells.spice holds no wq_core subcircuit"
}

# A schematic core has no wiring to report, so it prints nothing and a row on
# these figures fails as missing.
if {!$extracted} {
    puts stderr "wq_core is the schematic here; no extracted tank capacitance"
    exit 0
}

array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
set tanks {ip in qp qn}
foreach node $tanks {
    set farads($node) 0.0
}
foreach words $core {
    if {![string match c* [lindex $words 0]]} {
        continue
    }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} [lindex $words 3] -> number unit]} {
        error "unreadable capacitor: $words"
    }
    foreach node [lrange $words 1 2] {
        if {$node in $tanks} {
            set farads($node) [expr {$farads($node) + $number * $scale($unit)}]
        }
    }
}

set values {}
foreach node $tanks {
    figure tank_cap_${node}_ff [expr {$farads($node) * 1e15}]
    lappend values [expr {$farads($node) * 1e15}]
}
figure tank_cap_spread_ff [expr {[largest $values] - [least $values]}]
