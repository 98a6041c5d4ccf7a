# Quadrature error, frequency and amplitude of LO pairs, one file each
# Arguments are FILE or PREFIX:FILE; a prefix goes in front of the figures' names.
source [file join [file dirname [info script]] post_common.tcl]

set window 8e-9
if {$argc == 0} {
    error "usage: pair_post.tcl FILE|PREFIX:FILE ..."
}
foreach argument $argv {
    set prefix ""
    set path $argument
    if {[regexp {^([a-z_]+):(.+)$} $argument -> name file]} {
        set prefix ${name}_
        set path $file
    }
    lassign [lo_pair $path] time in_phase quadrature stop
    set start [expr {$stop - $window}]
    set error [quadrature_error $time $in_phase $quadrature $start $stop]
    figure ${prefix}qerr_deg [expr {abs($error)}]
    figure ${prefix}qerr_signed_deg $error
    figure ${prefix}f_mhz [expr {[frequency $time $in_phase $start $stop] / 1e6}]
    figure ${prefix}amp_mv [expr {1e3 * [mean_amplitude $time $in_phase $start $stop]}]
}
