# Quadrature error, frequency and amplitude of LO pairs, one file each
# Arguments are FILE or PREFIX:FILE; a prefix goes in front of the figures' names.
# An argument apart:A=B, after the pairs A and B, prints A_apart_deg, how far A's signed
# error lies from B's: two kicks that end in the same sequence lie close.
source [file join [file dirname [info script]] post_common.tcl]

set window 8e-9
if {$argc == 0} {
    error "usage: pair_post.tcl FILE|PREFIX:FILE|apart:A=B ..."
}
foreach argument $argv {
    if {[regexp {^apart:([a-z_]+)=([a-z_]+)$} $argument -> first second]} {
        foreach name [list $first $second] {
            if {![info exists signed($name)]} {
                error "apart:$first=$second: no pair $name before it"
            }
        }
        figure ${first}_apart_deg [expr {abs($signed($first) - $signed($second))}]
        continue
    }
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
    set signed([string trimright $prefix _]) $error
    figure ${prefix}f_mhz [expr {[frequency $time $in_phase $start $stop] / 1e6}]
    figure ${prefix}amp_mv [expr {1e3 * [mean_amplitude $time $in_phase $start $stop]}]
}
