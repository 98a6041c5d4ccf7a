# Runs every tests/*.test in its own tclsh and totals the results

package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set failing {}
set broken {}
set files [lsort [glob -nocomplain -directory $directory *.test]]

# A file that crashes or prints no summary has not run, so it counts as a
# failure and never as zero tests.
foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout
    set status [catch {
        exec [info nameofexecutable] $file {*}$argv 2>@1
    } output]

    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total passed skipped failed]} {
            set summary [list Total $total Passed $passed Skipped $skipped \
                Failed $failed]
        }
        puts $line
    }

    if {$status != 0 || $summary eq ""} {
        lappend broken $name
        continue
    }
    dict for {key count} $summary {
        dict incr totals $key $count
    }
    if {[dict get $summary Failed] > 0} {
        lappend failing $name
    }
}

# tcltest summary
puts -nonewline "\nall.tcl:"
foreach key {Total Passed Skipped Failed} {
    puts -nonewline "\t$key\t[dict get $totals $key]"
}
puts ""
puts "Sourced [llength $files] Test Files."
if {[llength $failing] > 0} {
    puts "Files with failing tests: $failing"
}
if {[llength $broken] > 0} {
    puts "Test files exiting with errors: $broken"
}

# A plain run must run every test, so skipped tests count as failed unless
# options such as -match were given.
set passed [dict get $totals Passed]
set failed [expr {[dict get $totals Failed] + [llength $broken]}]
if {[llength $argv] == 0} {
    incr failed [dict get $totals Skipped]
}
if {[llength $files] == 0 || [dict get $totals Total] == 0} {
    puts "No tests ran."
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
