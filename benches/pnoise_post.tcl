# Phase-noise estimate from the pnoise deck's .noise records (Leeson, not a periodic noise analysis)
source [file join [file dirname [info script]] post_common.tcl]

set boltzmann 1.380649e-23
set marks [read_marks pn_marks.txt]
foreach name {f0 f_low f_high vt_low vt_high a_i a_q a_i_early r_coil x_coil offset
        pull f_pull_i f_pull_q z_ip z_in z_qp z_qn} {
    if {![dict exists $marks $name]} {
        error "pn_marks.txt has no $name"
    }
    set $name [dict get $marks $name]
}
if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set; run this through the bench"
}
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
if {$offset != 1e6} {
    error "the deck's offset is $offset Hz, but pn_1mhz_dbc is at 1 MHz"
}

# The quasi-static states take the amplitude as steady, so it must not be growing.
if {abs($a_i - $a_i_early) > 0.01 * $a_i} {
    error "I amplitude still moving: [format %.4f $a_i_early] V, then [format %.4f $a_i] V"
}

# One .noise record: device name to output noise density in V/sqrt(Hz), device totals only.
# ngspice also lists each device's parts (NAME_flicker, NAME_body thermal noise and the like),
# so a name that extends another by "_" is a part and is left out.
proc noise_totals {path} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set values [dict create]
    foreach line $lines {
        set split [string last " = " $line]
        if {$split < 0} {
            continue
        }
        set name [string trim [string range $line 0 [expr {$split - 1}]]]
        set value [string trim [string range $line [expr {$split + 3}] end]]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$path: $name is not a finite number: \"$value\""
        }
        dict set values $name $value
    }
    if {![dict exists $values onoise_spectrum]} {
        error "$path holds no onoise_spectrum"
    }
    set totals [dict create]
    dict for {name value} $values {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach index [lsearch -all [split $name ""] _] {
            if {[dict exists $values [string range $name 0 [expr {$index - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            if {$value < 0} {
                error "$path: $name is negative ($value)"
            }
            dict set totals [string range $name 7 end] $value
        }
    }

    # the totals must add up to ngspice's own output noise
    set sum 0.0
    dict for {name value} $totals {
        set sum [expr {$sum + $value * $value}]
    }
    set spectrum [dict get $values onoise_spectrum]
    if {$spectrum <= 0 || abs($sum / ($spectrum * $spectrum) - 1) > 1e-3} {
        error "$path: device totals give [expr {sqrt($sum)}] V/rtHz against onoise_spectrum $spectrum"
    }
    return [list $totals $spectrum]
}

# Each instance of the core's netlist with its nets, ngspice continuation lines joined
set channel [open cells.spice]
set text [string map {"\n+" " "} [read $channel]]
close $channel
set inside 0
set core_nets [dict create]
foreach line [split $text "\n"] {
    set words [string tolower [string trim $line]]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "wq_core"} {
        set inside 1
    } elseif {$inside && [lindex $words 0] eq ".ends"} {
        set inside 0
    } elseif {$inside && [regexp {^[xr]} [lindex $words 0]]} {
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend nets $word
            }
        }
        if {[string match x* [lindex $words 0]]} {
            set nets [lrange $nets 0 end-1]
        }
        dict set core_nets [lindex $words 0] $nets
    }
}
if {[dict size $core_nets] == 0} {
    error "cells.spice holds no wq_core subcircuit"
}

proc halves {nets} {
    set found {}
    foreach net $nets {
        if {$net in {ip in} || [string match xi_* $net]} {
            lappend found i
        } elseif {$net in {qp qn} || [string match xq_* $net]} {
            lappend found q
        }
    }
    return [lsort -unique $found]
}

# Which oscillator a noise source belongs to: i, q, shared (bias and anything on
# neither tank) or spare (the reference coil). An extracted MOS goes by its drain
# and source, then by all its nets, so a coupling device sits with the tank it drives.
proc oscillator {device} {
    global core_nets
    set path [split $device .]
    set top [lindex $path 1]
    switch -- $top {
        xcoil_i - xbank_i { return i }
        xcoil_q - xbank_q { return q }
        xcoil_ref { return spare }
        xcore {}
        default { return shared }
    }
    set instance [lindex $path 2]
    if {$instance in {xi xq}} {
        return [string index $instance 1]
    }
    if {![dict exists $core_nets $instance]} {
        error "noise source $device is not in the core's netlist"
    }
    set nets [dict get $core_nets $instance]
    set found [halves $nets]
    if {[string match xm* $instance]} {
        set channel [halves [list [lindex $nets 0] [lindex $nets 2]]]
        if {[llength $channel] == 1} {
            set found $channel
        }
    }
    if {[llength $found] == 1} {
        return $found
    }
    return shared
}

# The kit's rppd is a subcircuit around one r3_cmc device named nr1.
proc is_rppd {device} {
    return [string match n.*.nr1 $device]
}

# Tank noise, one record a state of the cycle
set records [glob -nocomplain pn_phase_*.txt]
set count [llength $records]
if {$count < 8} {
    error "only $count .noise records of the cycle"
}
set step [expr {360.0 / $count}]
set factor 0.0
set rppd_factor 0.0
set rppd_seen [dict create]
for {set index 0} {$index < $count} {incr index} {
    set degrees [expr {round($index * $step)}]
    set path pn_phase_${degrees}.txt
    if {![file exists $path]} {
        error "$path is missing from a cycle of $count records"
    }
    lassign [noise_totals $path] totals spectrum

    set coil 0.0
    foreach part {r.xcoil_i.r1 r.xcoil_i.r2} {
        if {![dict exists $totals $part]} {
            error "$path has no $part"
        }
        set coil [expr {$coil + [dict get $totals $part] ** 2}]
    }
    if {$coil <= 0} {
        error "$path: the I coil makes no noise"
    }

    # A source's share of the tank noise against the I coil's, weighted by the I tank's
    # impulse sensitivity sin^2, whose mean over the cycle is 1/2. A shared source moves
    # both tanks' phases alike, so it counts twice against the sources of one tank.
    set weight [expr {2.0 * sin($degrees * acos(-1) / 180.0) ** 2 / $count}]
    dict for {device value} $totals {
        set owner [oscillator $device]
        set share [expr {$weight * $value * $value / $coil}]
        if {[is_rppd $device]} {
            if {$value <= 0} {
                error "$path: rppd $device makes no noise in .noise, so the estimate would be optimistic"
            }
            dict incr rppd_seen $device
        }
        if {$owner eq "i"} {
            set factor [expr {$factor + $share}]
        } elseif {$owner eq "shared"} {
            set factor [expr {$factor + 2.0 * $share}]
        } else {
            continue
        }
        if {[is_rppd $device]} {
            set rppd_factor [expr {$rppd_factor + $share}]
        }
    }
}

# the core's four varactor resistors must be among them
set core_rppd 0
dict for {device seen} $rppd_seen {
    if {$seen != $count} {
        error "rppd $device is in $seen of $count records"
    }
    if {[string match n.xcore.* $device]} {
        incr core_rppd
    }
}
if {$core_rppd != 4} {
    error "found $core_rppd of the core's 4 rppd in .noise"
}

# The coil is the reference loss: Ps is the carrier power in its resistance and QL its Q
# at f0, so every other loss is noise in F. The two tanks are locked, so their common
# phase averages two sets of noise, and Ps holds both tanks' carrier power.
set q_coil [expr {$x_coil / $r_coil}]
set r_parallel [expr {$r_coil * (1 + $q_coil ** 2)}]
set carrier [expr {($a_i ** 2 + $a_q ** 2) / (2 * $r_parallel)}]
set tank [expr {2 * $factor * $boltzmann * $kelvin / $carrier * (1 + ($f0 / (2 * $q_coil * $offset)) ** 2)}]

# FM from the varactor gates: each gate holds a quarter of vtune's tuning gain.
set gain [expr {abs($f_low - $f_high) / ($vt_high - $vt_low)}]
set frequency_noise 0.0
set rppd_frequency_noise 0.0
set gate_noise [dict create]
foreach gate {ip in qp qn} {
    lassign [noise_totals pn_gate_${gate}.txt] totals spectrum
    set rppd 0.0
    dict for {device value} $totals {
        if {[is_rppd $device] && [string match n.xcore.* $device]} {
            set rppd [expr {$rppd + $value * $value}]
        }
    }
    if {$rppd <= 0} {
        error "no rppd noise at the $gate varactor gate, so the estimate would be optimistic"
    }
    dict set gate_noise $gate $spectrum
    set frequency_noise [expr {$frequency_noise + ($gain / 4 * $spectrum) ** 2}]
    set rppd_frequency_noise [expr {$rppd_frequency_noise + ($gain / 4) ** 2 * $rppd}]
}
set fm [expr {$frequency_noise / (2 * $offset ** 2)}]

# FM from the coupling tails and trim units: each source's noise current at the offset
# moves its pair's current, and the frequency follows the pair's current with the gain
# that the pulled runs give.
set pull_gain [dict create i [expr {abs($f_pull_i - $f0) / (2 * $pull)}] \
    q [expr {abs($f_pull_q - $f0) / (2 * $pull)}]]
set coupling_noise 0.0
set source_noise [dict create]
foreach node {ip in qp qn} {
    lassign [noise_totals pn_source_${node}.txt] totals spectrum
    set impedance [set z_$node]
    if {$impedance <= 0} {
        error "the impedance of the $node coupling source is $impedance ohm"
    }
    set current [expr {$spectrum / $impedance}]
    dict set source_noise $node $current
    set pair_gain [dict get $pull_gain [string index $node 0]]
    set coupling_noise [expr {$coupling_noise + ($pair_gain * $current) ** 2}]
}
set coupling_fm [expr {$coupling_noise / (2 * $offset ** 2)}]
set total [expr {$tank + $fm + $coupling_fm}]
set rppd_share [expr {$tank * $rppd_factor / $factor + $rppd_frequency_noise / (2 * $offset ** 2)}]

# The DC operating point alone puts both cross-pair devices at full gm and each tail on
# both tank nodes. Its F is printed against both coils, as one reading of the whole circuit.
lassign [noise_totals pn_op.txt] op_totals op_spectrum
set coils 0.0
foreach part {r.xcoil_i.r1 r.xcoil_i.r2 r.xcoil_q.r1 r.xcoil_q.r2} {
    if {![dict exists $op_totals $part]} {
        error "pn_op.txt has no $part"
    }
    set coils [expr {$coils + [dict get $op_totals $part] ** 2}]
}

puts "Phase noise is a Leeson estimate from .noise at quasi-static states, not a periodic noise analysis"
figure f0_ghz [expr {$f0 / 1e9}]
figure tank_amp_v $a_i
figure tank_amp_q_v $a_q
figure q_loaded $q_coil
figure carrier_mw [expr {$carrier * 1e3}]
figure noise_factor $factor
figure noise_factor_op [expr {$op_spectrum ** 2 / $coils}]
figure kvco_mhz_per_v [expr {$gain / 1e6}]
dict for {gate spectrum} $gate_noise {
    figure gate_${gate}_nv [expr {$spectrum * 1e9}]
}
figure pn_tank_dbc [expr {10 * log10($tank)}]
figure pn_fm_dbc [expr {10 * log10($fm)}]
figure pull_i_mhz_per_ma [expr {[dict get $pull_gain i] / 1e9}]
figure pull_q_mhz_per_ma [expr {[dict get $pull_gain q] / 1e9}]
dict for {node current} $source_noise {
    figure source_${node}_pa [expr {$current * 1e12}]
}
figure pn_coupling_dbc [expr {10 * log10($coupling_fm)}]
figure rppd_noise_pct [expr {100 * $rppd_share / $total}]
figure rppd_tank_pct [expr {100 * $rppd_factor / $factor}]
figure pn_1mhz_dbc [expr {10 * log10($total)}]
