# Extracted wiring capacitance on the tank nodes, from the netlists of the run:
# tclsh tank_caps.tcl ?BLOCK ...?
#
# For each drawn block that loads a tank it prints the capacitance on each of its
# tank ports and their largest difference. Where the core is drawn it also adds
# up each tank node over the blocks of the top level (two banks, two buffers, the
# monitor), with the schematic blocks counted as zero, and prints the spread of
# the four totals, which the shared budget holds.
source [file join [file dirname [info script]] post_common.tcl]

# tank ports of each block, and the tank node that each port of each instance
# in the top level lands on
set ports {
    wq_core {ip in qp qn}
    wq_bank {p n}
    wq_buffer {inp inn}
    wq_monitor {ip in qp qn}
}
set instances {
    wq_core {{ip ip in in qp qp qn qn}}
    wq_bank {{p ip n in} {p qp n qn}}
    wq_buffer {{inp ip inn in} {inp qp inn qn}}
    wq_monitor {{ip ip in in qp qp qn qn}}
}
set blocks [expr {$argc > 0 ? $argv : [dict keys $ports]}]
foreach block $blocks {
    if {![dict exists $ports $block]} {
        error "no tank ports known for $block"
    }
}

# a deck's run folder holds its cells; a command bench is given their file
set netlist cells.spice
if {![file exists $netlist] && [info exists env(SIGNOFF_NETLIST)]} {
    set netlist $env(SIGNOFF_NETLIST)
}
set channel [open $netlist]
set text [read $channel]
close $channel

# ngspice continuation lines joined, each subcircuit's lines kept
set lines [split [string map {"\n+" " "} $text] "\n"]
set inside ""
set extracted {}
array set body {}
foreach line $lines {
    set words [string tolower [string trim $line]]
    if {[regexp {^\* (\S+), extracted by} $words -> name]} {
        lappend extracted $name
    }
    if {[lindex $words 0] eq ".subckt"} {
        set inside [lindex $words 1]
        set body($inside) {}
    } elseif {$inside ne "" && [lindex $words 0] eq ".ends"} {
        set inside ""
    } elseif {$inside ne ""} {
        lappend body($inside) $words
    }
}

array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}

# femtofarads on each tank port of a block
proc port_caps {block} {
    global body ports scale
    set nodes [dict get $ports $block]
    foreach node $nodes {
        set farads($node) 0.0
    }
    foreach words $body($block) {
        if {![string match c* [lindex $words 0]]} {
            continue
        }
        if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} [lindex $words 3] -> number unit]} {
            error "unreadable capacitor in $block: $words"
        }
        foreach node [lrange $words 1 2] {
            if {$node in $nodes} {
                set farads($node) [expr {$farads($node) + $number * $scale($unit)}]
            }
        }
    }
    set result {}
    foreach node $nodes {
        dict set result $node [expr {$farads($node) * 1e15}]
    }
    return $result
}

# A schematic block has no wiring to report, so it prints nothing and a row on
# its figures fails as missing.
set drawn {}
foreach block $blocks {
    if {![info exists body($block)]} {
        error "$netlist holds no $block subcircuit"
    }
    if {$block ni $extracted} {
        puts stderr "$block is the schematic here; no extracted tank capacitance"
        continue
    }
    lappend drawn $block
    set caps [port_caps $block]
    set prefix [expr {$block eq "wq_core" ? "tank_cap" : "[string range $block 3 end]_tank_cap"}]
    dict for {node value} $caps {
        figure ${prefix}_${node}_ff $value
    }
    set values [dict values $caps]
    figure ${prefix}_spread_ff [expr {[largest $values] - [least $values]}]
}

# the four tank nodes of the top level
if {"wq_core" in $drawn && [llength $blocks] == [dict size $ports]} {
    foreach node {ip in qp qn} {
        set total($node) 0.0
    }
    foreach block $drawn {
        set caps [port_caps $block]
        foreach map [dict get $instances $block] {
            foreach {port node} $map {
                set total($node) [expr {$total($node) + [dict get $caps $port]}]
            }
        }
    }
    set values {}
    foreach node {ip in qp qn} {
        figure tank_total_${node}_ff $total($node)
        lappend values $total($node)
    }
    figure tank_total_spread_ff [expr {[largest $values] - [least $values]}]
}
