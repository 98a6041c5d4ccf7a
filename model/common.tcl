# Shared by the model bench and the model's long records

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require wqmeas
namespace import wqmeas::*

set pi [expr {acos(-1.0)}]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Write a deck and run it. A run that exits non-zero, reports an error or
# leaves an expected file unwritten stops the bench.
proc spice {name text outputs} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    foreach output $outputs {
        file delete $output
    }
    set status [catch {exec ngspice -b $name.sp < /dev/null > $name.log 2>@1} message]
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    if {[regexp -line {^.*(Error|error:|failed).*$} $log line]} {
        error "ngspice reported on $name.sp: $line"
    }
    foreach output $outputs {
        if {![file exists $output]} {
            error "$name.sp wrote no $output"
        }
    }
}

# f0, Q, Rp and C of one sweep
proc resonance {path} {
    global pi
    set sweep [read_waveform $path]
    set frequency [column $sweep frequency]
    set real [column $sweep zr]
    set imaginary [column $sweep zi]
    for {set index 1} {$index < [llength $frequency]} {incr index} {
        set before [lindex $imaginary [expr {$index - 1}]]
        set after [lindex $imaginary $index]
        if {$before > 0 && $after <= 0} {
            break
        }
    }
    if {$index >= [llength $frequency] - 1} {
        error "$path: no resonance between 2.0 and 3.2 GHz"
    }
    set f_before [lindex $frequency [expr {$index - 1}]]
    set f_after [lindex $frequency $index]
    set fraction [expr {$before / ($before - $after)}]
    set f0 [expr {$f_before + $fraction * ($f_after - $f_before)}]
    set rp [expr {[lindex $real [expr {$index - 1}]]
        + $fraction * ([lindex $real $index] - [lindex $real [expr {$index - 1}]])}]

    set slope_from [expr {$index - 2}]
    set slope_to [expr {$index + 1}]
    set phase_from [expr {atan2([lindex $imaginary $slope_from], [lindex $real $slope_from])}]
    set phase_to [expr {atan2([lindex $imaginary $slope_to], [lindex $real $slope_to])}]
    set slope [expr {($phase_to - $phase_from)
        / ([lindex $frequency $slope_to] - [lindex $frequency $slope_from])}]
    set q [expr {-$f0 * $slope / 2.0}]
    set c [expr {$q / (2.0 * $pi * $f0 * $rp)}]
    return [list $f0 $q $rp $c]
}

# the model at 300 ns, bias on at 1 ns, vtune held
proc model_settled {name card vddd {vtune 0.6}} {
    set text "Wader-Quad envelope model\n"
    append text "ven en 0 pwl(0 0 1n 0 1.1n $vddd)\nvtune vtune 0 $vtune\n"
    append text "nosc en vtune ai aq qerr freq wqosc\n$card\n"
    append text ".control\ntran 0.1n 300n\n"
    foreach {mark node} {amplitude_i ai amplitude_q aq qerr qerr f_ghz freq} {
        append text "meas tran $mark find v($node) at=300n\n"
        append text "echo \"$mark \$&$mark\" >> $name.marks\n"
    }
    append text ".endc\n.end\n"
    spice $name $text [list $name.marks]
    return [read_marks $name.marks]
}

proc with_parameters {card changes} {
    foreach {name value} $changes {
        if {![regsub "\\m$name=\\S+" $card "$name=$value" card]} {
            append card " $name=$value"
        }
    }
    return $card
}

# Block decks
# Every deck includes the corner's header and the blocks' netlist, which the
# bench takes from signoff and a record from the bench's run folder.

proc header {title} {
    global block_files
    set text "$title\n"
    foreach path $block_files {
        append text ".include $path\n"
    }
    return $text
}

# bench bias, as in the core bench: 100 uA into the reference unit
set bias {
iref vdda nbias 100u
xref nbias nbias ref_ft 0 sg13_lv_nmos w=5u l=0.5u ng=1
xref_foot ref_ft vddd 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
}

# The core bench's trim lines, taken from its deck so that both decode the
# code the same way
proc core_bench_trim {} {
    global root
    set channel [open [file join $root benches core.sp]]
    set text [read $channel]
    close $channel
    set lines [regexp -all -line -inline {^(?:\.param tpos=.*|vt[iq][0-6] t[iq][0-6] 0 .*)$} $text]
    if {[llength $lines] != 15} {
        error "benches/core.sp: found [llength $lines] of the 15 trim lines"
    }
    return "[join $lines \n]\n"
}

# both tanks on their coils and banks, with the core bench's 38 fF a node
set tanks "[string map [list @trim@ [core_bench_trim]] {
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vt}
ven en 0 {vddd*on}
xcore ipc inc qpc qnc vtune nbias en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 0 wq_core
@trim@vmip ip ipc 0
vmin in inc 0
vmqp qp qpc 0
vmqn qn qnc 0
xcoil_i ip in vdda wq_coil
xcoil_q qp qn vdda wq_coil
vc0 c0 0 {vddd*b0}
vc1 c1 0 {vddd*b1}
vc2 c2 0 {vddd*b2}
vc0b c0b 0 {vddd*(1-b0)}
vc1b c1b 0 {vddd*(1-b1)}
vc2b c2b 0 {vddd*(1-b2)}
xbank_i ip in c0 c1 c2 c0b c1b c2b 0 wq_bank
xbank_q qp qn c0 c1 c2 c0b c1b c2b 0 wq_bank
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f
}]"

# Imposed imbalance: a MIM on each I node, about 1% of the I tank at typical
set imbalance_caps {
ximb_p ip 0 cap_cmim w=4.6u l=4.6u
ximb_n in 0 cap_cmim w=4.6u l=4.6u
}

# the core alone, its ports on sources, trim off
set core_ports {
vip ip 0 dc {vdd+steer_i} ac {0.5*aci}
vin in 0 dc {vdd-steer_i} ac {-0.5*aci}
vqp qp 0 dc {vdd+steer_q} ac {0.5*acq}
vqn qn 0 dc {vdd-steer_q} ac {-0.5*acq}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vt}
ven en 0 {vddd*on}
xcore ip in qp qn vtune nbias en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wq_core
}

proc code_bits {code} {
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]]
}

# Tank sweeps
# ac current into one tank with the pairs off; resonance where the impedance
# turns real, Q from the phase slope there, C from Q and the peak resistance

proc tank_runs {name settings extra} {
    global tanks bias
    set text "[header {Wader-Quad tank sweep, pairs off}]"
    append text ".param vt=0.6 on=0 b0=1 b1=1 b2=0 aci=1 acq=0 trim=0\n$tanks$bias$extra"
    append text "iac_i in ip dc 0 ac {aci}\niac_q qn qp dc 0 ac {acq}\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    set outputs {}
    foreach setting $settings {
        lassign $setting tag tank code vt
        lassign [code_bits $code] b0 b1 b2
        set aci [expr {$tank eq "i"}]
        set acq [expr {$tank eq "q"}]
        append text "alterparam vt=$vt\nalterparam b0=$b0\nalterparam b1=$b1\nalterparam b2=$b2\n"
        append text "alterparam aci=$aci\nalterparam acq=$acq\nreset\n"
        append text "ac lin 1201 2.0g 3.2g\n"
        if {$tank eq "i"} {
            append text "let zr = real(v(ip) - v(in))\nlet zi = imag(v(ip) - v(in))\n"
        } else {
            append text "let zr = real(v(qp) - v(qn))\nlet zi = imag(v(qp) - v(qn))\n"
        }
        append text "wrdata tank_$tag.txt zr zi\ndestroy all\n"
        lappend outputs tank_$tag.txt
    }
    append text ".endc\n.end\n"
    spice $name $text $outputs
}

# The tank's capacitance at the operating frequency, from the slope of its
# susceptance there. The coil's series loss makes the tank's parallel loss and
# apparent capacitance move with frequency, so it is read where the oscillator
# runs, not at the tank's own peak.
proc tank_capacitance {tag frequency} {
    global pi
    set sweep [read_waveform tank_$tag.txt]
    set axis [column $sweep frequency]
    set index [lsearch -bisect -real $axis $frequency]
    if {$index < 1 || $index >= [llength $axis] - 2} {
        error "tank $tag: $frequency Hz is outside the sweep"
    }
    set susceptances {}
    foreach at [list [expr {$index - 1}] [expr {$index + 2}]] {
        set zr [lindex [column $sweep zr] $at]
        set zi [lindex [column $sweep zi] $at]
        lappend susceptances [expr {-$zi / ($zr * $zr + $zi * $zi)}]
    }
    set span [expr {[lindex $axis [expr {$index + 2}]] - [lindex $axis [expr {$index - 1}]]}]
    return [expr {([lindex $susceptances 1] - [lindex $susceptances 0]) / (4.0 * $pi * $span)}]
}

# Free-running transistors
# the core bench's own circuit and kick, 40 ns unless told, the last 8 ns measured

proc free_run {name extra code vt {trim 0} {stop 40e-9}} {
    global tanks bias pi
    lassign [code_bits $code] b0 b1 b2
    set text "[header {Wader-Quad core free-running}]"
    append text ".param vt=$vt on=1 b0=$b0 b1=$b1 b2=$b2 trim=$trim\n$tanks$bias$extra"
    append text "ikick_i in ip pulse(0 17u 0.5n 20p 20p 100p 1)\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append text "save v(ip) v(in) v(qp) v(qn) i(vmip) i(vmin) i(vmqp) i(vmqn)\ntran 5p $stop 0 5p\n"
    append text "linearize\n"
    append text "let core_i = (i(vmip) - i(vmin)) / 2\nlet core_q = (i(vmqp) - i(vmqn)) / 2\n"
    append text "wrdata $name.txt v(ip) v(in) v(qp) v(qn) core_i core_q\necho $stop > $name.stop\n.endc\n.end\n"
    spice $name $text [list $name.txt]
    set wave [read_waveform $name.txt [planned_stop $name.txt]]
    set time [column $wave time]
    set in_phase [differential $wave v(ip) v(in)]
    set quadrature [differential $wave v(qp) v(qn)]
    set stop [lindex $time end]
    set start [expr {$stop - 8e-9}]
    set frequency [frequency $time $in_phase $start $stop]

    # fundamental amplitudes over the last whole periods within 6 ns
    set omega [expr {2.0 * $pi * $frequency}]
    set start_whole [expr {$stop - floor(6e-9 * $frequency) / $frequency}]
    set amplitudes [lmap signal [list $in_phase $quadrature] {
        complex_magnitude [phasor $time $signal $start_whole $stop $omega]
    }]
    return [list $wave $frequency [quadrature_error $time $in_phase $quadrature $start $stop] {*}$amplitudes]
}

# Core admittance, small signal
# ac across one tank and the other at its dc level, pairs off and on

proc core_ac {name vt} {
    global core_ports bias
    set text "[header {Wader-Quad core admittance}]"
    append text ".param on=0 aci=1 acq=0 steer_i=0 steer_q=0 vt=$vt\n$core_ports$bias"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    set outputs {}
    foreach tank {i q} {
        foreach on {0 1} {
            set p [expr {$tank eq "i" ? "vip" : "vqp"}]
            set n [expr {$tank eq "i" ? "vin" : "vqn"}]
            append text "alterparam on=$on\nalterparam aci=[expr {$tank eq {i}}]\nalterparam acq=[expr {$tank eq {q}}]\nreset\n"
            append text "ac lin 241 2.0g 3.2g\n"
            append text "let yr = real((i($n) - i($p)) / 2)\nlet yi = imag((i($n) - i($p)) / 2)\n"
            append text "wrdata ${name}_${tank}_$on.txt yr yi\ndestroy all\n"
            lappend outputs ${name}_${tank}_$on.txt
        }
    }
    append text ".endc\n.end\n"
    spice $name $text $outputs
}

proc admittance_at {name frequency} {
    set sweep [read_waveform $name.txt]
    set axis [column $sweep frequency]
    set index [lsearch -bisect -real $axis $frequency]
    if {$index < 0 || $index >= [llength $axis] - 1} {
        error "$name: $frequency Hz is outside the sweep"
    }
    set f_before [lindex $axis $index]
    set fraction [expr {($frequency - $f_before) / ([lindex $axis [expr {$index + 1}]] - $f_before)}]
    set result {}
    foreach part {yr yi} {
        set values [column $sweep $part]
        lappend result [expr {[lindex $values $index]
            + $fraction * ([lindex $values [expr {$index + 1}]] - [lindex $values $index])}]
    }
    return $result
}

# Large signal
# The core's ports replay the free-running tank waveform. With both tanks
# replayed the ports carry the cross and the coupling pairs' currents, with
# one tank held at its dc level only the cross pair's, so the difference is
# the coupling pair's fundamental while it is driven by the real waveform.

# Each node is replayed as its dc level and first five harmonics over the free
# run's last whole periods, faded in over 2 ns. A pwl replay of the samples
# puts a breakpoint on every 5 ps, which runs four times slower and misreads
# the core's reactive current by several percent against the free run's own.
set replay_harmonics 5
set replay_stop 12e-9
set replay_fade 2e-9

proc harmonic_source {series scale} {
    global pi replay_fade
    lassign $series level omega terms
    set sum {}
    foreach {harmonic real imaginary} $terms {
        set rate [format %.10e [expr {$harmonic * $omega}]]
        lappend sum [format "%.6e*cos(%s*time) - %.6e*sin(%s*time)" \
            [expr {$scale * $real}] $rate [expr {$scale * $imaginary}] $rate]
    }
    set fade [format "(time < %g ? 0.5*(1 - cos(%.10f*time/%g)) : 1)" $replay_fade $pi $replay_fade]
    return [format "v = %.9e + %s*(%s)" $level $fade [join $sum " + "]]
}

# dc level and harmonics of each node over the window, as phasors that start
# at the replay's time zero
proc replay_series {wave start stop omega} {
    global replay_harmonics replay_stop
    set time [column $wave time]
    set shift [expr {$replay_stop - $stop}]
    set result {}
    foreach node {ip in qp qn} {
        set values [column $wave v($node)]
        set first [expr {[lsearch -bisect -real $time $start] + 1}]
        set sum 0.0
        foreach value [lrange $values $first end] {
            set sum [expr {$sum + $value}]
        }
        set level [expr {$sum / ([llength $values] - $first)}]
        set terms {}
        for {set harmonic 1} {$harmonic <= $replay_harmonics} {incr harmonic} {
            lassign [phasor $time $values $start $stop [expr {$harmonic * $omega}]] real imaginary
            # the window's start moved to the replay's time axis
            set angle [expr {-$harmonic * $omega * ($start + $shift)}]
            lappend terms $harmonic \
                [expr {$real * cos($angle) - $imaginary * sin($angle)}] \
                [expr {$real * sin($angle) + $imaginary * cos($angle)}]
        }
        dict set result $node [list $level $omega $terms]
    }
    return $result
}

proc replay_run {name series driven vt {scale 1.0} {trim_lines "0 0 0 0 0 0 0 0 0 0 0 0 0 0"}} {
    global bias replay_stop
    set text "[header {Wader-Quad core on the replayed tank waveform}]"
    foreach node {ip in qp qn} {
        set tank [expr {$node in {ip in} ? "i" : "q"}]
        if {$tank in $driven} {
            append text "b$node ${node}_drive 0 [harmonic_source [dict get $series $node] $scale]\n"
            append text "v$node $node ${node}_drive 0\n"
        } else {
            append text "v$node $node 0 [lindex [dict get $series $node] 0]\n"
        }
    }
    append text "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\nvtune vtune 0 $vt\nven en 0 {vddd}\n"
    append text "xcore ip in qp qn vtune nbias en $trim_lines 0 wq_core\n$bias"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append text "save v(ip) v(in) v(qp) v(qn) i(vip) i(vin) i(vqp) i(vqn)\n"
    append text "tran 5p $replay_stop 0 5p\nlinearize\n"
    append text "wrdata $name.txt v(ip)-v(in) v(qp)-v(qn) (i(vin)-i(vip))/2 (i(vqn)-i(vqp))/2\n"
    append text "echo $replay_stop > $name.stop\n.endc\n.end\n"
    spice $name $text [list $name.txt]
    set wave [read_waveform $name.txt [planned_stop $name.txt]]
    return [lmap name [dict keys $wave] {dict get $wave $name}]
}

# phasors over the last whole periods of a 6 ns window
proc phasors {columns frequency} {
    global pi replay_stop
    set omega [expr {2.0 * $pi * $frequency}]
    set start [expr {$replay_stop - floor(6e-9 * $frequency) / $frequency}]
    set time [lindex $columns 0]
    return [lmap signal [lrange $columns 1 end] {
        phasor $time $signal $start $replay_stop $omega
    }]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set magnitude [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $magnitude}] \
        [expr {($ai * $br - $ar * $bi) / $magnitude}]]
}
proc complex_magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# tanh(u)/u, as in the model
proc tanhc {u} {
    if {$u < 1e-4} {
        return [expr {1.0 - $u * $u / 3.0}]
    }
    return [expr {tanh($u) / $u}]
}

# Current limit: the in-phase current that the core gives at the replayed
# amplitude, against Imax tanh(ga A / Imax), solved for Imax by bisection.
proc current_limit {g_active amplitude current} {
    set ratio [expr {$current / ($g_active * $amplitude)}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "the core gives [format %.3g $current] A at [format %.3g $amplitude] V,\
            which the small-signal [format %.3g $g_active] S does not limit"
    }
    set low 1e-6
    set high 100.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[tanhc $middle] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$g_active * $amplitude / $middle}]
}

# Fit at one setting
# Every parameter but the bank step and the varactor curve, from the tanks'
# sweeps, the free runs with and without the imposed MIMs, the core's ac and
# the replays, all at the setting's code and vtune. trim_rise is the I pair's
# coupling-current rise at code 63. Files start with prefix.

proc fit_setting {prefix code vt trim_rise} {
    global pi imbalance_caps
    set fit [dict create code $code vt $vt]

    tank_runs ${prefix}tank [list [list ${prefix}i i $code $vt] [list ${prefix}q q $code $vt]] ""
    tank_runs ${prefix}tank_imbalance [list [list ${prefix}imbalance i $code $vt]] $imbalance_caps
    foreach tank {i q} {
        lassign [resonance tank_${prefix}$tank.txt] f0 q - c_off
        dict set fit f0_$tank $f0
        dict set fit q_$tank $q
        dict set fit c_off_$tank $c_off
    }
    lassign [resonance tank_${prefix}imbalance.txt] f0_imbalance
    dict set fit imbalance [expr {pow([dict get $fit f0_i] / $f0_imbalance, 2) - 1.0}]

    lassign [free_run ${prefix}free {} $code $vt] free_wave f_free qerr_free
    lassign [free_run ${prefix}free_imbalance $imbalance_caps $code $vt] - - qerr_imbalance \
        amplitude_imbalance_i amplitude_imbalance_q
    set omega [expr {2.0 * $pi * $f_free}]
    dict set fit f_free $f_free
    dict set fit qerr_free $qerr_free
    dict set fit qerr_imbalance $qerr_imbalance
    dict set fit amplitude_imbalance_i $amplitude_imbalance_i
    dict set fit amplitude_imbalance_q $amplitude_imbalance_q
    foreach tank {i q} {
        set c_tank($tank) [tank_capacitance ${prefix}$tank $f_free]
        dict set fit c_tank_$tank $c_tank($tank)
    }

    core_ac ${prefix}core_ac $vt
    foreach tank {i q} {
        set y_off($tank) [admittance_at ${prefix}core_ac_${tank}_0 $f_free]
        set y_on($tank) [admittance_at ${prefix}core_ac_${tank}_1 $f_free]
        set g_active($tank) [expr {[lindex $y_off($tank) 0] - [lindex $y_on($tank) 0]}]
        if {$g_active($tank) <= 0} {
            error "tank $tank: the pairs add no negative conductance"
        }
    }

    # The core's own port currents in the free run, over its last whole
    # periods. What lies outside the core carries the same current back, so
    # the model's tank balances there exactly.
    set free_time [column $free_wave time]
    set free_stop [lindex $free_time end]
    set free_start [expr {$free_stop - floor(6e-9 * $f_free) / $f_free}]
    foreach tank {i q} {
        set i_free($tank) [phasor $free_time [column $free_wave core_$tank] $free_start $free_stop $omega]
        set v_free($tank) [phasor $free_time [differential $free_wave v(${tank}p) v(${tank}n)] \
            $free_start $free_stop $omega]
        set amplitude($tank) [complex_magnitude $v_free($tank)]
    }

    set series [replay_series $free_wave $free_start $free_stop $omega]
    lassign [phasors [replay_run ${prefix}replay_both $series {i q} $vt] $f_free] v(i) v(q) both(i) both(q)
    lassign [phasors [replay_run ${prefix}replay_i $series {i} $vt] $f_free] - - alone(i) -
    lassign [phasors [replay_run ${prefix}replay_q $series {q} $vt] $f_free] - - - alone(q)

    # the core's own capacitance against its swing, 5% either side
    foreach scale {0.95 1.05} {
        lassign [phasors [replay_run ${prefix}replay_i_$scale $series {i} $vt $scale] $f_free] \
            v_scaled(i,$scale) - i_scaled(i,$scale) -
        lassign [phasors [replay_run ${prefix}replay_q_$scale $series {q} $vt $scale] $f_free] \
            - v_scaled(q,$scale) - i_scaled(q,$scale)
    }

    # The I pair at code 63 on the same waveform. Its lead moves with its
    # current, by several degrees at full scale.
    set lines "vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 0 0"
    lassign [phasors [replay_run ${prefix}replay_both_trim $series {i q} $vt 1.0 $lines] $f_free] \
        - - both_trim -
    lassign [phasors [replay_run ${prefix}replay_i_trim $series {i} $vt 1.0 $lines] $f_free] \
        - - alone_trim -
    set coupling {}
    foreach alone_current [list $alone(i) $alone_trim] both_current [list $both(i) $both_trim] {
        lappend coupling [complex_divide [list [expr {[lindex $alone_current 0] - [lindex $both_current 0]}] \
            [expr {[lindex $alone_current 1] - [lindex $both_current 1]}]] $v(q)]
    }
    lassign $coupling untrimmed trimmed
    dict set fit couple_m_slope [expr {([complex_magnitude $trimmed] / [complex_magnitude $untrimmed] - 1.0)
        / $trim_rise}]
    dict set fit couple_phi_slope [expr {(atan2([lindex $trimmed 1], [lindex $trimmed 0])
        - atan2([lindex $untrimmed 1], [lindex $untrimmed 0])) * 180.0 / $pi / $trim_rise}]

    foreach tank {i q} other {q i} sign {1 -1} {
        # coupling current into the tank, from the replays
        set injected [list [expr {[lindex $alone($tank) 0] - [lindex $both($tank) 0]}] \
            [expr {[lindex $alone($tank) 1] - [lindex $both($tank) 1]}]]
        set y_coupling [complex_divide $injected $v($tank)]

        # Passive loss and susceptance in operation. Outside the core, the free
        # run carries minus its core current, and the core's own current is the
        # free run's with the coupling part taken off.
        set y_free [complex_divide $i_free($tank) $v_free($tank)]
        set y_self [list [expr {[lindex $y_free 0] + [lindex $y_coupling 0]}] \
            [expr {[lindex $y_free 1] + [lindex $y_coupling 1]}]]
        dict set fit g_tank_$tank [expr {[lindex $y_off($tank) 0] - [lindex $y_free 0]}]
        set susceptance [expr {[lindex $y_self 1] - [lindex $y_free 1]}]
        set f_line($tank) [expr {$f_free - $susceptance / (4.0 * $pi * $c_tank($tank))}]
        dict set fit c_operation_$tank [expr {([lindex $y_self 1] - [lindex $y_off($tank) 1]) / $omega}]

        # Swing-dependent capacitance: its slope at the operating amplitude,
        # from the scaled replays. This is the AM-PM that adds to an imbalance.
        set low [complex_divide $i_scaled($tank,0.95) $v_scaled($tank,0.95)]
        set high [complex_divide $i_scaled($tank,1.05) $v_scaled($tank,1.05)]
        dict set fit c_slope_$tank [expr {([lindex $high 1] - [lindex $low 1])
            / ($omega * 0.1 * [complex_magnitude $v($tank)])}]

        # the core's own in-phase current sets the limit
        set current [expr {([lindex $y_off($tank) 0] - [lindex $y_self 0]) * $amplitude($tank)}]
        set i_max [current_limit $g_active($tank) $amplitude($tank) $current]

        # m and phi against the other tank's phasor, inverted for Q
        set drive $v($other)
        set ratio [complex_divide $injected [list [expr {$sign * [lindex $drive 0]}] \
            [expr {$sign * [lindex $drive 1]}]]]
        set g_other [expr {$g_active($tank) * [tanhc [expr {$g_active($tank) * $amplitude($other) / $i_max}]]}]
        dict set fit g_active_$tank $g_active($tank)
        dict set fit i_max_$tank $i_max
        dict set fit amplitude_$tank $amplitude($tank)
        dict set fit m_$tank [expr {[complex_magnitude $ratio] / $g_other}]
        dict set fit phi_$tank [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180.0 / $pi}]
    }

    # The straight-line tank of each side meets the susceptance in operation at
    # the free-running frequency with the slope of its ac sweep. The model's two
    # tanks share one inductance, so each line's resonance sets its capacitance.
    set l_tank [expr {1.0 / (pow(2.0 * $pi * $f_line(i), 2) * $c_tank(i))}]
    dict set fit l_tank $l_tank
    foreach tank {i q} {
        dict set fit c_model_$tank [expr {1.0 / (pow(2.0 * $pi * $f_line($tank), 2) * $l_tank)}]
    }
    return $fit
}

# The model's card for a fit. The tank capacitance at the fit's code and
# vtune is c_i and c_q less the bank and varactor shift there, which the band
# fit gives.
proc fit_card {fit bank vddd} {
    set offset [expr {[dict get $fit vt] - 0.6}]
    set shift [expr {[dict get $bank c_lsb] * ([dict get $fit code] - 3)
        + [dict get $bank cv1] * $offset + [dict get $bank cv2] * $offset ** 2
        + [dict get $bank cv3] * $offset ** 3}]
    set parameters [list \
        c_i=[expr {[dict get $fit c_model_i] - $shift}] c_q=[expr {[dict get $fit c_model_q] - $shift}] \
        c_lsb=[dict get $bank c_lsb] cv1=[dict get $bank cv1] cv2=[dict get $bank cv2] \
        cv3=[dict get $bank cv3] l_tank=[dict get $fit l_tank] code=[dict get $fit code]]
    foreach tank {i q} {
        lappend parameters g_$tank=[dict get $fit g_tank_$tank] ga_$tank=[dict get $fit g_active_$tank] \
            imax_$tank=[dict get $fit i_max_$tank] m_$tank=[dict get $fit m_$tank] \
            phi_$tank=[dict get $fit phi_$tank] a_ref_$tank=[dict get $fit amplitude_$tank] \
            cs_$tank=[dict get $fit c_slope_$tank]
    }
    lappend parameters imb_i=0 imb_q=0 couple_rise_i=0 couple_rise_q=0 \
        couple_m_slope=[dict get $fit couple_m_slope] couple_phi_slope=[dict get $fit couple_phi_slope] \
        en_th=[expr {$vddd / 2.0}] f_ref=[dict get $fit f_free]
    return ".model wqosc wq_osc [join $parameters { }]"
}

# Quadrature error to first order (architecture, Calibrated phase trim), in
# degrees, for a capacitance rise of the I tank and relative rises of the two
# coupling currents
proc first_order_error {fit rise {couple_rise_i 0.0} {couple_rise_q 0.0}} {
    global pi
    set q [expr {([dict get $fit q_i] + [dict get $fit q_q]) / 2.0}]
    set m [expr {([dict get $fit m_i] + [dict get $fit m_q]) / 2.0}]
    set phi [expr {([dict get $fit phi_i] + [dict get $fit phi_q]) / 360.0 * $pi}]
    set kappa [expr {$m / (2.0 * $q)}]
    set detuning [expr {1.0 / sqrt(1.0 + $rise) - 1.0}]
    set theta [expr {($detuning - $kappa * ($couple_rise_i - $couple_rise_q) * cos($phi))
        / (2.0 * $kappa * sin($phi))}]
    return [expr {$theta * 180.0 / $pi}]
}

# A fit as "name value" lines under a title, for the records
proc write_fit {path fit title} {
    set channel [open $path w]
    puts $channel "# $title"
    dict for {name value} $fit {
        puts $channel "$name $value"
    }
    close $channel
}

# the lines of a file that a model bench run wrote
proc run_lines {path} {
    if {![file exists $path]} {
        error "$path is missing; run the model bench there first"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc read_fit {path} {
    set lines [run_lines $path]
    set fit [dict create]
    foreach line $lines {
        if {[string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: cannot read \"$line\""
        }
        dict set fit {*}$line
    }
    return $fit
}
