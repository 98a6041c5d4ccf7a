# Shared by the model bench and the model's long records

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require wqmeas
namespace import wqmeas::*

set pi [expr {acos(-1.0)}]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Write a deck and run it. A run that exits non-zero, reports an error or
# leaves an expected file unwritten stops the bench.
proc spice {name text outputs} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    foreach output $outputs {
        file delete $output
    }
    set status [catch {exec ngspice -b $name.sp < /dev/null > $name.log 2>@1} message]
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    if {[regexp -line {^.*(Error|error:|failed).*$} $log line]} {
        error "ngspice reported on $name.sp: $line"
    }
    foreach output $outputs {
        if {![file exists $output]} {
            error "$name.sp wrote no $output"
        }
    }
}

# f0, Q, Rp and C of one sweep
proc resonance {path} {
    global pi
    set sweep [read_waveform $path]
    set frequency [column $sweep frequency]
    set real [column $sweep zr]
    set imaginary [column $sweep zi]
    for {set index 1} {$index < [llength $frequency]} {incr index} {
        set before [lindex $imaginary [expr {$index - 1}]]
        set after [lindex $imaginary $index]
        if {$before > 0 && $after <= 0} {
            break
        }
    }
    if {$index >= [llength $frequency] - 1} {
        error "$path: no resonance between 2.0 and 3.2 GHz"
    }
    set f_before [lindex $frequency [expr {$index - 1}]]
    set f_after [lindex $frequency $index]
    set fraction [expr {$before / ($before - $after)}]
    set f0 [expr {$f_before + $fraction * ($f_after - $f_before)}]
    set rp [expr {[lindex $real [expr {$index - 1}]]
        + $fraction * ([lindex $real $index] - [lindex $real [expr {$index - 1}]])}]

    set slope_from [expr {$index - 2}]
    set slope_to [expr {$index + 1}]
    set phase_from [expr {atan2([lindex $imaginary $slope_from], [lindex $real $slope_from])}]
    set phase_to [expr {atan2([lindex $imaginary $slope_to], [lindex $real $slope_to])}]
    set slope [expr {($phase_to - $phase_from)
        / ([lindex $frequency $slope_to] - [lindex $frequency $slope_from])}]
    set q [expr {-$f0 * $slope / 2.0}]
    set c [expr {$q / (2.0 * $pi * $f0 * $rp)}]
    return [list $f0 $q $rp $c]
}

# the model at 300 ns, bias on at 1 ns, vtune held
proc model_settled {name card vddd {vtune 0.6}} {
    set text "Wader-Quad envelope model\n"
    append text "ven en 0 pwl(0 0 1n 0 1.1n $vddd)\nvtune vtune 0 $vtune\n"
    append text "nosc en vtune ai aq qerr freq wqosc\n$card\n"
    append text ".control\ntran 0.1n 300n\n"
    foreach {mark node} {amplitude_i ai amplitude_q aq qerr qerr f_ghz freq} {
        append text "meas tran $mark find v($node) at=300n\n"
        append text "echo \"$mark \$&$mark\" >> $name.marks\n"
    }
    append text ".endc\n.end\n"
    spice $name $text [list $name.marks]
    return [read_marks $name.marks]
}
