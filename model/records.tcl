# Long records with the envelope model, each from model bench run folders:
#   tclsh model/records.tcl imbalance OUT MODEL_RUN
#   tclsh model/records.tcl tuning OUT TUNE_RUNS CORNER=MODEL_RUN ...
#   tclsh model/records.tcl sensitivity OUT CORNER=MODEL_RUN CODE:VTUNE ...
#   tclsh model/records.tcl residual OUT CORNER=MODEL_RUN ...
#   tclsh model/records.tcl trim OUT CORNER=MODEL_RUN:CORE_RUN ...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model common.tcl]

set usage "usage: records.tcl imbalance|tuning|sensitivity|residual|trim OUT ARGUMENTS"
if {[llength $argv] < 3} {
    error $usage
}
set record [lindex $argv 0]
set out [file normalize [lindex $argv 1]]
set arguments [lrange $argv 2 end]
file mkdir $out
set start [pwd]
cd $out

# CORNER=PATH[:PATH], paths normalised, as a list of corner and paths
proc corner_runs {arguments} {
    global start
    set result {}
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> corner paths]} {
            error "expected CORNER=RUN, got \"$argument\""
        }
        lappend result $corner [lmap path [split $paths :] {file normalize [file join $start $path]}]
    }
    return $result
}

# the model card that the bench ran, with some parameters changed
proc model_card {run {prefix ""}} {
    set path [file join $run ${prefix}model_free.sp]
    if {![file exists $path]} {
        error "$path is missing; run the model bench there first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.model wqosc wq_osc .*$} $text card]} {
        error "$path holds no model card"
    }
    return $card
}

proc card_value {card name} {
    if {![regexp "\\m$name=(\\S+)" $card -> value]} {
        error "the model card has no $name"
    }
    return $value
}

# Each run folder's .spiceinit loads the kit's compact models and ours, and its
# decks include that corner's header and blocks.
proc take_run {run} {
    global block_files
    file copy -force [file join $run .spiceinit] .spiceinit
    set channel [open [file join $run free.sp]]
    set text [read $channel]
    close $channel
    set block_files [lmap {- path} [regexp -all -line -inline {^\.include (\S+)$} $text] {set path}]
    if {[llength $block_files] != 2} {
        error "$run/free.sp: expected the header and the blocks' netlist"
    }
}

proc card_vddd {card} {
    return [expr {2.0 * [card_value $card en_th]}]
}

# every code's coupling-current rises, as the bench read them
proc trim_rises {run} {
    set path [file join $run trim_rises.txt]
    set lines [run_lines $path]
    set rises [dict create]
    foreach line [lrange $lines 2 end] {
        if {[llength $line] != 3} {
            error "$path: cannot read \"$line\""
        }
        dict set rises [lindex $line 0] [lrange $line 1 2]
    }
    if {[dict size $rises] != 128} {
        error "$path holds [dict size $rises] codes, not 128"
    }
    return $rises
}

proc trimmed {card rises code} {
    lassign [dict get $rises $code] rise_i rise_q
    return [with_parameters $card [list couple_rise_i $rise_i couple_rise_q $rise_q]]
}

# figures that a signoff run printed, from its log
proc logged_figures {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

switch -- $record {
    imbalance {
        set run [file normalize [file join $start [lindex $arguments 0]]]
        take_run $run
        set card [model_card $run]
        set vddd [card_vddd $card]
        set table [open imbalance.txt w]
        puts $table "# model/records.tcl imbalance, model bench run $run"
        puts $table "# tank rise_pct qerr_deg amplitude_i_v amplitude_q_v source"

        # model, a capacitance rise on one tank at a time
        foreach tank {i q} {
            for {set step -6} {$step <= 6} {incr step} {
                set rise [expr {$step * 0.5}]
                set marks [model_settled model_${tank}_$step \
                    [with_parameters $card [list imb_$tank [expr {$rise / 100.0}]]] $vddd]
                puts $table [format "%s %.2f %.4f %.4f %.4f model" $tank $rise \
                    [dict get $marks qerr] [dict get $marks amplitude_i] [dict get $marks amplitude_q]]
            }
        }

        # Transistors: the bench's own decks with the imposed MIMs resized and
        # moved. The rise is measured on the I tank and holds for Q by symmetry.
        set reference [lindex [resonance [file join $run tank_c3.txt]] 0]
        foreach size {4.6u 7.8u} {
            set channel [open [file join $run tank_imbalance.sp]]
            set deck [read $channel]
            close $channel
            set deck [string map [list w=4.6u w=$size l=4.6u l=$size \
                tank_imbalance.txt tank_$size.txt] $deck]
            spice tank_$size $deck [list tank_$size.txt]
            set rise [expr {100.0 * (pow($reference / [lindex [resonance tank_$size.txt] 0], 2) - 1.0)}]

            foreach tank {i q} {
                set channel [open [file join $run free_imbalance.sp]]
                set deck [read $channel]
                close $channel
                set map [list w=4.6u w=$size l=4.6u l=$size \
                    free_imbalance.txt free_${tank}_$size.txt free_imbalance.stop free_${tank}_$size.stop]
                if {$tank eq "q"} {
                    lappend map "ximb_p ip 0" "ximb_p qp 0" "ximb_n in 0" "ximb_n qn 0"
                }
                spice free_${tank}_$size [string map $map $deck] [list free_${tank}_$size.txt]
                set wave [read_waveform free_${tank}_$size.txt [planned_stop free_${tank}_$size.txt]]
                set time [column $wave time]
                set in_phase [differential $wave v(ip) v(in)]
                set quadrature [differential $wave v(qp) v(qn)]
                set stop [lindex $time end]
                set start [expr {$stop - 8e-9}]
                puts $table [format "%s %.2f %.4f %.4f %.4f transistors" $tank $rise \
                    [quadrature_error $time $in_phase $quadrature $start $stop] \
                    [mean_amplitude $time $in_phase $start $stop] \
                    [mean_amplitude $time $quadrature $start $stop]]
            }
        }
        close $table
        puts [string trim [exec cat imbalance.txt]]
    }

    tuning {
        set tune_runs [file normalize [file join $start [lindex $arguments 0]]]
        set table [open tuning.txt w]
        puts $table "# model/records.tcl tuning, tune bench runs $tune_runs"
        puts $table "# corner code vtune_v f_mhz source"
        foreach {corner paths} [corner_runs [lrange $arguments 1 end]] {
            set run [lindex $paths 0]
            take_run $run
            set card [model_card $run]
            set vddd [card_vddd $card]

            # Model: vtune held at 0.2 V to 300 ns, then a ramp to 1.0 V over
            # 1 us, slow against the envelope's ns time constants.
            foreach code {0 1 2 3 4 5 6 7} {
                set name model_${corner}_c$code
                set text "Wader-Quad envelope model, tuning\n"
                append text "ven en 0 pwl(0 0 1n 0 1.1n $vddd)\n"
                append text "vtune vtune 0 pwl(0 0.2 300n 0.2 1300n 1.0)\n"
                append text "nosc en vtune ai aq qerr freq wqosc\n"
                append text "[with_parameters $card [list code $code]]\n"
                append text ".control\ntran 0.2n 1300n\n"
                foreach vtune {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {
                    set at [expr {300e-9 + ($vtune - 0.2) / 0.8 * 1000e-9}]
                    set mark f_[string map {. _} $vtune]
                    append text "meas tran $mark find v(freq) at=$at\n"
                    append text "echo \"$vtune \$&$mark\" >> $name.marks\n"
                }
                append text ".endc\n.end\n"
                spice $name $text [list $name.marks]
                dict for {vtune f_ghz} [read_marks $name.marks] {
                    puts $table [format "%s %d %.2f %.3f model" $corner $code $vtune [expr {$f_ghz * 1e3}]]
                }
            }

            # the tune bench's band ends on the transistors, same corner
            set path [file join $tune_runs $corner post.log]
            if {![file exists $path]} {
                error "$path is missing; the tune bench has not run at $corner"
            }
            set channel [open $path]
            set text [read $channel]
            close $channel
            foreach code {0 1 2 3 4 5 6 7} {
                foreach end {lo hi} vtune {0.2 1.0} {
                    if {![regexp -line "^f_c${code}_${end}_mhz = (\\S+)$" $text -> f_mhz]} {
                        error "$path has no f_c${code}_${end}_mhz"
                    }
                    puts $table [format "%s %d %.2f %.3f transistors" $corner $code $vtune $f_mhz]
                }
            }
        }
        close $table
        puts [string trim [exec cat tuning.txt]]
    }

    sensitivity {
        lassign [corner_runs [lindex $arguments 0]] corner paths
        set run [lindex $paths 0]
        take_run $run
        set bank [read_fit [file join $run bank.txt]]
        set vddd [card_vddd [model_card $run]]
        set trim_rise [lindex [dict get [trim_rises $run] 63] 0]

        # the bench's two fits, then every other setting fitted here
        set fits [dict create 3:0.6 [read_fit [file join $run fit_band.txt]] \
            0:0.2 [read_fit [file join $run fit_qmc.txt]]]
        foreach setting [lrange $arguments 1 end] {
            if {![regexp {^([0-7]):([0-9.]+)$} $setting -> code vt]} {
                error "expected CODE:VTUNE, got \"$setting\""
            }
            if {![dict exists $fits $code:$vt]} {
                dict set fits $code:$vt [fit_setting ${corner}_c${code}_v${vt}_ $code $vt $trim_rise]
                write_fit fit_${corner}_c${code}_v$vt.txt [dict get $fits $code:$vt] \
                    "model/records.tcl sensitivity, fit at $corner, code $code and vtune $vt V"
            }
        }

        # The error for 1% of I-tank rise: transistors, the model fitted there,
        # the model without its swing capacitance, the first-order law, and the
        # law with the rise that the transistors' own amplitude changes add
        # through the swing capacitance.
        proc per_pct {fit name changes} {
            global bank vddd
            set card [fit_card $fit $bank $vddd]
            set vt [dict get $fit vt]
            set free [model_settled ${name}_free [with_parameters $card $changes] $vddd $vt]
            set imbalance [model_settled ${name}_imbalance [with_parameters $card \
                [concat $changes [list imb_i [dict get $fit imbalance]]]] $vddd $vt]
            return [expr {([dict get $imbalance qerr] - [dict get $free qerr])
                / (100.0 * [dict get $fit imbalance])}]
        }

        set table [open sensitivity_$corner.txt w]
        puts $table "# model/records.tcl sensitivity, model bench run $run"
        puts $table "# corner code vtune_v f_mhz offset_mhz q m phi_deg cs_ff_per_v amp_mv rise_pct\
            tr_per_pct model_per_pct model_fixed_c_per_pct law_per_pct law_swing_per_pct\
            tr_amp_i_pct tr_amp_q_pct"
        dict for {setting fit} $fits {
            lassign [split $setting :] code vt
            set name ${corner}_c${code}_v$vt
            set rise [dict get $fit imbalance]
            set tr [expr {([dict get $fit qerr_imbalance] - [dict get $fit qerr_free]) / (100.0 * $rise)}]
            set model [per_pct $fit $name {}]
            set fixed [per_pct $fit ${name}_fixed_c {cs_i 0 cs_q 0}]
            set law [expr {[first_order_error $fit $rise] / (100.0 * $rise)}]
            set swing 0.0
            foreach tank {i q} sign {1 -1} {
                set change($tank) [expr {[dict get $fit amplitude_imbalance_$tank] / [dict get $fit amplitude_$tank] - 1.0}]
                set swing [expr {$swing + $sign * [dict get $fit c_slope_$tank]
                    * ([dict get $fit amplitude_imbalance_$tank] - [dict get $fit amplitude_$tank])
                    / [dict get $fit c_tank_$tank]}]
            }
            set law_swing [expr {[first_order_error $fit [expr {$rise + $swing}]] / (100.0 * $rise)}]
            puts $table [format "%s %d %.2f %.2f %.2f %.3f %.4f %.2f %.2f %.1f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f" \
                $corner $code $vt [expr {[dict get $fit f_free] / 1e6}] \
                [expr {([dict get $fit f_free] - [dict get $fit f0_i]) / 1e6}] \
                [expr {([dict get $fit q_i] + [dict get $fit q_q]) / 2.0}] \
                [expr {([dict get $fit m_i] + [dict get $fit m_q]) / 2.0}] \
                [expr {([dict get $fit phi_i] + [dict get $fit phi_q]) / 2.0}] \
                [expr {1e15 * ([dict get $fit c_slope_i] + [dict get $fit c_slope_q]) / 2.0}] \
                [expr {1e3 * [dict get $fit amplitude_i]}] [expr {100.0 * $rise}] \
                $tr $model $fixed $law $law_swing [expr {100.0 * $change(i)}] [expr {100.0 * $change(q)}]]
        }
        close $table

        # Which fitted parameters carry the difference: the model fitted at
        # the qmc setting, with one group at a time taken from another
        # setting. The tank Q is moved by scaling the loss, the active
        # conductance and the current limit together, so the excess gain and
        # the amplitude stay. The swing slope moves relative to the tank.
        set top [dict get $fits 0:0.2]
        set table [open attribution_$corner.txt w]
        puts $table "# model/records.tcl sensitivity, model bench run $run"
        puts $table "# corner code vtune_v qmc_per_pct with_q with_coupling with_swing with_all setting_per_pct"
        dict for {setting fit} $fits {
            if {$setting eq "0:0.2"} {
                continue
            }
            lassign [split $setting :] code vt
            set name ${corner}_swap_c${code}_v$vt
            set scale [expr {([dict get $top q_i] + [dict get $top q_q]) / ([dict get $fit q_i] + [dict get $fit q_q])}]
            set q_changes {}
            set coupling_changes {}
            set swing_changes {}
            foreach tank {i q} {
                lappend q_changes g_$tank [expr {[dict get $top g_tank_$tank] * $scale}] \
                    ga_$tank [expr {[dict get $top g_active_$tank] * $scale}] \
                    imax_$tank [expr {[dict get $top i_max_$tank] * $scale}]
                lappend coupling_changes m_$tank [dict get $fit m_$tank] phi_$tank [dict get $fit phi_$tank]
                lappend swing_changes cs_$tank [expr {[dict get $fit c_slope_$tank]
                    * [dict get $top c_tank_$tank] / [dict get $fit c_tank_$tank]}]
            }
            puts $table [format "%s %d %.2f %.3f %.3f %.3f %.3f %.3f %.3f" $corner $code $vt \
                [per_pct $top ${name}_none {}] \
                [per_pct $top ${name}_q $q_changes] \
                [per_pct $top ${name}_coupling $coupling_changes] \
                [per_pct $top ${name}_swing $swing_changes] \
                [per_pct $top ${name}_all [concat $q_changes $coupling_changes $swing_changes]] \
                [per_pct $fit ${name}_own {}]]
        }
        close $table
        puts [string trim [exec cat sensitivity_$corner.txt attribution_$corner.txt]]
    }

    residual {
        # As the search bench: the error untrimmed and at the full-scale code
        # that moves it towards zero, the code on the line through the two,
        # one more step if needed, and the residual, for I-tank rises that
        # span the trim's range
        set table [open residual.txt w]
        puts $table "# model/records.tcl residual"
        puts $table "# corner setting rise_pct untrimmed_deg code residual_deg"
        foreach {corner paths} [corner_runs $arguments] {
            set run [lindex $paths 0]
            take_run $run
            set rises [trim_rises $run]
            foreach setting {band qmc} prefix {"" qmc_} {
                set card [model_card $run $prefix]
                set vddd [card_vddd $card]
                set vt [dict get [read_fit [file join $run fit_$setting.txt]] vt]
                set name ${corner}_$setting
                set reach 0.0
                foreach code {63 -64} {
                    set error [dict get [model_settled ${name}_full [trimmed $card $rises $code] $vddd $vt] qerr]
                    set reach [expr {max($reach, abs($error))}]
                }
                set slope [dict get [model_settled ${name}_slope [with_parameters $card {imb_i 0.001}] $vddd $vt] qerr]
                set span [expr {1.1 * $reach / abs($slope) * 0.1}]
                for {set step -40} {$step <= 40} {incr step} {
                    set rise [expr {$span * $step / 40.0}]
                    set imbalanced [with_parameters $card [list imb_i [expr {$rise / 100.0}]]]
                    set untrimmed [dict get [model_settled ${name}_run [trimmed $imbalanced $rises 0] $vddd $vt] qerr]
                    set full [expr {$untrimmed > 0 ? 63 : -64}]
                    set at_full [dict get [model_settled ${name}_run [trimmed $imbalanced $rises $full] $vddd $vt] qerr]
                    set code [linear_trim_code $untrimmed $at_full $full -64 63]
                    set residual [dict get [model_settled ${name}_run [trimmed $imbalanced $rises $code] $vddd $vt] qerr]

                    # the bench's one further step when the check reads more than 0.2 degree
                    if {abs($residual) > 0.2 && $code != 0} {
                        set next [linear_trim_code $untrimmed $residual $code -64 63]
                        if {$next != $code} {
                            set again [dict get [model_settled ${name}_run [trimmed $imbalanced $rises $next] $vddd $vt] qerr]
                            if {abs($again) < abs($residual)} {
                                set code $next
                                set residual $again
                            }
                        }
                    }
                    puts $table [format "%s %s %.5f %.4f %d %.4f" $corner $setting $rise $untrimmed $code $residual]
                }
            }
        }
        close $table
        puts [string trim [exec cat residual.txt]]
    }

    trim {
        # the model at every code beside the core bench's full-scale points
        # and a few middle codes from the model bench's own free run
        set table [open trim.txt w]
        puts $table "# model/records.tcl trim"
        puts $table "# corner code qerr_deg source"
        foreach {corner paths} [corner_runs $arguments] {
            lassign $paths run core_run
            take_run $run
            set rises [trim_rises $run]
            set card [model_card $run]
            set vddd [card_vddd $card]
            for {set code -64} {$code <= 63} {incr code} {
                set marks [model_settled model_${corner}_trim [trimmed $card $rises $code] $vddd]
                puts $table [format "%s %d %.4f model" $corner $code [dict get $marks qerr]]
            }

            set figures [logged_figures [file join $core_run post.log]]
            foreach code {0 63 -64} name {reverse_qerr_signed_deg reverse_top_qerr_signed_deg reverse_bottom_qerr_signed_deg} {
                if {![dict exists $figures $name]} {
                    error "$core_run/post.log has no $name"
                }
                puts $table [format "%s %d %.4f core_bench" $corner $code [dict get $figures $name]]
            }
            foreach code {-16 -8 8 16} {
                lassign [free_run free_${corner}_trim$code {} 3 0.6 $code] - - error
                puts $table [format "%s %d %.4f transistors" $corner $code $error]
            }
        }
        close $table
        puts [string trim [exec cat trim.txt]]
    }

    default {
        error $usage
    }
}
