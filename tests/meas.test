# Tests of the wqmeas measurement package

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] meas]
package require wqmeas
set cases [file join $here cases]

# Matches
# An expected result of {value tolerance} accepts one number, or with
# each_near a non-empty list whose every element is within the tolerance.
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

proc each_near {expected actual} {
    if {[llength $actual] == 0} {
        return 0
    }
    foreach element $actual {
        if {![near $expected $element]} {
            return 0
        }
    }
    return 1
}
customMatch each_near each_near

# A list of {value tolerance} pairs, one for each element in order
proc all_near {expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach pair $expected element $actual {
        if {![near $pair $element]} {
            return 0
        }
    }
    return 1
}
customMatch all_near all_near

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc second {pairs} {
    lmap pair $pairs {lindex $pair 1}
}

proc scratch_folder {} {
    global env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        wqmeas-cases-[pid]]
    file mkdir $folder
    return $folder
}

# A bench's post script run on case files, as signoff runs it in a run folder
proc run_post {script args} {
    global env cases here
    set had_folder [info exists env(SIGNOFF_DIR)]
    if {$had_folder} {
        set saved $env(SIGNOFF_DIR)
    }
    set env(SIGNOFF_DIR) $cases
    try {
        exec [info nameofexecutable] [file join [file dirname $here] benches $script] \
            {*}$args 2>@1
    } finally {
        if {$had_folder} {
            set env(SIGNOFF_DIR) $saved
        } else {
            unset env(SIGNOFF_DIR)
        }
    }
}

proc figures {output} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

# Figures of the generated cases
set frequency 2.44e9
set period [expr {1.0 / $frequency}]
set in_phase_crossing 0.1e-9
set record_end 3.5e-9

set pair [wqmeas::read_waveform [case quadrature.txt]]
set time [wqmeas::column $pair time]
set in_phase [wqmeas::differential $pair v(lo_ip) v(lo_in)]
set quadrature [wqmeas::differential $pair v(lo_qp)-v(lo_qn)]
set late [wqmeas::column $pair v(q_late)]
set reverse [wqmeas::column $pair v(q_reverse)]
set inverted_in_phase [lmap value $in_phase {expr {-$value}}]

set short [wqmeas::read_waveform [case truncated.txt]]
set short_time [wqmeas::column $short time]
set short_in_phase [wqmeas::differential $short v(lo_ip) v(lo_in)]
set short_quadrature [wqmeas::column $short v(lo_qp)-v(lo_qn)]

set envelope [wqmeas::read_waveform [case envelope.txt]]
set envelope_time [wqmeas::column $envelope time]
set grow [wqmeas::cycle_amplitudes $envelope_time [wqmeas::column $envelope v(grow)]]
set decay [wqmeas::cycle_amplitudes $envelope_time [wqmeas::column $envelope v(decay)]]

# Reading

test read-1.1 {missing file} -body {
    wqmeas::read_waveform [case no_such_file.txt]
} -returnCodes error -match glob -result {*does not exist*}

test read-1.2 {empty file} -body {
    wqmeas::read_waveform [case empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test read-1.3 {header and no data} -body {
    wqmeas::read_waveform [case header_only.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read-1.4 {no header, as from a deck without wr_vecnames} -body {
    wqmeas::read_waveform [case no_header.txt]
} -returnCodes error -match glob -result {*line 1: header must start with "time" or "frequency"*}

test read-1.12 {ac sweep, real and imaginary parts over frequency} -setup {
    set sweep_path [file join [scratch_folder] sweep.txt]
    set channel [open $sweep_path w]
    puts $channel "frequency zr zi\n2.4e9 1.0 2.0\n2.5e9 3.0 -4.0"
    close $channel
} -body {
    set sweep [wqmeas::read_waveform $sweep_path]
    list {*}[wqmeas::column $sweep frequency] {*}[wqmeas::column $sweep zi]
} -result {2400000000.0 2500000000.0 2.0 -4.0}

test read-1.5 {garbled number} -body {
    wqmeas::read_waveform [case nonnumeric.txt]
} -returnCodes error -match glob -result {*line 4: v(a) is not a number: "6.12691439e-O4"}

test read-1.6 {nan in the data} -body {
    wqmeas::read_waveform [case nan.txt]
} -returnCodes error -match glob -result {*line 5: v(a) is not a number: "nan"}

test read-1.7 {short row} -body {
    wqmeas::read_waveform [case short_row.txt]
} -returnCodes error -match glob -result {*line 4: 2 fields, the header has 3}

test read-1.8 {long row} -body {
    wqmeas::read_waveform [case long_row.txt]
} -returnCodes error -match glob -result {*line 4: 4 fields, the header has 3}

test read-1.9 {repeated time} -body {
    wqmeas::read_waveform [case time_repeated.txt]
} -returnCodes error -match glob -result {*line 5: time * does not increase*}

test read-1.10 {column that is not in the file} -body {
    wqmeas::column $pair v(lo_xp)
} -returnCodes error -match glob -result {no column "v(lo_xp)"*}

test read-1.11 {missing minus column of a differential} -body {
    wqmeas::differential $pair v(lo_ip) v(lo_xn)
} -returnCodes error -match glob -result {no column "v(lo_xn)"*}

test read-2.1 {columns come in header order} -body {
    dict keys $pair
} -result {time v(lo_ip) v(lo_in) v(lo_qp)-v(lo_qn) v(q_late) v(q_reverse)}

test read-2.2 {every column has a value for every time} -body {
    lsort -unique [lmap name [dict keys $pair] {
        expr {[llength [dict get $pair $name]] == [llength $time]}
    }]
} -result 1

test read-2.3 {single-ended value of the first row} -body {
    lindex [wqmeas::column $pair v(lo_in)] 0
} -match near -result {0.749857895 1e-12}

test read-2.4 {differential from two columns} -body {
    lindex $in_phase 0
} -match near -result {-0.39971579 1e-12}

# Marks

proc marks_file {text} {
    set path [file join [scratch_folder] marks.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test marks-1.1 {names in order, blank lines skipped} -body {
    dict keys [wqmeas::read_marks [marks_file "t_enable 2.1e-09\n\nt_ready_slow 8.0784e-08\n"]]
} -result {t_enable t_ready_slow}

test marks-1.2 {values of two marks, unequal, both orders} -body {
    set first [wqmeas::read_marks [marks_file "a 1.5\nb -2\n"]]
    set second [wqmeas::read_marks [marks_file "b -2\na 1.5\n"]]
    list [dict get $first a] [dict get $first b] [dict get $second a] [dict get $second b]
} -result {1.5 -2.0 1.5 -2.0}

test marks-1.3 {a value that is not a number} -body {
    wqmeas::read_marks [marks_file "t_ready nan\n"]
} -returnCodes error -match glob -result {*unreadable mark "t_ready nan"}

test marks-1.4 {a line with three fields} -body {
    wqmeas::read_marks [marks_file "t_ready 1e-9 2e-9\n"]
} -returnCodes error -match glob -result {*unreadable mark*}

test marks-1.5 {an empty file} -body {
    wqmeas::read_marks [marks_file ""]
} -returnCodes error -match glob -result {*holds no marks}

test marks-1.6 {a missing file} -body {
    wqmeas::read_marks /nonexistent/marks.txt
} -returnCodes error -match glob -result {cannot open marks file*}

# Planned stop

test stop-1.1 {planned stop beside a record, as a deck echoes it} -body {
    wqmeas::planned_stop [case full_record.txt]
} -match near -result {10e-9 1e-20}

test stop-1.2 {record that ends at its planned stop} -body {
    set full_record [wqmeas::read_waveform [case full_record.txt] 10e-9]
    lindex [wqmeas::column $full_record time] end
} -match near -result {10e-9 1e-20}

test stop-1.3 {record that stopped short of its planned stop} -body {
    wqmeas::read_waveform [case short_record.txt] \
        [wqmeas::planned_stop [case short_record.txt]]
} -returnCodes error -match glob -result {waveform file "*short_record.txt" ends at 8.997465e-09,\
    before its planned stop 1e-08 (the transient stopped short)}

# Without its plan, the short record gives the same figure as the full one.
test stop-1.4 {short record measured on its own last 8 ns} -body {
    set short_record [wqmeas::read_waveform [case short_record.txt]]
    set short_record_time [wqmeas::column $short_record time]
    set short_record_end [lindex $short_record_time end]
    wqmeas::quadrature_error $short_record_time \
        [wqmeas::column $short_record v(lo_ip)-v(lo_in)] \
        [wqmeas::column $short_record v(lo_qp)-v(lo_qn)] \
        [expr {$short_record_end - 8e-9}] $short_record_end
} -match near -result {-3 0.05}

test stop-1.5 {record that runs past its planned stop} -body {
    wqmeas::read_waveform [case full_record.txt] 9e-9
} -returnCodes error -match glob -result {*runs to 1e-08, past its planned stop 9e-09}

test stop-1.6 {planned stop that is not a number} -body {
    wqmeas::read_waveform [case full_record.txt] 10n
} -returnCodes error -match glob -result {*planned stop*is not a finite number: "10n"}

test stop-1.7 {planned stop before the record starts} -body {
    wqmeas::read_waveform [case full_record.txt] -1e-9
} -returnCodes error -match glob -result {*planned stop -1e-09 is not after its first time 0}

test stop-2.1 {record with no planned stop beside it} -body {
    wqmeas::planned_stop [case quadrature.txt]
} -returnCodes error -match glob -result {no planned stop for "*quadrature.txt": "*quadrature.stop" does not exist}

test stop-2.2 {planned stop file that holds no number} -setup {
    set folder [scratch_folder]
    set channel [open [file join $folder record.stop] w]
    puts $channel "1E-O8"
    close $channel
} -body {
    wqmeas::planned_stop [file join $folder record.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*record.stop" holds no stop time: "1E-O8"}

test stop-2.3 {empty planned stop file} -setup {
    set folder [scratch_folder]
    close [open [file join $folder record.stop] w]
} -body {
    wqmeas::planned_stop [file join $folder record.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*record.stop" holds no stop time: ""}

# Zero crossings

test crossing-1.1 {rising crossings of I, not falling ones} -body {
    set expected [list $in_phase_crossing \
        [expr {$in_phase_crossing + $period}] \
        [expr {$in_phase_crossing + 2 * $period}]]
    set crossings [wqmeas::rising_crossings $time $in_phase 0 1e-9]
    list [llength $crossings] [lmap value $crossings reference $expected {
        expr {abs($value - $reference) < 1e-14}
    }]
} -result {3 {1 1 1}}

test crossing-1.2 {window limits which crossings count} -body {
    llength [wqmeas::rising_crossings $time $in_phase 0.2e-9 1e-9]
} -result 2

test crossing-1.3 {window past the end of the record} -body {
    wqmeas::rising_crossings $time $in_phase 0 4e-9
} -returnCodes error -match glob -result {*after the record ends*}

# Frequency

test frequency-1.1 {I frequency} -body {
    wqmeas::frequency $time $in_phase 0.2e-9 $record_end
} -match near -result {2.44e9 0.1e6}

test frequency-1.2 {Q frequency from a difference column} -body {
    wqmeas::frequency $time $quadrature 0.2e-9 $record_end
} -match near -result {2.44e9 0.1e6}

test frequency-2.1 {truncated waveform with the full window} -body {
    wqmeas::frequency $short_time $short_in_phase 0.2e-9 $record_end
} -returnCodes error -match glob -result {*after the record ends*}

test frequency-2.2 {truncated waveform within its own record} -body {
    wqmeas::frequency $short_time $short_in_phase 0 [lindex $short_time end]
} -returnCodes error -match glob -result {*has 1 whole cycles*at least 4 are needed}

test frequency-2.3 {window shorter than four cycles} -body {
    wqmeas::frequency $time $in_phase 0.2e-9 1.5e-9
} -returnCodes error -match glob -result {*has 2 whole cycles*}

# Amplitude

test amplitude-1.1 {mean I amplitude} -body {
    wqmeas::mean_amplitude $time $in_phase 0.2e-9 $record_end
} -match near -result {0.4 0.001}

test amplitude-1.2 {mean Q amplitude} -body {
    wqmeas::mean_amplitude $time $quadrature 0.2e-9 $record_end
} -match near -result {0.38 0.001}

test amplitude-1.3 {every I cycle} -body {
    second [wqmeas::cycle_amplitudes $time $in_phase]
} -match each_near -result {0.4 0.001}

test amplitude-1.4 {cycle times are the middles of I cycles} -body {
    set cycles [wqmeas::cycle_amplitudes $time $in_phase]
    list [llength $cycles] [expr {abs([lindex $cycles 0 0]
        - ($in_phase_crossing + $period / 2)) < 1e-14}]
} -result {8 1}

test amplitude-2.1 {truncated waveform} -body {
    wqmeas::mean_amplitude $short_time $short_in_phase 0 [lindex $short_time end]
} -returnCodes error -match glob -result {*has 1 whole cycles*}

test amplitude-2.2 {signal that never crosses zero} -body {
    wqmeas::cycle_amplitudes $time [wqmeas::column $pair v(lo_ip)]
} -returnCodes error -match glob -result {*has 0 whole cycles*}

# Quadrature

test quadrature-1.1 {error of the designed sequence, fundamental} -body {
    wqmeas::quadrature_error $time $in_phase $quadrature 0.2e-9 $record_end
} -match near -result {-3 0.05}

test quadrature-1.2 {error of the designed sequence, every cycle} -body {
    second [wqmeas::cycle_quadrature_errors $time $in_phase $quadrature]
} -match each_near -result {-3 0.05}

test quadrature-1.3 {Q later than quadrature, fundamental} -body {
    wqmeas::quadrature_error $time $in_phase $late 0.2e-9 $record_end
} -match near -result {3 0.05}

test quadrature-1.4 {Q later than quadrature, every cycle} -body {
    second [wqmeas::cycle_quadrature_errors $time $in_phase $late]
} -match each_near -result {3 0.05}

test quadrature-1.5 {phase of Q after I} -body {
    wqmeas::quadrature_phase $time $in_phase $quadrature 0.2e-9 $record_end
} -match near -result {87 0.05}

test quadrature-2.1 {I and Q swapped in the call, phase changes sign} -body {
    wqmeas::quadrature_phase $time $quadrature $in_phase 0.2e-9 $record_end
} -match near -result {-87 0.05}

test quadrature-2.2 {I and Q swapped in the call, fundamental error} -body {
    wqmeas::quadrature_error $time $quadrature $in_phase 0.2e-9 $record_end
} -match near -result {-177 0.05}

test quadrature-2.3 {I and Q swapped in the call, every cycle} -body {
    second [wqmeas::cycle_quadrature_errors $time $quadrature $in_phase]
} -match each_near -result {-177 0.05}

test quadrature-2.4 {I and Q swapped with I inverted, fundamental} -body {
    wqmeas::quadrature_error $time $quadrature $inverted_in_phase 0.2e-9 $record_end
} -match near -result {3 0.05}

test quadrature-2.5 {I and Q swapped with I inverted, every cycle} -body {
    second [wqmeas::cycle_quadrature_errors $time $quadrature $inverted_in_phase]
} -match each_near -result {3 0.05}

test quadrature-3.1 {reverse sequence, fundamental} -body {
    expr {abs([wqmeas::quadrature_error $time $in_phase $reverse 0.2e-9 $record_end])}
} -match near -result {180 0.05}

test quadrature-3.2 {reverse sequence, every cycle} -body {
    lmap value [second [wqmeas::cycle_quadrature_errors $time $in_phase $reverse]] {
        expr {abs($value)}
    }
} -match each_near -result {180 0.05}

test quadrature-4.1 {truncated waveform} -body {
    wqmeas::quadrature_error $short_time $short_in_phase $short_quadrature \
        0 [lindex $short_time end]
} -returnCodes error -match glob -result {I has 1 whole cycles*}

test quadrature-4.2 {Q that never crosses zero, fundamental} -body {
    wqmeas::quadrature_error $time $in_phase [wqmeas::column $pair v(lo_in)] \
        0.2e-9 $record_end
} -returnCodes error -match glob -result {Q has 0 whole cycles*}

test quadrature-4.3 {Q that never crosses zero, every cycle} -body {
    wqmeas::cycle_quadrature_errors $time $in_phase [wqmeas::column $pair v(lo_in)]
} -returnCodes error -match glob -result {Q has no rising crossing*}

test wrap-1.1 {wrapping into (-180, 180]} -body {
    lmap angle {180 -180 190 -190 540 -3 0} {wqmeas::wrap_degrees $angle}
} -result {180.0 180.0 -170.0 170.0 180.0 -3.0 0.0}

# Phasor
# A sampled sine of known amplitude and phase at 1 ps steps, 2 ns long

proc sampled {amplitude degrees {points 2001}} {
    global frequency
    set time {}
    set signal {}
    for {set index 0} {$index < $points} {incr index} {
        set t [expr {$index * 1e-12}]
        lappend time $t
        lappend signal [expr {$amplitude * cos(2.0 * acos(-1.0) * $frequency * $t
            + $degrees * acos(-1.0) / 180.0)}]
    }
    return [list $time $signal]
}
set omega [expr {2.0 * acos(-1.0) * $frequency}]
set phasor_end [expr {4.0 / $frequency}]

test phasor-1.1 {amplitude and phase of a sine, four periods} -body {
    lassign [sampled 0.3 30] sine_time sine
    lassign [wqmeas::phasor $sine_time $sine 0 $phasor_end $omega] real imaginary
    list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180 / acos(-1.0)}]
} -match all_near -result {{0.3 1e-4} {30 0.05}}

test phasor-1.2 {a lag gives a negative phase, a factor of 2 doubles it} -body {
    lassign [sampled 0.6 -45] sine_time sine
    lassign [wqmeas::phasor $sine_time $sine 0 $phasor_end $omega] real imaginary
    list $real $imaginary
} -match all_near -result {{0.4243 1e-3} {-0.4243 1e-3}}

test phasor-1.3 {window past the end of a short record} -body {
    lassign [sampled 0.3 0 1001] sine_time sine
    wqmeas::phasor $sine_time $sine 0 $phasor_end $omega
} -returnCodes error -match glob -result {*after the record ends*}

test phasor-1.4 {window shorter than two periods} -body {
    lassign [sampled 0.3 0] sine_time sine
    wqmeas::phasor $sine_time $sine 0 [expr {1.5 / $frequency}] $omega
} -returnCodes error -match glob -result {*need at least 2}

test phasor-1.5 {garbled value} -body {
    lassign [sampled 0.3 0] sine_time sine
    wqmeas::phasor $sine_time [lreplace $sine 5 5 nan] 0 $phasor_end $omega
} -returnCodes error -match glob -result {*not a finite number*}

# Settling
# The per-cycle amplitude is dated at the middle of its cycle, so the last
# cycle outside the band lies within one period before the closed-form time.

test settling-1.1 {final amplitude of the growing envelope} -body {
    wqmeas::final_amplitude $grow
} -match near -result {0.4 0.001}

test settling-1.2 {start-up time into 10%, growing} -body {
    wqmeas::startup_time $grow 10
} -match near -result [list [expr {1.5e-9 * log(0.38 / 0.04)}] $period]

test settling-1.3 {start-up time into 5%, growing} -body {
    wqmeas::startup_time $grow 5
} -match near -result [list [expr {1.5e-9 * log(0.38 / 0.02)}] $period]

test settling-1.4 {start-up time into 10%, decaying} -body {
    wqmeas::startup_time $decay 10
} -match near -result [list [expr {1.0e-9 * log(0.4 / 0.04)}] $period]

test settling-1.5 {start-up time into 5%, decaying} -body {
    wqmeas::startup_time $decay 5
} -match near -result [list [expr {1.0e-9 * log(0.4 / 0.02)}] $period]

# The first cycle after 6 ns is centred at 15.5 periods.
test settling-2.1 {largest departure after ready, growing} -body {
    wqmeas::largest_departure $grow 6e-9
} -match near -result [list [expr {100 * 0.38 * exp(-15.5 * $period / 1.5e-9) / 0.4}] 0.25]

test settling-2.2 {largest departure after ready, decaying} -body {
    wqmeas::largest_departure $decay 3e-9
} -match near -result [list [expr {100 * 0.4 * exp(-7.5 * $period / 1.0e-9) / 0.4}] 0.25]

test settling-3.1 {largest quadrature error after ready} -body {
    wqmeas::largest_error_after \
        [wqmeas::cycle_quadrature_errors $time $in_phase $quadrature] 1e-9
} -match near -result {3 0.05}

test settling-3.2 {largest error is a magnitude, largest first} -body {
    wqmeas::largest_error_after {{1e-9 9} {2e-9 -4} {3e-9 2} {4e-9 1}} 1.5e-9
} -result 4

test settling-3.3 {largest error is a magnitude, largest last} -body {
    wqmeas::largest_error_after {{1e-9 9} {2e-9 1} {3e-9 2} {4e-9 -4}} 1.5e-9
} -result 4

test settling-4.1 {amplitude still outside the band at the end} -body {
    wqmeas::startup_time {{1 1} {2 2} {3 3} {4 4} {5 5} {6 6} {7 7} {8 8} {9 9} {10 10}} 10
} -returnCodes error -match glob -result {*has not settled}

test settling-4.2 {amplitude never outside the band} -body {
    wqmeas::startup_time {{1 1} {2 1} {3 1} {4 1} {5 1} {6 1} {7 1} {8 1} {9 1}} 10
} -returnCodes error -match glob -result {*never leaves*}

test settling-4.3 {too few cycles for the final value} -body {
    wqmeas::final_amplitude {{1 1} {2 1} {3 1}}
} -returnCodes error -match glob -result {only 3 cycles*}

test settling-4.4 {no cycle after ready} -body {
    wqmeas::largest_departure $grow 20e-9
} -returnCodes error -match glob -result {no cycle at or after*}

test settling-4.5 {dead oscillator} -body {
    wqmeas::final_amplitude {{1 0} {2 0} {3 0} {4 0} {5 0} {6 0} {7 0} {8 0}}
} -returnCodes error -match glob -result {*not running}

# Tuning coverage

test coverage-1.1 {one code, both vtune orders} -body {
    list [wqmeas::code_margin 2.38e9 2.52e9] [wqmeas::code_margin 2.52e9 2.38e9]
} -result {20.0 20.0}

test coverage-1.2 {code missing the low edge} -body {
    wqmeas::code_margin 2.55e9 2.41e9
} -result -10.0

test coverage-1.3 {code short at both edges} -body {
    wqmeas::code_margin 2.41e9 2.47e9
} -result -14.0

test coverage-1.4 {margin set by the high edge} -body {
    wqmeas::code_margin 2.49e9 2.39e9
} -result 6.0

test coverage-1.5 {band edges as parameters} -body {
    wqmeas::code_margin 2.38e9 2.49e9 2.395e9 2.485e9
} -match near -result {5 1e-6}

# Margins of codes 0, 1 and 2 are -24, 20 and -10 MHz.
test coverage-2.1 {best code first} -body {
    wqmeas::coverage_margin {1 {2.38e9 2.52e9} 0 {2.35e9 2.46e9} 2 {2.41e9 2.55e9}}
} -result {20.0 1}

test coverage-2.2 {best code last} -body {
    wqmeas::coverage_margin {0 {2.35e9 2.46e9} 2 {2.41e9 2.55e9} 1 {2.38e9 2.52e9}}
} -result {20.0 1}

test coverage-2.3 {vtune ends in the other order} -body {
    wqmeas::coverage_margin {0 {2.46e9 2.35e9} 2 {2.55e9 2.41e9} 1 {2.52e9 2.38e9}}
} -result {20.0 1}

test coverage-2.4 {no code covers the band} -body {
    list [wqmeas::coverage_margin {0 {2.30e9 2.45e9} 1 {2.56e9 2.42e9}}] \
        [wqmeas::coverage_margin {1 {2.42e9 2.56e9} 0 {2.45e9 2.30e9}}]
} -result {{-20.0 1} {-20.0 1}}

test coverage-3.1 {code with one frequency} -body {
    wqmeas::coverage_margin {0 {2.35e9 2.46e9} 1 {2.38e9}}
} -returnCodes error -match glob -result {code 1 needs two frequencies*}

test coverage-3.2 {no codes} -body {
    wqmeas::coverage_margin {}
} -returnCodes error -match glob -result {codes must be pairs*}

test coverage-3.3 {frequency that is not a number} -body {
    wqmeas::code_margin 2.38e9 nan
} -returnCodes error -match glob -result {*not a finite number*}

# Worst of several settings

test worst-1.1 {least amplitude, both orders} -body {
    list [wqmeas::least {0.37 0.41}] [wqmeas::least {0.41 0.37}] \
        [wqmeas::least {0.45 0.37 0.41}]
} -result {0.37 0.37 0.37}

test worst-1.2 {largest start-up time, both orders} -body {
    list [wqmeas::largest {31e-9 44e-9}] [wqmeas::largest {44e-9 31e-9}] \
        [wqmeas::largest {31e-9 44e-9 12e-9}]
} -result {44e-9 44e-9 44e-9}

test worst-1.3 {largest error magnitude, both orders and signs} -body {
    list [wqmeas::largest_magnitude {-4.5 2.0}] [wqmeas::largest_magnitude {2.0 -4.5}] \
        [wqmeas::largest_magnitude {3.0 -4.5}] [wqmeas::largest_magnitude {-1.0 4.5}]
} -result {4.5 4.5 4.5 4.5}

test worst-2.1 {no values} -body {
    wqmeas::least {}
} -returnCodes error -match glob -result {values is empty}

test worst-2.2 {value that is not a number} -body {
    wqmeas::largest {1.0 fail 2.0}
} -returnCodes error -match glob -result {*not a finite number: "fail"}

# Tables

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test table-1.1 {header and rows read into columns} -setup {
    set path [write_file [file join [scratch_folder] table.txt] \
        "code i_a i_b\n-1 1e-3 2e-3\n0 1.5e-3 2.5e-3\n"]
} -body {
    set table [wqmeas::read_table $path {code i_a i_b}]
    list [dict get $table code] [dict get $table i_b]
} -cleanup {
    file delete -force [file dirname $path]
} -result {{-1.0 0.0} {0.002 0.0025}}

test table-1.2 {missing file} -body {
    wqmeas::read_table [case no_such_table.txt] {code i_a}
} -returnCodes error -match glob -result {*does not exist*}

test table-1.3 {columns other than expected} -setup {
    set path [write_file [file join [scratch_folder] table.txt] "code i_b i_a\n0 1 2\n"]
} -body {
    wqmeas::read_table $path {code i_a i_b}
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*line 1: columns are "code i_b i_a"*}

test table-1.4 {row that stops short} -setup {
    set path [write_file [file join [scratch_folder] table.txt] "code i_a\n0 1\n1\n"]
} -body {
    wqmeas::read_table $path {code i_a}
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*line 3: 1 fields, the header has 2}

test table-1.5 {field that is not a number} -setup {
    set path [write_file [file join [scratch_folder] table.txt] "code i_a\n0 1\n1 nan\n"]
} -body {
    wqmeas::read_table $path {code i_a}
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*line 3: i_a is not a number: "nan"}

test table-1.6 {header and no rows} -setup {
    set path [write_file [file join [scratch_folder] table.txt] "code i_a\n"]
} -body {
    wqmeas::read_table $path {code i_a}
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*has no rows}

# Code sweeps
# Steps of 2, 1, 3 and 2: mean 2, least 0.5 LSB, largest error 0.5 LSB

test sweep-1.1 {steps of a known sweep} -body {
    wqmeas::sweep_steps {-2 -1 0 1 2} {0 2 3 6 8} -2 2
} -result {2 1 3 2}

test sweep-1.2 {mean, least step and largest error of a known sweep} -body {
    set steps [wqmeas::sweep_steps {-2 -1 0 1 2} {0 2 3 6 8} -2 2]
    list [wqmeas::mean_step $steps] [wqmeas::least_step $steps] \
        [wqmeas::largest_step_error $steps]
} -match all_near -result {{2.0 1e-12} {0.5 1e-12} {0.5 1e-12}}

test sweep-1.3 {falling sweep has a negative mean step and positive least step} -body {
    set steps [wqmeas::sweep_steps {0 1 2 3 4} {8 6 3 2 0} 0 4]
    list [wqmeas::mean_step $steps] [wqmeas::least_step $steps]
} -match all_near -result {{-2.0 1e-12} {0.5 1e-12}}

test sweep-2.1 {reversed step first} -body {
    set steps [wqmeas::sweep_steps {0 1 2 3 4} {0 -1 3 6 9} 0 4]
    list [wqmeas::least_step $steps] [wqmeas::largest_step_error $steps]
} -match all_near -result {{-0.444444444 1e-6} {1.444444444 1e-6}}

test sweep-2.2 {reversed step last} -body {
    set steps [wqmeas::sweep_steps {0 1 2 3 4} {0 3 6 10 9} 0 4]
    list [wqmeas::least_step $steps] [wqmeas::largest_step_error $steps]
} -match all_near -result {{-0.444444444 1e-6} {1.444444444 1e-6}}

test sweep-3.1 {missing code} -body {
    wqmeas::sweep_steps {0 1 3 4} {0 1 3 4} 0 4
} -returnCodes error -match glob -result {code 3 where code 2 was expected*}

test sweep-3.2 {sweep that stops short} -body {
    wqmeas::sweep_steps {0 1 2} {0 1 2} 0 4
} -returnCodes error -match glob -result {the sweep ends at code 2, short of code 4}

test sweep-3.3 {codes out of order} -body {
    wqmeas::sweep_steps {0 2 1 3 4} {0 2 1 3 4} 0 4
} -returnCodes error -match glob -result {code 2 where code 1 was expected*}

test sweep-3.4 {repeated code} -body {
    wqmeas::sweep_steps {0 1 1 2 3 4} {0 1 1 2 3 4} 0 4
} -returnCodes error -match glob -result {code 1 where code 2 was expected*}

test sweep-3.5 {code past the last} -body {
    wqmeas::sweep_steps {0 1 2 3 4 5} {0 1 2 3 4 5} 0 4
} -returnCodes error -match glob -result {code 5 follows the last code 4}

test sweep-3.6 {value that is not a number} -body {
    wqmeas::sweep_steps {0 1 2} {0 x 2} 0 2
} -returnCodes error -match glob -result {*not a finite number: "x"}

test sweep-3.7 {code that is not whole} -body {
    wqmeas::sweep_steps {0 1.5 2} {0 1 2} 0 2
} -returnCodes error -match glob -result {code 1.5 is not a whole number}

test sweep-3.8 {flat sweep} -body {
    wqmeas::least_step [wqmeas::sweep_steps {0 1 2} {1 1 1} 0 2]
} -returnCodes error -match glob -result {the mean step is zero}

test sweep-3.9 {no codes} -body {
    wqmeas::sweep_steps {} {} 0 2
} -returnCodes error -match glob -result {codes is empty}

# Trim search
# A line of -0.2 deg a code through 2 deg untrimmed crosses zero at code 10.

proc line_error {code} {
    expr {2.0 - 0.2 * $code}
}

set readings {}
proc counted_error {code} {
    global readings
    lappend readings $code
    line_error $code
}

test search-1.1 {linear code from the two readings} -body {
    list [wqmeas::linear_trim_code 2.0 [line_error 31] 31] \
        [wqmeas::linear_trim_code -1.0 [expr {-1.0 + 0.2 * 32}] -32]
} -result {10 -5}

test search-1.2 {error moving the wrong way gives the other sign} -body {
    wqmeas::linear_trim_code 2.0 [expr {2.0 + 0.2 * 31}] 31
} -result {-10}

test search-1.3 {code held inside the range} -body {
    list [wqmeas::linear_trim_code 15.0 [expr {15.0 - 0.2 * 63}] 63] \
        [wqmeas::linear_trim_code -15.0 [expr {-15.0 + 0.2 * 64}] -64]
} -result {63 -64}

test search-1.4 {rounding to the nearest code} -body {
    list [wqmeas::linear_trim_code 1.05 [expr {1.05 - 0.2 * 31}] 31] \
        [wqmeas::linear_trim_code 1.15 [expr {1.15 - 0.2 * 31}] 31]
} -result {5 6}

test search-1.5 {error that does not move} -body {
    wqmeas::linear_trim_code 1.0 1.0 31
} -returnCodes error -match glob -result {the error does not move*}

test search-1.6 {reading that is not a number} -body {
    wqmeas::linear_trim_code 1.0 fail 31
} -returnCodes error -match glob -result {*not a finite number: "fail"}

test search-1.7 {full-scale code zero} -body {
    wqmeas::linear_trim_code 1.0 -1.0 0
} -returnCodes error -match glob -result {full-scale code must be a non-zero integer*}

test search-2.1 {bisection starts untrimmed and finds the zero} -setup {
    set readings {}
} -body {
    list [wqmeas::bisect_trim_code counted_error] [lindex $readings 0] \
        [expr {[llength [lsort -unique $readings]] <= 8}]
} -result {10 0 1}

test search-2.2 {bisection picks the nearer of the two last codes} -body {
    list [wqmeas::bisect_trim_code {apply {{code} {expr {0.94 - 0.1 * $code}}}}] \
        [wqmeas::bisect_trim_code {apply {{code} {expr {1.06 - 0.1 * $code}}}}] \
        [wqmeas::bisect_trim_code {apply {{code} {expr {-1.06 - 0.1 * $code}}}}]
} -result {9 11 -11}

test search-2.3 {bisection at both ends of the range} -body {
    list [wqmeas::bisect_trim_code {apply {{code} {expr {9.0 - 0.1 * $code}}}}] \
        [wqmeas::bisect_trim_code {apply {{code} {expr {-9.0 - 0.1 * $code}}}}] \
        [wqmeas::bisect_trim_code {apply {{code} {expr {-6.36 - 0.1 * $code}}}}]
} -result {63 -64 -64}

test search-2.4 {bisection over a range that is not a power of two} -body {
    wqmeas::bisect_trim_code line_error -32 30
} -returnCodes error -match glob -result {*does not hold a power of two codes}

test search-2.5 {bisection with a reading that is not a number} -body {
    wqmeas::bisect_trim_code {apply {{code} {return nan}}}
} -returnCodes error -match glob -result {*error read at code 0 is not a finite number*}

# Settings: a tuning curve of -150 MHz/V and -50 MHz/V^2 from 2600 MHz

proc tuning_curve {vtune} {
    expr {2600.0 - 150.0 * $vtune - 50.0 * $vtune * $vtune}
}

test search-3.1 {setting solved within the tolerance} -body {
    lassign [wqmeas::solve_setting tuning_curve 2484.0 0.5 -100.0 0.5 0.2 1.0] vtune frequency
    list [expr {abs($frequency - 2484.0) <= 0.5}] [expr {abs($vtune - 0.6378) < 0.01}]
} -result {1 1}

test search-3.2 {target beyond the range} -body {
    wqmeas::solve_setting tuning_curve 2380.0 0.5 -100.0 0.5 0.2 1.0
} -returnCodes error -match glob -result {no setting from 0.2 to 1.0 reaches 2380.0*}

test search-3.3 {reading that does not move} -body {
    wqmeas::solve_setting {apply {{vtune} {return 2500.0}}} 2484.0 0.5 -100.0 0.5 0.2 1.0
} -returnCodes error -match glob -result {the reading does not move*}

test search-3.4 {too few readings allowed} -body {
    wqmeas::solve_setting tuning_curve 2484.0 0.2 -10.0 1e-6 0.2 1.0 2
} -returnCodes error -match glob -result {no setting within 1e-6 of 2484.0 after 2 readings*}

test search-3.5 {reading that is not a number} -body {
    wqmeas::solve_setting {apply {{vtune} {return fail}}} 2484.0 0.5 -100.0 0.5 0.2 1.0
} -returnCodes error -match glob -result {*reading at 0.5 is not a finite number*}

# Post scripts
# The pair post measures the last 8 ns before the planned stop, here 2 to 10 ns.

test post-1.1 {pair post on a record that ends at its planned stop} -body {
    set values [figures [run_post pair_post.tcl full_record.txt]]
    list [near {3 0.05} [dict get $values qerr_deg]] \
        [near {-3 0.05} [dict get $values qerr_signed_deg]] \
        [near {2440 0.1} [dict get $values f_mhz]] \
        [near {400 1} [dict get $values amp_mv]]
} -result {1 1 1 1}

test post-1.2 {pair post on a record that stopped short} -body {
    run_post pair_post.tcl full:full_record.txt short:short_record.txt
} -returnCodes error -match glob -result {*full_qerr_deg = *"short_record.txt" ends at 8.997465e-09,\
    before its planned stop 1e-08 (the transient stopped short)*}

test post-1.4 {pair post: how far one pair's signed error lies from another's} -body {
    set values [figures [run_post pair_post.tcl one:full_record.txt two:full_record.txt apart:one=two]]
    near {0 1e-9} [dict get $values one_apart_deg]
} -result 1

test post-1.5 {pair post: apart before its pairs} -body {
    run_post pair_post.tcl apart:one=two one:full_record.txt two:full_record.txt
} -returnCodes error -match glob -result {*apart:one=two: no pair one before it*}

test post-1.3 {pair post on a record with no planned stop} -body {
    run_post pair_post.tcl quadrature.txt
} -returnCodes error -match glob -result {*no planned stop for "quadrature.txt"*}

# The trim DAC post on tables written here. The I - Q difference steps 15 uA a code
# and 21 uA from -1 to 0: mean 1911/127 uA, least 15/(1911/127), largest error
# 21/(1911/127) - 1.

proc trimdac_table {last {garble ""}} {
    set text "code i_tank_i i_tank_q\n"
    for {set code -64} {$code <= $last} {incr code} {
        set difference [expr {15e-6 * $code + ($code >= 0 ? 6e-6 : 0.0)}]
        set i_tank_q [expr {4.67e-3 + ($difference < 0 ? -$difference : 0.0)}]
        set i_tank_i [expr {4.67e-3 + ($difference > 0 ? $difference : 0.0)}]
        if {$code == 5 && $garble ne ""} {
            set i_tank_q $garble
        }
        append text [format "%d %.9g %s\n" $code $i_tank_i $i_tank_q]
    }
    return $text
}

proc run_trimdac_post {text} {
    global env here
    set folder [scratch_folder]
    write_file [file join $folder trimdac.txt] $text
    set had_folder [info exists env(SIGNOFF_DIR)]
    if {$had_folder} {
        set saved $env(SIGNOFF_DIR)
    }
    set env(SIGNOFF_DIR) $folder
    try {
        exec [info nameofexecutable] [file join [file dirname $here] benches trimdac_post.tcl] 2>@1
    } finally {
        file delete -force $folder
        if {$had_folder} {
            set env(SIGNOFF_DIR) $saved
        } else {
            unset env(SIGNOFF_DIR)
        }
    }
}

test post-2.1 {trim DAC post on a known sweep} -body {
    set values [figures [run_trimdac_post [trimdac_table 63]]]
    list [near {945 0.01} [dict get $values trim_top_ua]] \
        [near {966 0.01} [dict get $values trim_bottom_ua]] \
        [near {15.0472 0.001} [dict get $values mean_step_ua]] \
        [near {0.996863 1e-5} [dict get $values least_step_lsb]] \
        [near {0.395604 1e-5} [dict get $values dnl_lsb]]
} -result {1 1 1 1 1}

test post-2.2 {trim DAC post on a sweep that stops short} -body {
    run_trimdac_post [trimdac_table 10]
} -returnCodes error -match glob -result {*the sweep ends at code 10, short of code 63*}

test post-2.3 {trim DAC post on a garbled row} -body {
    run_trimdac_post [trimdac_table 63 0.00467g]
} -returnCodes error -match glob -result {*line 71: i_tank_q is not a number: "0.00467g"*}

test post-2.4 {trim DAC post with no table} -body {
    run_trimdac_post ""
} -returnCodes error -match glob -result {*is empty*}

# Generated cases

test cases-1.1 {committed cases match their generator} -setup {
    set scratch [scratch_folder]
} -body {
    exec [info nameofexecutable] [case make_cases.tcl] $scratch
    set committed [lsort [lmap path [glob -directory $cases *.txt *.stop] {file tail $path}]]
    set generated [lsort [lmap path [glob -directory $scratch *.txt *.stop] {file tail $path}]]
    set differing {}
    foreach name $generated {
        set channels [list [open [file join $cases $name] rb] \
            [open [file join $scratch $name] rb]]
        lassign [lmap channel $channels {read $channel}] old new
        foreach channel $channels {
            close $channel
        }
        if {$old ne $new} {
            lappend differing $name
        }
    }
    list [expr {$committed eq $generated}] $differing
} -cleanup {
    file delete -force $scratch
} -result {1 {}}

cleanupTests
