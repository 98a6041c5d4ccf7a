# Figures of the tune bench from the waveforms it wrote
source [file join [file dirname [info script]] post_common.tcl]

set window 8e-9
set kick_time 0.5e-9

# frequency at both vtune ends, every code
set codes {}
foreach code {0 1 2 3 4 5 6 7} {
    set ends {}
    foreach vtune {0.2 1.0} end {lo hi} {
        lassign [lo_pair tune_c${code}_v${vtune}_k1.txt] time in_phase quadrature stop
        set hertz [frequency $time $in_phase [expr {$stop - $window}] $stop]
        figure f_c${code}_${end}_mhz [expr {$hertz / 1e6}]
        lappend ends $hertz
    }
    figure margin_c${code}_mhz [code_margin {*}$ends]
    lappend codes $code $ends
}
lassign [coverage_margin $codes] best_margin best_code
figure cover_margin_mhz $best_margin
figure best_code $best_code

# band ends from both kicks: amplitude, start-up, sequence
set amplitudes {}
set startups {}
set reversed 0
foreach code {0 7} {
    foreach vtune {0.2 1.0} {
        foreach kick {1 -1} {
            lassign [lo_pair tune_c${code}_v${vtune}_k${kick}.txt] time in_phase quadrature stop
            set error [quadrature_error $time $in_phase $quadrature [expr {$stop - $window}] $stop]
            if {abs($error) > 45} {
                puts "code $code, vtune $vtune, kick $kick: ended [format %.1f $error] degrees from quadrature, not in the designed sequence"
                set reversed 1
            }
            foreach signal [list $in_phase $quadrature] {
                lappend amplitudes [mean_amplitude $time $signal [expr {$stop - $window}] $stop]
                set settled [startup_time [cycle_amplitudes $time $signal "" $stop] 10]
                lappend startups [expr {$settled - $kick_time}]
            }
        }
    }
}
figure amp_min_mv [expr {1e3 * [least $amplitudes]}]

# A start-up that ends in the wrong sequence has no value.
if {!$reversed} {
    figure startup_ns [expr {1e9 * [largest $startups]}]
}
