# Figures of the wake bench from the waveforms and marks it wrote
source [file join [file dirname [info script]] post_common.tcl]

set window 8e-9
set marks [read_marks wake_marks.txt]

# settling from ready on, slowest phase and reverse kick at the fastest phase
set departures {}
set errors {}
foreach pass {slow fast} {
    lassign [lo_pair wake_${pass}.txt] time in_phase quadrature stop
    lassign [settling $time $in_phase $quadrature [dict get $marks t_ready_$pass] $stop] worst error
    figure settle_amp_${pass}_pct $worst
    figure settle_qerr_${pass}_deg $error
    lappend departures $worst
    lappend errors $error
    if {$pass eq "slow"} {
        set final [quadrature_error $time $in_phase $quadrature [expr {$stop - $window}] $stop]
        figure qerr_deg [expr {abs($final)}]
        figure amp_mv [expr {1e3 * [mean_amplitude $time $in_phase [expr {$stop - $window}] $stop]}]
    }
}
figure settle_amp_pct [largest $departures]
figure settle_qerr_deg [largest $errors]

# bias line settling: last time outside 5% of its final value, from enable
set stop [planned_stop wake_bias.txt]
set wave [read_waveform wake_bias.txt $stop]
set time [column $wave time]
set line [column $wave [lindex [dict keys $wave] 1]]
set sum 0.0
set count 0
foreach t $time v $line {
    if {$t >= $stop - 2e-9} {
        set sum [expr {$sum + $v}]
        incr count
    }
}
set final [expr {$sum / $count}]
set outside [dict get $marks t_enable]
foreach t $time v $line {
    if {abs($v - $final) > 0.05 * $final} {
        set outside $t
    }
}
if {$outside >= $stop - 2e-9} {
    error "the bias line has not settled by the end of the record"
}
figure bias_ns [expr {1e9 * ($outside - [dict get $marks t_enable])}]
