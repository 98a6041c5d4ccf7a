# Model bench: the block runs behind the model's parameters at this corner,
# the model's own runs, and the model against the transistors.
# With the argument "bank" it runs the bank's sweep alone and prints its step
# error, so that the row on the bank's steps (and the planted fault that it
# catches) need not wait for the whole model bench.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model common.tcl]

set mode [expr {$argc > 0 ? [lindex $argv 0] : "model"}]
if {$argc > 1 || $mode ni {model bank}} {
    error "usage: bench.tcl ?model|bank?"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set; run this through the bench"
    }
}
# the bank's sweep runs on transistors alone and needs no model
set osdi [file join $root build model wq_osc.osdi]
if {$mode eq "model" && ![file exists $osdi]} {
    error "$osdi is missing; make model"
}
cd $env(SIGNOFF_DIR)

set vddd $env(SIGNOFF_VDDD)
set block_files [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

# The kit's compact models and ours, for every run in this folder
set channel [open .spiceinit w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
foreach library [lsort [glob [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    puts $channel "osdi $library"
}
if {$mode eq "model"} {
    puts $channel "osdi $osdi"
}
close $channel

# Bank
# the I tank at every code at 0.6 V, pairs off

set settings {}
foreach code {0 1 2 3 4 5 6 7} {
    lappend settings [list c$code i $code 0.6]
}
tank_runs bank $settings ""
foreach code {0 1 2 3 4 5 6 7} {
    set tank_of(c$code) [resonance tank_c$code.txt]
}

# bank step: least-squares slope of C over the codes
set code_mean 3.5
set capacitance_mean 0.0
foreach code {0 1 2 3 4 5 6 7} {
    set capacitance_mean [expr {$capacitance_mean + [lindex $tank_of(c$code) 3] / 8.0}]
}
set numerator 0.0
set denominator 0.0
foreach code {0 1 2 3 4 5 6 7} {
    set numerator [expr {$numerator + ($code - $code_mean)
        * ([lindex $tank_of(c$code) 3] - $capacitance_mean)}]
    set denominator [expr {$denominator + pow($code - $code_mean, 2)}]
}
set c_lsb [expr {$numerator / $denominator}]

# Differential nonlinearity of the bank in frequency steps, in LSB. A step that
# is missing or reversed reads 1 LSB or more.
set mean_step [expr {([lindex $tank_of(c0) 0] - [lindex $tank_of(c7) 0]) / 7.0}]
set bank_dnl 0.0
foreach code {0 1 2 3 4 5 6} {
    set step [expr {[lindex $tank_of(c$code) 0] - [lindex $tank_of(c[expr {$code + 1}]) 0]}]
    set bank_dnl [expr {max($bank_dnl, abs($step / $mean_step - 1.0))}]
}
if {$mode eq "bank"} {
    figure c_lsb_ff [expr {$c_lsb * 1e15}]
    figure bank_dnl_lsb $bank_dnl
    exit 0
}

# Trim
# Each pair's coupling current at code 0: one tank's ports 0.4 V apart each
# way, so that its cross pair steers its whole tail to one side while the
# high side's coupling device carries its own split tail alone.

set text "[header {Wader-Quad coupling tails}]"
append text ".param on=1 aci=0 acq=0 steer_i=0 steer_q=0 vt=0.6\n$core_ports$bias"
append text ".control\noption numdgt=9\n"
foreach tank {i q} {
    foreach sign {1 -1} node [list ${tank}p ${tank}n] {
        append text "alterparam steer_$tank=[expr {0.4 * $sign}]\nreset\nop\n"
        append text "let current = -i(v$node)\necho \"$node \$&current\" >> couple.marks\n"
        append text "alterparam steer_$tank=0\n"
    }
}
append text ".endc\n.end\n"
spice couple $text {couple.marks}
set marks [read_marks couple.marks]
foreach tank {i q} {
    set couple($tank) [expr {[dict get $marks ${tank}p] + [dict get $marks ${tank}n]}]
}

# The trim DAC bench's own sweep of every code, run here on this corner's
# blocks, gives each code's dc current into each tank.
set channel [open [file join $root benches trimdac.sp]]
set deck [read $channel]
close $channel
set includes "[join [lmap path $block_files {string cat ".include " $path}] \n]\n"
append includes ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
append includes ".include [file join $root cells wader_quad.spice]"
if {[regsub -all -line {^\.include cells/wader_quad\.spice$} $deck $includes deck] != 1} {
    error "benches/trimdac.sp: expected one include of cells/wader_quad.spice"
}
spice trimdac $deck {trimdac.txt}
set sweep [read_table trimdac.txt {code i_tank_i i_tank_q}]
set codes [dict get $sweep code]
sweep_steps $codes [dict get $sweep i_tank_i] -64 63
set zero [lsearch -exact -real $codes 0]
set table [open trim_rises.txt w]
puts $table "# model/bench.tcl, coupling-current rise of each pair from trimdac.txt"
puts $table "code rise_i rise_q"
foreach code [lmap code $codes {expr {int($code)}}] i_tank_i [dict get $sweep i_tank_i] \
    i_tank_q [dict get $sweep i_tank_q] {
    set rise_i [expr {($i_tank_i - [lindex [dict get $sweep i_tank_i] $zero]) / $couple(i)}]
    set rise_q [expr {($i_tank_q - [lindex [dict get $sweep i_tank_q] $zero]) / $couple(q)}]
    set rise($code) [list $rise_i $rise_q]
    puts $table [format "%d %.6e %.6e" $code $rise_i $rise_q]
}
close $table

# Fits at code 3 and 0.6 V, and at the qmc setting

set band [fit_setting "" 3 0.6 [lindex $rise(63) 0]]

# Varactor: C(vtune) - C(0.6) as a cubic in (vtune - 0.6), least squares,
# from the free-running frequency at code 3. The tank swings through the
# varactor's C-V, so its small-signal curve would miss the band ends by tens
# of MHz. These runs stop at 30 ns, as the core bench's do, since only their
# frequency is read.
set f_free [dict get $band f_free]
set vtune_points {0.2 0.4 0.8 1.0}
foreach vt $vtune_points {
    lassign [free_run free_v$vt {} 3 $vt 0 30e-9] - f_vtune
    set c_change($vt) [expr {[dict get $band c_tank_i] * (pow($f_free / $f_vtune, 2) - 1.0)}]
}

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
    set powers [list $offset [expr {$offset ** 2}] [expr {$offset ** 3}]]
    for {set row 0} {$row < 3} {incr row} {
        lset right $row [expr {[lindex $right $row] + [lindex $powers $row] * $c_change($vt)}]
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
    set fitted [expr {$cv1 * $offset + $cv2 * $offset ** 2 + $cv3 * $offset ** 3}]
    set fit_error [expr {max($fit_error, abs($fitted - $c_change($vt)))}]
}
set bank [dict create c_lsb $c_lsb cv1 $cv1 cv2 $cv2 cv3 $cv3]

# The qmc bench's setting, the top of the tuning range
set qmc [fit_setting qmc_ 0 0.2 [lindex $rise(63) 0]]

write_fit fit_band.txt $band "model/bench.tcl, fit at code 3 and vtune 0.6 V"
write_fit fit_qmc.txt $qmc "model/bench.tcl, fit at code 0 and vtune 0.2 V"
write_fit bank.txt $bank "model/bench.tcl, bank step and varactor curve"

# Model runs
# from a 1 mV seed with the bias on at 1 ns, to 300 ns

proc model_runs {prefix fit} {
    global bank vddd rise
    set card [fit_card $fit $bank $vddd]
    set vt [dict get $fit vt]
    set runs [dict create]
    dict set runs free [model_settled ${prefix}model_free $card $vddd $vt]
    dict set runs imbalance [model_settled ${prefix}model_imbalance \
        [with_parameters $card [list imb_i [dict get $fit imbalance]]] $vddd $vt]
    foreach end {top bottom} code {63 -64} {
        lassign $rise($code) rise_i rise_q
        dict set runs $end [model_settled ${prefix}model_trim_$end \
            [with_parameters $card [list couple_rise_i $rise_i couple_rise_q $rise_q]] $vddd $vt]
    }
    return $runs
}
set band_runs [model_runs "" $band]
set qmc_runs [model_runs qmc_ $qmc]

# Figures

proc fit_figures {prefix fit runs} {
    global rise
    set free [dict get $runs free]
    set imbalance [dict get $runs imbalance]
    set f_free [dict get $fit f_free]
    set amplitude [dict get $fit amplitude_i]

    # tanks, pairs off
    foreach tank {i q} {
        figure ${prefix}f0_${tank}_ghz [expr {[dict get $fit f0_$tank] / 1e9}]
    }
    foreach tank {i q} {
        figure ${prefix}q_$tank [dict get $fit q_$tank]
    }
    foreach tank {i q} {
        figure ${prefix}c_off_${tank}_pf [expr {[dict get $fit c_off_$tank] * 1e12}]
    }
    figure ${prefix}l_tank_nh [expr {[dict get $fit l_tank] * 1e9}]
    foreach tank {i q} {
        figure ${prefix}c_tank_${tank}_pf [expr {[dict get $fit c_tank_$tank] * 1e12}]
    }
    if {$prefix eq ""} {
        global c_lsb bank_dnl cv1 cv2 cv3 fit_error
        figure c_lsb_ff [expr {$c_lsb * 1e15}]
        figure bank_dnl_lsb $bank_dnl
        figure cv1_ff_per_v [expr {$cv1 * 1e15}]
        figure cv2_ff_per_v2 [expr {$cv2 * 1e15}]
        figure cv3_ff_per_v3 [expr {$cv3 * 1e15}]
        figure cv_fit_error_ff [expr {$fit_error * 1e15}]
    }

    # pairs, small and large signal
    foreach tank {i q} {
        set g_loss [dict get $fit g_tank_$tank]
        figure ${prefix}g_loss_${tank}_ms [expr {1e3 * $g_loss}]
        figure ${prefix}g_active_${tank}_ms [expr {[dict get $fit g_active_$tank] * 1e3}]
        figure ${prefix}excess_gain_$tank [expr {[dict get $fit g_active_$tank] / $g_loss}]
        figure ${prefix}i_max_${tank}_ma [expr {[dict get $fit i_max_$tank] * 1e3}]
        figure ${prefix}c_operation_${tank}_ff [expr {[dict get $fit c_operation_$tank] * 1e15}]
        figure ${prefix}c_slope_${tank}_ff_per_v [expr {[dict get $fit c_slope_$tank] * 1e15}]
        figure ${prefix}m_$tank [dict get $fit m_$tank]
        figure ${prefix}phi_${tank}_deg [dict get $fit phi_$tank]
    }
    figure ${prefix}couple_m_slope [dict get $fit couple_m_slope]
    figure ${prefix}couple_phi_slope_deg [dict get $fit couple_phi_slope]

    # free running, transistors against the model
    figure ${prefix}tr_f_mhz [expr {$f_free / 1e6}]
    figure ${prefix}model_f_mhz [expr {[dict get $free f_ghz] * 1e3}]
    figure ${prefix}f_diff_pct [expr {100.0 * abs([dict get $free f_ghz] * 1e9 / $f_free - 1.0)}]
    figure ${prefix}f_offset_mhz [expr {($f_free - [dict get $fit f0_i]) / 1e6}]
    figure ${prefix}tr_amp_mv [expr {$amplitude * 1e3}]
    figure ${prefix}model_amp_mv [expr {[dict get $free amplitude_i] * 1e3}]
    figure ${prefix}amp_diff_pct [expr {100.0 * abs([dict get $free amplitude_i] / $amplitude - 1.0)}]
    figure ${prefix}tr_qerr_free_deg [dict get $fit qerr_free]
    figure ${prefix}model_qerr_free_deg [dict get $free qerr]

    # agreement with the imposed imbalance, and each error for 1% of it
    set rise_pct [expr {100.0 * [dict get $fit imbalance]}]
    set transistors [dict get $fit qerr_imbalance]
    set model [dict get $imbalance qerr]
    figure ${prefix}imbalance_pct $rise_pct
    figure ${prefix}qerr_tr_deg $transistors
    figure ${prefix}qerr_model_deg $model
    figure ${prefix}qerr_diff_deg [expr {abs($model - $transistors)}]
    figure ${prefix}qerr_law_deg [first_order_error $fit [dict get $fit imbalance]]
    figure ${prefix}tr_deg_per_pct [expr {($transistors - [dict get $fit qerr_free]) / $rise_pct}]
    figure ${prefix}model_deg_per_pct [expr {($model - [dict get $free qerr]) / $rise_pct}]

    # each tank's amplitude change with the imbalance, the lever of the swing capacitance
    foreach tank {i q} {
        figure ${prefix}tr_amp_change_${tank}_pct [expr {100.0
            * ([dict get $fit amplitude_imbalance_$tank] / [dict get $fit amplitude_$tank] - 1.0)}]
    }
    foreach tank {i q} {
        figure ${prefix}model_amp_change_${tank}_pct [expr {100.0
            * ([dict get $imbalance amplitude_$tank] / [dict get $free amplitude_$tank] - 1.0)}]
    }

    # the model at both full-scale trim codes, no imbalance
    foreach end {top bottom} code {63 -64} {
        figure ${prefix}model_trim_${end}_signed_deg [dict get [dict get $runs $end] qerr]
        figure ${prefix}law_trim_${end}_signed_deg [first_order_error $fit 0.0 {*}$rise($code)]
    }
}

fit_figures "" $band $band_runs

# coupling tails and the trim's reach
foreach tank {i q} {
    figure couple_${tank}_ma [expr {$couple($tank) * 1e3}]
}
figure trim_top_rise_pct [expr {100.0 * [lindex $rise(63) 0]}]
figure trim_bottom_rise_pct [expr {100.0 * [lindex $rise(-64) 1]}]

fit_figures qmc_ $qmc $qmc_runs
