# Phase trim search on one mismatch sample of the qmc circuit: linear (CI), bisect or drift,
# and two checks: keep (a sample's mismatch holds from run to run) and gain (both full-scale codes)
#
# Every transient of a sample runs in one ngspice process in pipe mode, since alterparam
# and reset keep the sample's mismatch draw where a new process would draw again.
source [file join [file dirname [info script]] post_common.tcl]

set mode [expr {$argc > 0 ? [lindex $argv 0] : "linear"}]
if {$argc > 1 || $mode ni {linear bisect drift keep gain}} {
    error "usage: trim_search.tcl ?linear|bisect|drift|keep|gain?"
}

set required {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CODE SIGNOFF_TEMP PDK_ROOT}
if {$mode ne "drift"} {
    lappend required SIGNOFF_VT
}
foreach name $required {
    if {![info exists env($name)]} {
        error "$name is not set; run this through the bench with --at code=N --at vt=V"
    }
}
set code $env(SIGNOFF_CODE)
if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 7} {
    error "bank code must be a whole number from 0 to 7, got \"$code\""
}
set corner_temp $env(SIGNOFF_TEMP)
if {[info exists env(SIGNOFF_VT)] && ![string is double -strict $env(SIGNOFF_VT)]} {
    error "vtune must be a number, got \"$env(SIGNOFF_VT)\""
}

# Search settings
set window 8e-9
set stop 30e-9
set full_high 63
set full_low -64
set band_high_mhz 2484.0
set band_low_mhz 2400.0
set tolerance_mhz 1.0
set refine_deg 0.2
set refinements 0
set vtune_low 0.2
set vtune_high 1.0
# first slope of a vtune solve, about the bank code's own over 0.2 to 1.0 V
set tuning_slope -200.0

# Deck and init

set channel [open .spiceinit w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
foreach library [lsort [glob [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    puts $channel "osdi $library"
}
puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
close $channel

set deck "Wader-Quad trim search, the qmc bench's circuit\n"
append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
append deck ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
append deck ".param kick=1 tkick=0.5n tq=102p\n"
if {![info exists env(SIGNOFF_VT)]} {
    append deck ".param vt=0.6\n"
}
append deck [string map [list @root@ $root] {.include @root@/benches/harness.spice

* buffers and bias on from the start
vbias_en bias_en 0 {vddd}
vbuf_en buf_en 0 {vddd}
.end
}]
set channel [open trim_search.sp w]
puts -nonewline $channel $deck
close $channel

# ngspice process

set log [open trim_search.log w]
set ngspice [open "|stdbuf -oL ngspice -p 2>@1" r+]
fconfigure $ngspice -buffering line
set marks 0

# Send lines and wait for the echo of a mark after them. Output that reports an
# error, an abort or a stop fails the bench, and so does an ngspice that has gone.
proc send {lines} {
    global ngspice log marks
    incr marks
    set mark "@@trim_search $marks"
    foreach line $lines {
        puts $ngspice $line
    }
    puts $ngspice "echo $mark"
    flush $ngspice

    set output {}
    while {[gets $ngspice line] >= 0} {
        puts $log $line
        if {$line eq $mark} {
            flush $log
            foreach line $output {
                if {[regexp -nocase {\merror\M|abort|interrupted|timestep too small|cannot|not found} $line]} {
                    error "ngspice reported: $line (trim_search.log)"
                }
            }
            return $output
        }
        if {[string match "*y/n ?" $line]} {
            error "ngspice asked: $line (trim_search.log)"
        }
        lappend output $line
    }
    flush $log
    error "ngspice ended before it answered (trim_search.log)"
}

# Without interactive, a netlist that numparam refuses ends ngspice rather than
# stopping at a y/n prompt that would read our next commands as its answer.
send {"unset interactive" "set wr_singlescale" "set wr_vecnames" "source trim_search.sp"}

# Readings

set runs 0
set readings [dict create]

# One transient at a trim code, vtune and temperature, read as the qmc post reads
# its record. Every reading is kept, so a setting is never run twice.
proc reading {trim vtune temperature} {
    global readings runs stop window log
    set key [list $trim $vtune $temperature]
    if {[dict exists $readings $key]} {
        return [dict get $readings $key]
    }

    incr runs
    set name [format run_%02d $runs]
    file delete $name.txt $name.stop
    set output [send [list \
        "alterparam trim=$trim" "alterparam vt=$vtune" reset "option temp=$temperature" \
        "option numdgt=7" "save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)" \
        "tran 7p $stop 21n 7p" \
        "wrdata $name.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)" \
        "echo $stop > $name.stop" "destroy all"]]

    # option temp must follow the reset, which restores the header's .temp
    set expected "TEMP = [format %f $temperature] "
    if {[lsearch -glob $output "*$expected*"] < 0} {
        error "$name ran at another temperature than $temperature C (trim_search.log)"
    }

    lassign [lo_pair $name.txt] time in_phase quadrature record_stop
    set start [expr {$record_stop - $window}]
    set result [dict create \
        error [quadrature_error $time $in_phase $quadrature $start $record_stop] \
        frequency [expr {[frequency $time $in_phase $start $record_stop] / 1e6}] \
        amplitude_i [mean_amplitude $time $in_phase $start $record_stop] \
        amplitude_q [mean_amplitude $time $quadrature $start $record_stop]]
    puts $log [format "reading %s: trim %d, vtune %.4f V, %g C, error %.4f deg, %.2f MHz" \
        $name $trim $vtune $temperature [dict get $result error] [dict get $result frequency]]
    flush $log
    dict set readings $key $result
    return $result
}

proc error_at {vtune temperature trim} {
    dict get [reading $trim $vtune $temperature] error
}

proc frequency_at {trim temperature vtune} {
    dict get [reading $trim $vtune $temperature] frequency
}

# vtune that brings a code to a frequency at a temperature
proc solve_vtune {trim temperature target start} {
    global tuning_slope tolerance_mhz vtune_low vtune_high
    lindex [solve_setting [list frequency_at $trim $temperature] $target $start \
        $tuning_slope $tolerance_mhz $vtune_low $vtune_high] 0
}

# As the receiver's calibration: the error untrimmed and at the full-scale code
# that moves it towards zero, then the code on the line through the two. The
# trim's gain falls towards full scale, so that code overshoots a large error.
# A check that reads more than refine_deg takes one more step, on the line
# through the untrimmed reading and the check, and the better of the two stays.
proc linear_search {vtune temperature} {
    global full_high full_low refine_deg refinements
    set untrimmed [error_at $vtune $temperature 0]
    set full [expr {$untrimmed > 0 ? $full_high : $full_low}]
    set at_full [error_at $vtune $temperature $full]
    set gain [expr {abs(($at_full - $untrimmed) / $full)}]
    set code [linear_trim_code $untrimmed $at_full $full $full_low $full_high]
    set check [error_at $vtune $temperature $code]
    if {abs($check) > $refine_deg && $code != 0} {
        set next [linear_trim_code $untrimmed $check $code $full_low $full_high]
        if {$next != $code} {
            incr refinements
            if {abs([error_at $vtune $temperature $next]) < abs($check)} {
                set code $next
            }
        }
    }
    return [list $code $gain]
}

proc amplitude_difference {trim vtune temperature} {
    set result [reading $trim $vtune $temperature]
    expr {100.0 * abs([dict get $result amplitude_i] / [dict get $result amplitude_q] - 1.0)}
}

proc untrimmed_figures {vtune temperature} {
    set untrimmed [error_at $vtune $temperature 0]
    figure f_untrimmed_mhz [frequency_at 0 $temperature $vtune]
    figure qerr_untrimmed_deg [expr {abs($untrimmed)}]
    figure qerr_untrimmed_signed_deg $untrimmed
}

proc trimmed_figures {trim vtune temperature} {
    set residual [error_at $vtune $temperature $trim]
    figure trim_code $trim
    figure residual_deg [expr {abs($residual)}]
    figure residual_signed_deg $residual
    figure amp_diff_pct [amplitude_difference $trim $vtune $temperature]
}

# Modes

switch $mode {
    linear {
        set vtune $env(SIGNOFF_VT)
        lassign [linear_search $vtune $corner_temp] trim gain
        untrimmed_figures $vtune $corner_temp
        figure trim_gain_deg $gain
        trimmed_figures $trim $vtune $corner_temp
        figure refinements $refinements
        figure transients $runs
    }
    bisect {
        set vtune $env(SIGNOFF_VT)
        set trim [bisect_trim_code [list error_at $vtune $corner_temp]]
        untrimmed_figures $vtune $corner_temp
        trimmed_figures $trim $vtune $corner_temp

        # the step between the code found and its neighbour in the search
        set neighbour [expr {[dict exists $readings [list [expr {$trim + 1}] $vtune $corner_temp]]
            ? $trim + 1 : $trim - 1}]
        figure trim_step_deg [expr {abs([error_at $vtune $corner_temp $neighbour]
            - [error_at $vtune $corner_temp $trim])}]
        figure transients $runs
    }
    drift {
        set vtune [solve_vtune 0 $corner_temp $band_high_mhz 0.6]
        lassign [linear_search $vtune $corner_temp] trim gain
        untrimmed_figures $vtune $corner_temp
        figure trim_gain_deg $gain
        trimmed_figures $trim $vtune $corner_temp
        figure vtune_high_v $vtune
        set residual [error_at $vtune $corner_temp $trim]

        # The code stays, and vtune is solved again as the PLL would.
        set start [expr {$vtune + ($band_low_mhz - $band_high_mhz) / $tuning_slope}]
        set vtune_low_end [solve_vtune $trim $corner_temp $band_low_mhz $start]
        figure vtune_low_v $vtune_low_end
        figure drift_low_deg [expr {[error_at $vtune_low_end $corner_temp $trim] - $residual}]
        foreach temperature {-40 125} name {cold hot} {
            set vtune_there [solve_vtune $trim $temperature $band_high_mhz $vtune]
            figure vtune_${name}_v $vtune_there
            figure drift_${name}_deg [expr {[error_at $vtune_there $temperature $trim] - $residual}]
        }
        figure transients $runs
    }
    gain {
        # The trim's reach at this setting: untrimmed and at both full-scale codes
        set vtune $env(SIGNOFF_VT)
        untrimmed_figures $vtune $corner_temp
        set untrimmed [error_at $vtune $corner_temp 0]
        foreach trim [list $full_high $full_low] name {top bottom} {
            set at_full [error_at $vtune $corner_temp $trim]
            figure qerr_${name}_signed_deg $at_full
            figure reach_${name}_deg [expr {$at_full - $untrimmed}]
            figure step_${name}_deg [expr {abs(($at_full - $untrimmed) / $trim)}]
            figure amp_diff_${name}_pct [amplitude_difference $trim $vtune $corner_temp]
        }

        # The gain falls towards full scale, so the step near code 0, where the
        # search ends for most samples, is read from an eighth of the range too.
        foreach trim [list [expr {($full_high + 1) / 8}] [expr {$full_low / 8}]] name {top bottom} {
            set at_code [error_at $vtune $corner_temp $trim]
            figure step_near_${name}_deg [expr {abs(($at_code - $untrimmed) / $trim)}]
        }
        figure transients $runs
    }
    keep {
        # Untrimmed, at full scale, untrimmed again, at 125 C and untrimmed again.
        # The readings are run in that order, so no reading comes from the cache.
        set vtune $env(SIGNOFF_VT)
        set first [error_at $vtune $corner_temp 0]
        set full [expr {$first > 0 ? $full_high : $full_low}]
        error_at $vtune $corner_temp $full
        dict unset readings [list 0 $vtune $corner_temp]
        set again [error_at $vtune $corner_temp 0]
        set hot [reading 0 $vtune 125]
        dict unset readings [list 0 $vtune $corner_temp]
        set after_hot [reading 0 $vtune $corner_temp]
        figure qerr_first_signed_deg $first
        figure qerr_at_full_signed_deg [error_at $vtune $corner_temp $full]
        figure qerr_again_signed_deg $again
        figure qerr_after_hot_signed_deg [dict get $after_hot error]
        figure keep_diff_deg [expr {max(abs($again - $first), abs([dict get $after_hot error] - $first))}]
        figure f_mhz [dict get $after_hot frequency]
        figure f_hot_mhz [dict get $hot frequency]
        figure qerr_hot_signed_deg [dict get $hot error]
        figure transients $runs
    }
}

# close reports an ngspice that exits with an error
puts $ngspice quit
flush $ngspice
while {[gets $ngspice line] >= 0} {
    puts $log $line
}
close $log
close $ngspice
