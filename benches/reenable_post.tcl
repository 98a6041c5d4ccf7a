# Figures of the re-enable bench from the waveforms and marks it wrote
source [file join [file dirname [info script]] post_common.tcl]

set marks [read_marks reenable_marks.txt]
foreach name {t_enable t_fall t_ready_first t_cleared t_release t_edge t_ready} {
    set $name [dict get $marks $name]
}

# the run is only a re-enable if the first wake finished and ready was cleared in between
if {!($t_enable < $t_ready_first && $t_ready_first < $t_fall)} {
    error "the first ready at $t_ready_first is not between enable at $t_enable and its fall at $t_fall"
}
if {!($t_fall <= $t_cleared && $t_cleared < $t_release)} {
    error "ready fell at $t_cleared, not while enable was low ($t_fall to $t_release)"
}
set lag [expr {$t_edge - $t_release}]
if {$lag < 0.4e-9 || $lag > 0.6e-9} {
    error "the first refclk edge comes [expr {$lag * 1e9}] ns after the release, not 0.5 ns"
}

# settling from ready on
lassign [lo_pair reenable_lo.txt] time in_phase quadrature stop
lassign [settling $time $in_phase $quadrature $t_ready $stop] departure error
figure settle_amp_pct $departure
figure settle_qerr_deg $error
