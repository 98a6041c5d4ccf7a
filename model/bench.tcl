# Model bench: the block runs behind the model's parameters at this corner,
# the model's own runs, and the model against the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model common.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set; run this through the bench"
    }
}
set osdi [file join $root build model wq_osc.osdi]
if {![file exists $osdi]} {
    error "$osdi is missing; make model"
}
cd $env(SIGNOFF_DIR)

set vddd $env(SIGNOFF_VDDD)

# The kit's compact models and ours, for every run in this folder
set channel [open .spiceinit w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
foreach library [lsort [glob [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    puts $channel "osdi $library"
}
puts $channel "osdi $osdi"
close $channel

proc header {title} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}

# bench bias, as in the core bench: 100 uA into the reference unit
set bias {
iref vdda nbias 100u
xref nbias nbias ref_ft 0 sg13_lv_nmos w=5u l=0.5u ng=1
xref_foot ref_ft vddd 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
}

# both tanks on their coils and banks, wire estimate as in the core bench
set tanks {
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vt}
ven en 0 {vddd*on}
xcore ipc inc qpc qnc vtune nbias en 0 wq_core
vmip ip ipc 0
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
cip ip 0 50f
cin in 0 50f
cqp qp 0 50f
cqn qn 0 50f
}

# Imposed imbalance: a MIM on each I node, about 1% of the I tank at typical
set imbalance_caps {
ximb_p ip 0 cap_cmim w=4.6u l=4.6u
ximb_n in 0 cap_cmim w=4.6u l=4.6u
}

# Tank sweeps
# ac current into one tank with the pairs off; resonance where the impedance
# turns real, Q from the phase slope there, C from Q and the peak resistance

proc code_bits {code} {
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]]
}

proc tank_runs {name settings extra} {
    global tanks bias
    set text "[header {Wader-Quad tank sweep, pairs off}]"
    append text ".param vt=0.6 on=0 b0=1 b1=1 b2=0 aci=1 acq=0\n$tanks$bias$extra"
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

set settings {}
foreach code {0 1 2 3 4 5 6 7} {
    lappend settings [list c$code i $code 0.6]
}
lappend settings {q q 3 0.6}
tank_runs tank $settings ""
tank_runs tank_imbalance {{imbalance i 3 0.6}} $imbalance_caps

foreach setting $settings {
    set tag [lindex $setting 0]
    set tank_of($tag) [resonance tank_$tag.txt]
}
lassign $tank_of(c3) f0_i q_i - c_off_i
lassign $tank_of(q) f0_q q_q - c_off_q
lassign [resonance tank_imbalance.txt] f0_imbalance
set imbalance [expr {pow($f0_i / $f0_imbalance, 2) - 1.0}]

# bank step: least-squares slope of C over the codes
set codes {0 1 2 3 4 5 6 7}
set code_mean 3.5
set capacitance_mean 0.0
foreach code $codes {
    set capacitance_mean [expr {$capacitance_mean + [lindex $tank_of(c$code) 3] / 8.0}]
}
set numerator 0.0
set denominator 0.0
foreach code $codes {
    set numerator [expr {$numerator + ($code - $code_mean)
        * ([lindex $tank_of(c$code) 3] - $capacitance_mean)}]
    set denominator [expr {$denominator + pow($code - $code_mean, 2)}]
}
set c_lsb [expr {$numerator / $denominator}]

# Differential nonlinearity of the bank in frequency steps, in LSB. A step that
# is missing or reversed reads 1 LSB or more.
set f_code0 [lindex $tank_of(c0) 0]
set f_code7 [lindex $tank_of(c7) 0]
set mean_step [expr {($f_code0 - $f_code7) / 7.0}]
set bank_dnl 0.0
foreach code {0 1 2 3 4 5 6} {
    set step [expr {[lindex $tank_of(c$code) 0] - [lindex $tank_of(c[expr {$code + 1}]) 0]}]
    set bank_dnl [expr {max($bank_dnl, abs($step / $mean_step - 1.0))}]
}

# Free-running transistors, nominal and with the imbalance
# the core bench's own circuit and kick, 40 ns, the last 10 ns kept for replay

proc free_run {name extra {vt 0.6}} {
    global tanks bias
    set text "[header {Wader-Quad core free-running}]"
    append text ".param vt=$vt on=1 b0=1 b1=1 b2=0\n$tanks$bias$extra"
    append text "ikick_i in ip pulse(0 17u 0.5n 20p 20p 100p 1)\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append text "save v(ip) v(in) v(qp) v(qn) i(vmip) i(vmin) i(vmqp) i(vmqn)\ntran 5p 40n 0 5p\n"
    append text "linearize\n"
    append text "let core_i = (i(vmip) - i(vmin)) / 2\nlet core_q = (i(vmqp) - i(vmqn)) / 2\n"
    append text "wrdata $name.txt v(ip) v(in) v(qp) v(qn) core_i core_q\necho 40e-9 > $name.stop\n.endc\n.end\n"
    spice $name $text [list $name.txt]
    set wave [read_waveform $name.txt [planned_stop $name.txt]]
    set time [column $wave time]
    set in_phase [differential $wave v(ip) v(in)]
    set quadrature [differential $wave v(qp) v(qn)]
    set stop [lindex $time end]
    set start [expr {$stop - 8e-9}]
    return [list $wave \
        [frequency $time $in_phase $start $stop] \
        [quadrature_error $time $in_phase $quadrature $start $stop]]
}
lassign [free_run free {}] free_wave f_free qerr_free
lassign [free_run free_imbalance $imbalance_caps] - - qerr_transistors
set omega [expr {2.0 * $pi * $f_free}]

set c_tank_i [tank_capacitance c3 $f_free]
set c_tank_q [tank_capacitance q $f_free]

set vtune_points {0.2 0.4 0.8 1.0}
foreach vt $vtune_points {
    lassign [free_run free_v$vt {} $vt] - f_vtune($vt)
    set c_change($vt) [expr {$c_tank_i * (pow($f_free / $f_vtune($vt), 2) - 1.0)}]
}

# Varactor: C(vtune) - C(0.6) as a cubic in (vtune - 0.6), least squares,
# from the free-running frequency at code 3. The tank swings through the
# varactor's C-V, so its small-signal curve would miss the band ends by tens
# of MHz.
proc solve3 {matrix vector} {
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set solution {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < 3} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}
set normal {{0 0 0} {0 0 0} {0 0 0}}
set right {0 0 0}
foreach vt $vtune_points {
    set offset [expr {$vt - 0.6}]
    set change $c_change($vt)
    set powers [list $offset [expr {$offset ** 2}] [expr {$offset ** 3}]]
    for {set row 0} {$row < 3} {incr row} {
        lset right $row [expr {[lindex $right $row] + [lindex $powers $row] * $change}]
        for {set column 0} {$column < 3} {incr column} {
            lset normal $row $column [expr {[lindex $normal $row $column]
                + [lindex $powers $row] * [lindex $powers $column]}]
        }
    }
}
lassign [solve3 $normal $right] cv1 cv2 cv3
set fit_error 0.0
foreach vt $vtune_points {
    set offset [expr {$vt - 0.6}]
    set change $c_change($vt)
    set fitted [expr {$cv1 * $offset + $cv2 * $offset ** 2 + $cv3 * $offset ** 3}]
    set fit_error [expr {max($fit_error, abs($fitted - $change))}]
}


# Core admittance, small signal
# the core alone with its ports on sources, ac across one tank and the other
# tank at its dc level, pairs off and on, read at the free-running frequency

set core_ports {
vip ip 0 dc {vdd} ac {0.5*aci}
vin in 0 dc {vdd} ac {-0.5*aci}
vqp qp 0 dc {vdd} ac {0.5*acq}
vqn qn 0 dc {vdd} ac {-0.5*acq}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 0.6
ven en 0 {vddd*on}
xcore ip in qp qn vtune nbias en 0 wq_core
}
set text "[header {Wader-Quad core admittance}]"
append text ".param on=0 aci=1 acq=0\n$core_ports$bias"
append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
set outputs {}
foreach tank {i q} {
    foreach on {0 1} {
        set p [expr {$tank eq "i" ? "vip" : "vqp"}]
        set n [expr {$tank eq "i" ? "vin" : "vqn"}]
        append text "alterparam on=$on\nalterparam aci=[expr {$tank eq {i}}]\nalterparam acq=[expr {$tank eq {q}}]\nreset\n"
        append text "ac lin 241 2.0g 3.2g\n"
        append text "let yr = real((i($n) - i($p)) / 2)\nlet yi = imag((i($n) - i($p)) / 2)\n"
        append text "wrdata core_${tank}_$on.txt yr yi\ndestroy all\n"
        lappend outputs core_${tank}_$on.txt
    }
}
append text ".endc\n.end\n"
spice core_ac $text $outputs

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
foreach tank {i q} {
    set y_off($tank) [admittance_at core_${tank}_0 $f_free]
    set y_on($tank) [admittance_at core_${tank}_1 $f_free]
    set g_active($tank) [expr {[lindex $y_off($tank) 0] - [lindex $y_on($tank) 0]}]
    if {$g_active($tank) <= 0} {
        error "tank $tank: the pairs add no negative conductance"
    }
}

# Large signal
# The core's ports replay the free-running tank waveform. With both tanks
# replayed the ports carry the cross and the coupling pairs' currents, with
# one tank held at its dc level only the cross pair's, so the difference is
# the coupling pair's fundamental while it is driven by the real waveform.

# The swing is faded in over the first 2 ns from the dc level. A replay that
# starts mid-swing puts a large dc current into the coil at the operating point,
# whose tail still reads as fundamental current ns later.
set time [column $free_wave time]
set replay_from [expr {[lindex $time end] - 12e-9}]
set fade 2e-9
set first [lsearch -bisect -real $time $replay_from]
foreach node {ip in qp qn} {
    set values [column $free_wave v($node)]
    set sum 0.0
    foreach value [lrange $values $first end] {
        set sum [expr {$sum + $value}]
    }
    set level($node) [expr {$sum / ([llength $values] - $first)}]
    set swing($node) {}
    foreach t [lrange $time $first end] value [lrange $values $first end] {
        set t [expr {$t - $replay_from}]
        set weight [expr {$t < $fade ? 0.5 * (1.0 - cos($pi * $t / $fade)) : 1.0}]
        lappend swing($node) $t [expr {$weight * ($value - $level($node))}]
    }
}

# a node's replay, its swing scaled
proc replay_source {node scale} {
    global swing level
    set points {}
    foreach {t value} $swing($node) {
        lappend points [format "%.6e %.6e" $t [expr {$level($node) + $scale * $value}]]
    }
    return "pwl(\n+ [join $points "\n+ "])"
}
set replay_stop [expr {[lindex $time end] - $replay_from}]

proc replay_run {name driven {scale 1.0}} {
    global level bias replay_stop
    set text "[header {Wader-Quad core on the replayed tank waveform}]"
    foreach node {ip in qp qn} {
        set tank [expr {$node in {ip in} ? "i" : "q"}]
        if {$tank in $driven} {
            append text "v$node $node 0 [replay_source $node $scale]\n"
        } else {
            append text "v$node $node 0 $level($node)\n"
        }
    }
    append text "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\nvtune vtune 0 0.6\nven en 0 {vddd}\n"
    append text "xcore ip in qp qn vtune nbias en 0 wq_core\n$bias"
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
set periods [expr {floor(6e-9 * $f_free)}]
set window_stop $replay_stop
set window_start [expr {$window_stop - $periods / $f_free}]
proc phasors {columns} {
    global window_start window_stop omega
    set time [lindex $columns 0]
    return [lmap signal [lrange $columns 1 end] {
        phasor $time $signal $window_start $window_stop $omega
    }]
}
lassign [phasors [replay_run replay_both {i q}]] v_i v_q i_i_both i_q_both
lassign [phasors [replay_run replay_i {i}]] - - i_i_alone -
lassign [phasors [replay_run replay_q {q}]] - - - i_q_alone

# the core's own capacitance against its swing, 5% either side
foreach scale {0.95 1.05} {
    lassign [phasors [replay_run replay_i_$scale {i} $scale]] v_i_$scale - i_i_$scale -
    lassign [phasors [replay_run replay_q_$scale {q} $scale]] - v_q_$scale - i_q_$scale
}

# The core's own port currents in the free run. What lies outside the core
# carries the same current back, so the model's tank balances there exactly.
set free_time [column $free_wave time]
set free_stop [lindex $free_time end]
set free_start [expr {$free_stop - $periods / $f_free}]
foreach tank {i q} {
    set i_${tank}_free [phasor $free_time [column $free_wave core_$tank] $free_start $free_stop $omega]
    set v_${tank}_free [phasor $free_time [differential $free_wave v(${tank}p) v(${tank}n)] \
        $free_start $free_stop $omega]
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

foreach tank {i q} {
    set amplitude($tank) [complex_magnitude [set v_${tank}_free]]
}
foreach tank {i q} other {q i} sign {1 -1} {
    # coupling current into the tank, from the replays
    set alone [set i_${tank}_alone]
    set both [set i_${tank}_both]
    set injected [list [expr {[lindex $alone 0] - [lindex $both 0]}] \
        [expr {[lindex $alone 1] - [lindex $both 1]}]]
    set y_coupling [complex_divide $injected [set v_$tank]]

    # Passive loss and susceptance in operation. Outside the core, the free run
    # carries minus its core current, and the core's own current is the free
    # run's with the coupling part taken off.
    set y_free [complex_divide [set i_${tank}_free] [set v_${tank}_free]]
    set y_self [list [expr {[lindex $y_free 0] + [lindex $y_coupling 0]}] \
        [expr {[lindex $y_free 1] + [lindex $y_coupling 1]}]]
    set g_tank($tank) [expr {[lindex $y_off($tank) 0] - [lindex $y_free 0]}]
    set susceptance [expr {[lindex $y_self 1] - [lindex $y_free 1]}]
    set f_line($tank) [expr {$f_free - $susceptance / (4.0 * $pi * [set c_tank_$tank])}]
    set c_operation($tank) [expr {([lindex $y_self 1] - [lindex $y_off($tank) 1]) / $omega}]

    # Swing-dependent capacitance: its slope at the operating amplitude, from
    # the scaled replays. This is the AM-PM that adds to an imbalance.
    set low [complex_divide [set i_${tank}_0.95] [set v_${tank}_0.95]]
    set high [complex_divide [set i_${tank}_1.05] [set v_${tank}_1.05]]
    set c_slope($tank) [expr {([lindex $high 1] - [lindex $low 1])
        / ($omega * 0.1 * [complex_magnitude [set v_$tank]])}]

    # the core's own in-phase current sets the limit
    set current [expr {([lindex $y_off($tank) 0] - [lindex $y_self 0]) * $amplitude($tank)}]
    set i_max($tank) [current_limit $g_active($tank) $amplitude($tank) $current]

    # m and phi against the other tank's phasor, inverted for Q
    set drive [set v_$other]
    set ratio [complex_divide $injected [list [expr {$sign * [lindex $drive 0]}] \
        [expr {$sign * [lindex $drive 1]}]]]
    set g_other [expr {$g_active($tank) * [tanhc [expr {$g_active($tank) * $amplitude($other) / $i_max($tank)}]]}]
    set m($tank) [expr {[complex_magnitude $ratio] / $g_other}]
    set phi($tank) [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180.0 / $pi}]
}

# The straight-line tank of each side meets the susceptance in operation at
# the free-running frequency with the slope of its ac sweep. The model's two
# tanks share one inductance, so each line's resonance sets its capacitance.
set l_tank [expr {1.0 / (pow(2.0 * $pi * $f_line(i), 2) * $c_tank_i)}]
set c_model_i [expr {1.0 / (pow(2.0 * $pi * $f_line(i), 2) * $l_tank)}]
set c_model_q [expr {1.0 / (pow(2.0 * $pi * $f_line(q), 2) * $l_tank)}]
set g_tank_i $g_tank(i)
set g_tank_q $g_tank(q)

# Model runs
# from a 1 mV seed with the bias on at 1 ns, to 300 ns

proc model_run {name imbalance} {
    global c_model_i c_model_q c_lsb cv1 cv2 cv3 l_tank g_tank_i g_tank_q g_active i_max m phi f_free vddd
    global amplitude c_slope
    set parameters [list c_i=$c_model_i c_q=$c_model_q c_lsb=$c_lsb cv1=$cv1 cv2=$cv2 cv3=$cv3 \
        l_tank=$l_tank code=3 g_i=$g_tank_i g_q=$g_tank_q \
        ga_i=$g_active(i) ga_q=$g_active(q) imax_i=$i_max(i) imax_q=$i_max(q) \
        m_i=$m(i) m_q=$m(q) phi_i=$phi(i) phi_q=$phi(q) imb_i=$imbalance \
        a_ref_i=$amplitude(i) a_ref_q=$amplitude(q) cs_i=$c_slope(i) cs_q=$c_slope(q) \
        en_th=[expr {$vddd / 2.0}] f_ref=$f_free]
    return [model_settled $name ".model wqosc wq_osc [join $parameters { }]" $vddd]
}
set model_free [model_run model_free 0]
set model_imbalance [model_run model_imbalance $imbalance]

# Figures
# tanks, pairs off
figure f0_i_ghz [expr {$f0_i / 1e9}]
figure f0_q_ghz [expr {$f0_q / 1e9}]
figure q_i $q_i
figure q_q $q_q
figure c_off_i_pf [expr {$c_off_i * 1e12}]
figure c_off_q_pf [expr {$c_off_q * 1e12}]
figure l_tank_nh [expr {$l_tank * 1e9}]
figure c_tank_i_pf [expr {$c_tank_i * 1e12}]
figure c_tank_q_pf [expr {$c_tank_q * 1e12}]
figure c_lsb_ff [expr {$c_lsb * 1e15}]
figure bank_dnl_lsb $bank_dnl
figure cv1_ff_per_v [expr {$cv1 * 1e15}]
figure cv2_ff_per_v2 [expr {$cv2 * 1e15}]
figure cv3_ff_per_v3 [expr {$cv3 * 1e15}]
figure cv_fit_error_ff [expr {$fit_error * 1e15}]

# pairs, small and large signal
foreach tank {i q} {
    figure g_loss_${tank}_ms [expr {1e3 * [set g_tank_$tank]}]
    figure g_active_${tank}_ms [expr {$g_active($tank) * 1e3}]
    figure excess_gain_$tank [expr {$g_active($tank) / [set g_tank_$tank]}]
    figure i_max_${tank}_ma [expr {$i_max($tank) * 1e3}]
    figure c_operation_${tank}_ff [expr {$c_operation($tank) * 1e15}]
    figure c_slope_${tank}_ff_per_v [expr {$c_slope($tank) * 1e15}]
    figure m_$tank $m($tank)
    figure phi_${tank}_deg $phi($tank)
}

# free running, transistors against the model
figure tr_f_mhz [expr {$f_free / 1e6}]
figure model_f_mhz [expr {[dict get $model_free f_ghz] * 1e3}]
figure f_diff_pct [expr {100.0 * abs([dict get $model_free f_ghz] * 1e9 / $f_free - 1.0)}]
figure tr_amp_mv [expr {$amplitude(i) * 1e3}]
figure model_amp_mv [expr {[dict get $model_free amplitude_i] * 1e3}]
figure amp_diff_pct [expr {100.0 * abs([dict get $model_free amplitude_i] / $amplitude(i) - 1.0)}]
figure tr_qerr_free_deg $qerr_free
figure model_qerr_free_deg [dict get $model_free qerr]

# agreement with the imposed imbalance
figure imbalance_pct [expr {100.0 * $imbalance}]
figure qerr_tr_deg $qerr_transistors
figure qerr_model_deg [dict get $model_imbalance qerr]
figure qerr_diff_deg [expr {abs([dict get $model_imbalance qerr] - $qerr_transistors)}]
