# Long records with the envelope model, each from a model bench's run folder:
#   tclsh model/records.tcl imbalance OUT MODEL_RUN
#   tclsh model/records.tcl tuning OUT TUNE_RUNS CORNER=MODEL_RUN ...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model common.tcl]

if {[llength $argv] < 3} {
    error "usage: records.tcl imbalance OUT MODEL_RUN | tuning OUT TUNE_RUNS CORNER=MODEL_RUN ..."
}
# run folders are named from where the record starts
set record [lindex $argv 0]
set out [lindex $argv 1]
set arguments {}
foreach argument [lrange $argv 2 end] {
    if {[regexp {^(\w+)=(.+)$} $argument -> corner path]} {
        lappend arguments $corner=[file normalize $path]
    } else {
        lappend arguments [file normalize $argument]
    }
}
file mkdir $out
cd $out

# the model card that the bench ran, with some parameters changed
proc model_card {run} {
    set path [file join $run model_free.sp]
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

proc with_parameters {card changes} {
    foreach {name value} $changes {
        if {![regsub "\\m$name=\\S+" $card "$name=$value" card]} {
            append card " $name=$value"
        }
    }
    return $card
}

# Each run folder's .spiceinit loads the kit's compact models and ours.
proc take_spiceinit {run} {
    file copy -force [file join $run .spiceinit] .spiceinit
}

proc card_vddd {card} {
    if {![regexp {en_th=(\S+)} $card -> threshold]} {
        error "the model card has no en_th"
    }
    return [expr {2.0 * $threshold}]
}

switch -- $record {
    imbalance {
        set run [lindex $arguments 0]
        take_spiceinit $run
        set card [model_card $run]
        set vddd [card_vddd $card]
        set table [open imbalance.txt w]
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
        set tune_runs [lindex $arguments 0]
        set table [open tuning.txt w]
        puts $table "# corner code vtune_v f_mhz source"
        foreach setting [lrange $arguments 1 end] {
            if {![regexp {^(\w+)=(.+)$} $setting -> corner run]} {
                error "expected CORNER=MODEL_RUN, got \"$setting\""
            }
            take_spiceinit $run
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

    default {
        error "unknown record \"$record\""
    }
}
