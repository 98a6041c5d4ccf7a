# Shared by the bench post scripts: load the package, read an LO pair, print a figure

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require wqmeas
namespace import wqmeas::*

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set; run this through the bench"
}
cd $env(SIGNOFF_DIR)

# time, I and Q differentials at the mixer loads, as the decks write them, and
# the stop time that the deck planned for the record
proc lo_pair {path} {
    set stop [planned_stop $path]
    set wave [read_waveform $path $stop]
    set names [dict keys $wave]
    if {[llength $names] < 3} {
        error "$path has no LO pair"
    }
    return [list [column $wave time] [column $wave [lindex $names 1]] [column $wave [lindex $names 2]] $stop]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# scalar marks that a deck echoes as 'name value' lines
proc read_marks {path} {
    set marks [dict create]
    set channel [open $path]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path: unreadable mark \"$line\""
        }
        dict set marks [lindex $line 0] [lindex $line 1]
    }
    close $channel
    return $marks
}

# Largest amplitude departure in percent (I or Q) and largest quadrature error in
# degrees, over the cycles from ready on to the planned stop. Cycles start 2 ns
# early, so the first whole cycle after ready is counted.
proc settling {time in_phase quadrature ready stop} {
    set start [expr {$ready - 2e-9}]
    set departures {}
    foreach signal [list $in_phase $quadrature] {
        lappend departures [largest_departure [cycle_amplitudes $time $signal $start $stop] $ready]
    }
    set error [largest_error_after [cycle_quadrature_errors $time $in_phase $quadrature $start $stop] $ready]
    return [list [largest $departures] $error]
}
