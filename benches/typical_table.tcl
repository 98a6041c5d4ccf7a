# Summary of a wake run at typical: tclsh benches/typical_table.tcl RUN_FOLDER
if {$argc != 1} {
    error "usage: typical_table.tcl RUN_FOLDER"
}
set folder [lindex $argv 0]

# figures that the deck and its post printed
array set value {}
foreach log {run.log post.log} {
    set path [file join $folder $log]
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([a-z_]+) = ([-+0-9.eE]+)\s*$} $line -> name number]} {
            set value($name) $number
        }
    }
    close $channel
}

set rows {
    ready_ns        "Enable to ready, slowest refclk phase"  "ns"  "at most 100"
    amp_mv          "LO amplitude at the mixer load, final"   "mV"  "at least 300"
    qerr_deg        "Quadrature error, final"                 "deg" "at most 4"
    settle_amp_pct  "Amplitude departure from ready on"       "%"   "at most 10"
    settle_qerr_deg "Quadrature error from ready on"          "deg" "at most 4"
    power_mw        "Active power, vdda and vddd"             "mW"  "at most 25"
}
puts ""
puts [format "%-42s %12s  %-5s %s" "Whole circuit at typical" "Value" "Unit" "Limit"]
foreach {name label unit limit} $rows {
    if {![info exists value($name)]} {
        error "the run printed no $name"
    }
    puts [format "%-42s %12.4g  %-5s %s" $label $value($name) $unit $limit]
}
