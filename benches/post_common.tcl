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
