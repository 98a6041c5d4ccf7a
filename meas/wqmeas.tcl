# LO waveform measurements for the Wader-Quad benches

package require Tcl 8.6

namespace eval wqmeas {
    namespace export read_waveform read_marks planned_stop column differential \
        rising_crossings frequency cycle_amplitudes mean_amplitude \
        cycle_quadrature_errors quadrature_phase quadrature_error wrap_degrees phasor final_amplitude \
        largest_departure startup_time largest_error_after code_margin \
        coverage_margin least largest largest_magnitude \
        read_table sweep_steps mean_step least_step largest_step_error \
        linear_trim_code bisect_trim_code solve_setting

    # Decimal only, so that nan, inf, hex and octal never pass as data
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Input checks

proc wqmeas::IsNumber {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc wqmeas::CheckNumber {value what} {
    if {![IsNumber $value]} {
        error "$what is not a finite number: \"$value\""
    }
}

proc wqmeas::CheckNumbers {values what} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        CheckNumber $value "a value of $what"
    }
}

proc wqmeas::CheckCount {count what} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$what must be a positive integer, got \"$count\""
    }
}

proc wqmeas::CheckSignal {time signal} {
    set length [llength $time]
    if {$length < 2} {
        error "time has [llength $time] points, need at least 2"
    }
    if {[llength $signal] != $length} {
        error "signal has [llength $signal] points but time has $length"
    }
}

# Resolve a window against the record and refuse one that runs past either end.
# A window beyond the last point means the transient stopped early, so it must
# fail rather than be measured on what is left.
proc wqmeas::Window {time t0 t1} {
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t0 eq ""} {
        set t0 $first
    }
    if {$t1 eq ""} {
        set t1 $last
    }
    CheckNumber $t0 "window start"
    CheckNumber $t1 "window end"
    if {$t0 >= $t1} {
        error "window start $t0 is not before window end $t1"
    }

    set slack [expr {1e-6 * ($last - $first)}]
    if {$t0 < $first - $slack} {
        error "window starts at $t0, before the record starts at $first"
    }
    if {$t1 > $last + $slack} {
        error "window ends at $t1, after the record ends at $last (truncated waveform?)"
    }
    return [list $t0 $t1]
}

proc wqmeas::CheckCycles {cycles what} {
    if {[llength $cycles] == 0} {
        error "$what is empty"
    }
    set previous ""
    foreach cycle $cycles {
        if {[llength $cycle] != 2} {
            error "$what entry \"$cycle\" is not a pair of time and value"
        }
        lassign $cycle time value
        CheckNumber $time "a time in $what"
        CheckNumber $value "a value in $what"
        if {$previous ne "" && $time <= $previous} {
            error "$what times do not increase at $time"
        }
        set previous $time
    }
}

# Waveform files

# A record must end where its deck planned, within the printed precision. One
# that ends early comes from a transient that stopped short, and one that runs
# on means that the plan beside it is not the deck's.
proc wqmeas::CheckStop {path time stop} {
    CheckNumber $stop "the planned stop of \"$path\""
    set first [lindex $time 0]
    set last [lindex $time end]
    lassign [lmap value [list $first $last $stop] {format %.7g $value}] \
        first_text last_text stop_text
    if {$stop <= $first} {
        error "waveform file \"$path\": planned stop $stop_text is not after\
            its first time $first_text"
    }
    set slack [expr {1e-6 * $stop}]
    if {$last < $stop - $slack} {
        error "waveform file \"$path\" ends at $last_text, before its planned\
            stop $stop_text (the transient stopped short)"
    }
    if {$last > $stop + $slack} {
        error "waveform file \"$path\" runs to $last_text, past its planned\
            stop $stop_text"
    }
}

proc wqmeas::read_waveform {path {stop ""}} {
    variable number_pattern

    if {![file exists $path]} {
        error "waveform file \"$path\" does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open waveform file \"$path\": $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set text [string trimright $text]
    if {$text eq ""} {
        error "waveform file \"$path\" is empty"
    }
    set lines [split $text \n]

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    # a transient's record, or an ac sweep's real and imaginary parts
    if {[lindex $names 0] ni {time frequency}} {
        error "waveform file \"$path\" line 1: header must start with \"time\"\
            or \"frequency\", found \"[lindex $names 0]\" (deck without wr_vecnames?)"
    }
    if {[llength $names] < 2} {
        error "waveform file \"$path\" has a time column and no signals"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "waveform file \"$path\" line 1: repeated column name"
    }
    if {[llength $lines] < 3} {
        error "waveform file \"$path\" has fewer than two rows of data"
    }
    set width [llength $names]

    # rows
    set line_number 1
    set previous_time ""
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waveform file \"$path\" line $line_number: [llength $fields]\
                fields, the header has $width"
        }
        set values {}
        set index 0
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "waveform file \"$path\" line $line_number:\
                    [lindex $names $index] is not a number: \"$field\""
            }
            lappend values [scan $field %e]
            incr index
        }
        set time [lindex $values 0]
        if {$previous_time ne "" && $time <= $previous_time} {
            error "waveform file \"$path\" line $line_number: time $time does\
                not increase from $previous_time"
        }
        set previous_time $time
        set index 0
        foreach value $values {
            lappend columns($index) $value
            incr index
        }
    }

    if {$stop ne ""} {
        CheckStop $path $columns(0) $stop
    }

    set waveform [dict create]
    set index 0
    foreach name $names {
        dict set waveform $name $columns($index)
        incr index
    }
    return $waveform
}

# Scalar marks that a deck echoes as "name value" lines, as a dict
proc wqmeas::read_marks {path} {
    variable number_pattern

    if {[catch {open $path r} channel]} {
        error "cannot open marks file \"$path\": $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set marks [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![regexp $number_pattern [lindex $fields 1]]} {
            error "$path: unreadable mark \"$line\""
        }
        dict set marks [lindex $fields 0] [scan [lindex $fields 1] %e]
    }
    if {[dict size $marks] == 0} {
        error "$path holds no marks"
    }
    return $marks
}

# The decks write the stop time of NAME.txt into NAME.stop, as one number in seconds.
proc wqmeas::planned_stop {path} {
    variable number_pattern

    set plan [file rootname $path].stop
    if {![file exists $plan]} {
        error "no planned stop for \"$path\": \"$plan\" does not exist"
    }
    if {[catch {open $plan r} channel]} {
        error "cannot open \"$plan\": $channel"
    }
    try {
        set text [string trim [read $channel]]
    } finally {
        close $channel
    }
    if {![regexp $number_pattern $text]} {
        error "\"$plan\" holds no stop time: \"$text\""
    }
    set stop [scan $text %e]
    if {$stop <= 0} {
        error "\"$plan\" holds a stop time that is not positive: $stop"
    }
    return $stop
}

proc wqmeas::column {waveform name} {
    if {![dict exists $waveform $name]} {
        error "no column \"$name\" in the waveform, columns are\
            [join [dict keys $waveform] {, }]"
    }
    return [dict get $waveform $name]
}

proc wqmeas::differential {waveform plus {minus ""}} {
    set positive [column $waveform $plus]
    if {$minus eq ""} {
        return $positive
    }
    set negative [column $waveform $minus]
    return [lmap p $positive n $negative {expr {$p - $n}}]
}

# Zero crossings

# Returns a flat list of crossing time and the index of the first sample at
# or after it.
proc wqmeas::Crossings {time signal t0 t1} {
    set crossings {}
    set index 0
    set previous_time ""
    set previous_value ""
    foreach t $time value $signal {
        if {$index > 0 && $previous_value < 0 && $value >= 0} {
            set crossing [expr {$previous_time + ($t - $previous_time)
                * (-$previous_value) / ($value - $previous_value)}]
            if {$crossing >= $t0 && $crossing <= $t1} {
                lappend crossings $crossing $index
            }
        }
        if {$index > 0 && $previous_time > $t1} {
            break
        }
        set previous_time $t
        set previous_value $value
        incr index
    }
    return $crossings
}

proc wqmeas::rising_crossings {time signal {t0 ""} {t1 ""}} {
    CheckSignal $time $signal
    lassign [Window $time $t0 $t1] t0 t1
    set times {}
    foreach {crossing index} [Crossings $time $signal $t0 $t1] {
        lappend times $crossing
    }
    return $times
}

proc wqmeas::WholeCycles {crossings minimum_cycles what t0 t1} {
    set cycles [expr {[llength $crossings] / 2 - 1}]
    if {$cycles < 0} {
        set cycles 0
    }
    if {$cycles < $minimum_cycles} {
        error "$what has $cycles whole cycles between $t0 and $t1,\
            at least $minimum_cycles are needed"
    }
    return $cycles
}

# Frequency and amplitude

proc wqmeas::frequency {time signal t0 t1 {minimum_cycles 4}} {
    CheckSignal $time $signal
    CheckCount $minimum_cycles "minimum_cycles"
    lassign [Window $time $t0 $t1] t0 t1
    set crossings [Crossings $time $signal $t0 $t1]
    set cycles [WholeCycles $crossings $minimum_cycles "the signal" $t0 $t1]
    set first [lindex $crossings 0]
    set last [lindex $crossings end-1]
    return [expr {$cycles / ($last - $first)}]
}

proc wqmeas::cycle_amplitudes {time signal {t0 ""} {t1 ""}} {
    CheckSignal $time $signal
    lassign [Window $time $t0 $t1] t0 t1
    set crossings [Crossings $time $signal $t0 $t1]
    WholeCycles $crossings 1 "the signal" $t0 $t1

    set amplitudes {}
    foreach {start start_index} [lrange $crossings 0 end-2] \
            {stop stop_index} [lrange $crossings 2 end] {
        # the crossings themselves are at zero
        set high 0.0
        set low 0.0
        foreach value [lrange $signal $start_index [expr {$stop_index - 1}]] {
            if {$value > $high} {
                set high $value
            } elseif {$value < $low} {
                set low $value
            }
        }
        lappend amplitudes [list [expr {($start + $stop) / 2.0}] \
            [expr {($high - $low) / 2.0}]]
    }
    return $amplitudes
}

proc wqmeas::mean_amplitude {time signal t0 t1 {minimum_cycles 4}} {
    CheckCount $minimum_cycles "minimum_cycles"
    set amplitudes [cycle_amplitudes $time $signal $t0 $t1]
    if {[llength $amplitudes] < $minimum_cycles} {
        error "the signal has [llength $amplitudes] whole cycles between\
            $t0 and $t1, at least $minimum_cycles are needed"
    }
    set sum 0.0
    foreach cycle $amplitudes {
        set sum [expr {$sum + [lindex $cycle 1]}]
    }
    return [expr {$sum / [llength $amplitudes]}]
}

# Quadrature phase

proc wqmeas::wrap_degrees {angle} {
    CheckNumber $angle "angle"
    return [expr {$angle - 360.0 * ceil(($angle - 180.0) / 360.0)}]
}

proc wqmeas::cycle_quadrature_errors {time in_phase quadrature {t0 ""} {t1 ""}} {
    CheckSignal $time $in_phase
    CheckSignal $time $quadrature
    lassign [Window $time $t0 $t1] t0 t1
    set crossings [Crossings $time $in_phase $t0 $t1]
    WholeCycles $crossings 1 "I" $t0 $t1
    set later {}
    foreach {crossing index} [Crossings $time $quadrature $t0 $t1] {
        lappend later $crossing
    }

    set errors {}
    set next 0
    foreach {start start_index} [lrange $crossings 0 end-2] \
            {stop stop_index} [lrange $crossings 2 end] {
        while {$next < [llength $later] && [lindex $later $next] < $start} {
            incr next
        }
        set delay [lindex $later $next]
        if {$delay eq "" || $delay >= $stop} {
            error "Q has no rising crossing in the I cycle from $start to $stop"
        }
        set phase [expr {360.0 * ($delay - $start) / ($stop - $start)}]
        lappend errors [list [expr {($start + $stop) / 2.0}] \
            [wrap_degrees [expr {$phase - 90.0}]]]
    }
    return $errors
}

proc wqmeas::Interpolate {time signal index at} {
    set before [expr {$index - 1}]
    set t_before [lindex $time $before]
    set t_after [lindex $time $index]
    set v_before [lindex $signal $before]
    set v_after [lindex $signal $index]
    return [expr {$v_before + ($v_after - $v_before)
        * ($at - $t_before) / ($t_after - $t_before)}]
}

# Single-bin DFT over [start, stop] by the trapezoidal rule on the record's own
# time points, with the two end values interpolated.
proc wqmeas::Fundamental {time signal start start_index stop stop_index omega} {
    set times [concat [list $start] \
        [lrange $time $start_index [expr {$stop_index - 1}]] [list $stop]]
    set values [concat [list [Interpolate $time $signal $start_index $start]] \
        [lrange $signal $start_index [expr {$stop_index - 1}]] \
        [list [Interpolate $time $signal $stop_index $stop]]]

    set real 0.0
    set imaginary 0.0
    set previous_time ""
    foreach t $times value $values {
        set angle [expr {$omega * ($t - $start)}]
        set cosine [expr {$value * cos($angle)}]
        set sine [expr {-$value * sin($angle)}]
        if {$previous_time ne ""} {
            set half_step [expr {($t - $previous_time) / 2.0}]
            set real [expr {$real + $half_step * ($previous_cosine + $cosine)}]
            set imaginary [expr {$imaginary + $half_step * ($previous_sine + $sine)}]
        }
        set previous_time $t
        set previous_cosine $cosine
        set previous_sine $sine
    }
    return [list $real $imaginary]
}

proc wqmeas::quadrature_phase {time in_phase quadrature t0 t1 {minimum_cycles 4}} {
    CheckSignal $time $in_phase
    CheckSignal $time $quadrature
    CheckCount $minimum_cycles "minimum_cycles"
    lassign [Window $time $t0 $t1] t0 t1

    set crossings [Crossings $time $in_phase $t0 $t1]
    set cycles [WholeCycles $crossings $minimum_cycles "I" $t0 $t1]
    WholeCycles [Crossings $time $quadrature $t0 $t1] $minimum_cycles "Q" $t0 $t1
    lassign [lrange $crossings 0 1] start start_index
    lassign [lrange $crossings end-1 end] stop stop_index
    set omega [expr {2.0 * acos(-1.0) * $cycles / ($stop - $start)}]

    set radians {}
    foreach signal [list $in_phase $quadrature] name {I Q} {
        lassign [Fundamental $time $signal $start $start_index $stop $stop_index \
            $omega] real imaginary
        if {$real == 0.0 && $imaginary == 0.0} {
            error "$name has no component at the measured frequency"
        }
        lappend radians [expr {atan2($imaginary, $real)}]
    }
    lassign $radians in_phase_angle quadrature_angle
    return [wrap_degrees [expr {($in_phase_angle - $quadrature_angle)
        * 180.0 / acos(-1.0)}]]
}

# Complex amplitude of the component at omega over [t0, t1], as the list
# {real imaginary} of a signal read as real*cos(omega*(t - t0)) - imaginary*sin(...).
# The window must hold at least two whole periods, and a ratio of two phasors
# from the same window and omega is the complex ratio of the two signals.
proc wqmeas::phasor {time signal t0 t1 omega} {
    CheckSignal $time $signal
    CheckNumbers $signal "signal"
    CheckNumber $omega "omega"
    if {$omega <= 0} {
        error "omega must be positive, got $omega"
    }
    lassign [Window $time $t0 $t1] t0 t1
    set periods [expr {$omega * ($t1 - $t0) / (2.0 * acos(-1.0))}]
    if {$periods < 2.0} {
        error "the window holds [format %.3g $periods] periods, need at least 2"
    }

    set start_index [lsearch -bisect -real $time $t0]
    incr start_index
    set stop_index [lsearch -bisect -real $time $t1]
    if {[lindex $time $stop_index] < $t1} {
        incr stop_index
    }
    set stop_index [expr {min($stop_index, [llength $time] - 1)}]
    set start_index [expr {max($start_index, 1)}]
    lassign [Fundamental $time $signal $t0 $start_index $t1 $stop_index $omega] \
        real imaginary
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

proc wqmeas::quadrature_error {time in_phase quadrature t0 t1 {minimum_cycles 4}} {
    set phase [quadrature_phase $time $in_phase $quadrature $t0 $t1 \
        $minimum_cycles]
    return [wrap_degrees [expr {$phase - 90.0}]]
}

# Settling

proc wqmeas::final_amplitude {amplitudes {count 8}} {
    CheckCycles $amplitudes "amplitudes"
    CheckCount $count "count"
    if {[llength $amplitudes] < $count} {
        error "only [llength $amplitudes] cycles, the final value needs $count"
    }
    set sum 0.0
    foreach cycle [lrange $amplitudes end-[expr {$count - 1}] end] {
        set sum [expr {$sum + [lindex $cycle 1]}]
    }
    set final [expr {$sum / $count}]
    if {$final <= 0.0} {
        error "final amplitude is $final, the oscillator is not running"
    }
    return $final
}

proc wqmeas::largest_departure {amplitudes t_ready {count 8}} {
    CheckNumber $t_ready "t_ready"
    set final [final_amplitude $amplitudes $count]
    set largest ""
    foreach cycle $amplitudes {
        lassign $cycle time amplitude
        if {$time < $t_ready} {
            continue
        }
        set departure [expr {100.0 * abs($amplitude - $final) / $final}]
        if {$largest eq "" || $departure > $largest} {
            set largest $departure
        }
    }
    if {$largest eq ""} {
        error "no cycle at or after t_ready $t_ready"
    }
    return $largest
}

proc wqmeas::startup_time {amplitudes percent {count 8}} {
    CheckNumber $percent "percent"
    if {$percent <= 0} {
        error "percent must be positive, got $percent"
    }
    set final [final_amplitude $amplitudes $count]
    set band [expr {$percent / 100.0 * $final}]

    set last ""
    set index 0
    foreach cycle $amplitudes {
        if {abs([lindex $cycle 1] - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        error "amplitude never leaves the $percent% band, start-up is not in\
            the record"
    }
    if {$last == [llength $amplitudes] - 1} {
        error "amplitude is outside the $percent% band in the last cycle,\
            it has not settled"
    }
    return [lindex $amplitudes $last 0]
}

proc wqmeas::largest_error_after {errors t_ready} {
    CheckCycles $errors "errors"
    CheckNumber $t_ready "t_ready"
    set largest ""
    foreach cycle $errors {
        lassign $cycle time value
        if {$time >= $t_ready && ($largest eq "" || abs($value) > $largest)} {
            set largest [expr {abs($value)}]
        }
    }
    if {$largest eq ""} {
        error "no cycle at or after t_ready $t_ready"
    }
    return $largest
}

# Tuning coverage

proc wqmeas::code_margin {frequency_a frequency_b {band_low 2400e6} {band_high 2484e6}} {
    foreach value [list $frequency_a $frequency_b $band_low $band_high] {
        CheckNumber $value "frequency"
        if {$value <= 0} {
            error "frequency must be positive, got $value"
        }
    }
    if {$band_low >= $band_high} {
        error "band low edge $band_low is not below high edge $band_high"
    }
    set low [expr {min($frequency_a, $frequency_b) / 1e6}]
    set high [expr {max($frequency_a, $frequency_b) / 1e6}]
    return [expr {min($band_low / 1e6 - $low, $high - $band_high / 1e6)}]
}

proc wqmeas::coverage_margin {codes {band_low 2400e6} {band_high 2484e6}} {
    if {[llength $codes] == 0 || [llength $codes] % 2 != 0} {
        error "codes must be pairs of code and its two vtune-end frequencies"
    }
    set seen {}
    set best_margin ""
    set best_code ""
    foreach {code ends} $codes {
        if {$code in $seen} {
            error "code $code is given twice"
        }
        lappend seen $code
        if {[llength $ends] != 2} {
            error "code $code needs two frequencies, got \"$ends\""
        }
        set margin [code_margin {*}$ends $band_low $band_high]
        if {$best_margin eq "" || $margin > $best_margin} {
            set best_margin $margin
            set best_code $code
        }
    }
    return [list $best_margin $best_code]
}

# Worst of several settings

proc wqmeas::least {values} {
    CheckNumbers $values "values"
    return [tcl::mathfunc::min {*}$values]
}

proc wqmeas::largest {values} {
    CheckNumbers $values "values"
    return [tcl::mathfunc::max {*}$values]
}

proc wqmeas::largest_magnitude {values} {
    CheckNumbers $values "values"
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Tables that decks echo: a header of names, then rows of numbers

proc wqmeas::read_table {path names} {
    variable number_pattern

    if {![file exists $path]} {
        error "table \"$path\" does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open table \"$path\": $channel"
    }
    try {
        set text [string trimright [read $channel]]
    } finally {
        close $channel
    }
    if {$text eq ""} {
        error "table \"$path\" is empty"
    }
    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "table \"$path\" line 1: columns are \"$header\", expected \"$names\""
    }
    if {[llength $lines] < 2} {
        error "table \"$path\" has no rows"
    }

    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "table \"$path\" line $line_number: [llength $fields] fields,\
                the header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp $number_pattern $field]} {
                error "table \"$path\" line $line_number: $name is not a number: \"$field\""
            }
            lappend columns($name) [scan $field %e]
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

# Code sweeps

# Steps between neighbouring codes of a sweep that must hold every code from
# first to last exactly once, in order.
proc wqmeas::sweep_steps {codes values first last} {
    foreach bound [list $first $last] {
        if {![string is integer -strict $bound]} {
            error "code range bound \"$bound\" is not an integer"
        }
    }
    if {$last <= $first} {
        error "last code $last is not above first code $first"
    }
    CheckNumbers $codes "codes"
    CheckNumbers $values "values"
    if {[llength $values] != [llength $codes]} {
        error "[llength $values] values for [llength $codes] codes"
    }
    set expected $first
    foreach code $codes {
        if {$code != round($code)} {
            error "code $code is not a whole number"
        }
        if {$expected > $last} {
            error "code $code follows the last code $last"
        }
        if {$code != $expected} {
            error "code $code where code $expected was expected (missing, repeated or out of order)"
        }
        incr expected
    }
    if {$expected != $last + 1} {
        error "the sweep ends at code [expr {$expected - 1}], short of code $last"
    }

    set steps {}
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        lappend steps [expr {$after - $before}]
    }
    return $steps
}

# End to end over the number of steps, with the sign of the sweep
proc wqmeas::mean_step {steps} {
    CheckNumbers $steps "steps"
    set sum 0.0
    foreach step $steps {
        set sum [expr {$sum + $step}]
    }
    set mean [expr {$sum / [llength $steps]}]
    if {$mean == 0.0} {
        error "the mean step is zero"
    }
    return $mean
}

# Least step over the mean step. It is above 0 exactly when every step goes
# the sweep's own way.
proc wqmeas::least_step {steps} {
    set mean [mean_step $steps]
    return [least [lmap step $steps {expr {$step / $mean}}]]
}

# Largest departure of a step from the mean step, in mean steps
proc wqmeas::largest_step_error {steps} {
    set mean [mean_step $steps]
    return [largest [lmap step $steps {expr {abs($step / $mean - 1.0)}}]]
}

# Trim search

proc wqmeas::CheckCodeRange {low high} {
    foreach bound [list $low $high] {
        if {![string is integer -strict $bound]} {
            error "code range bound \"$bound\" is not an integer"
        }
    }
    if {$high <= $low} {
        error "code range $low to $high is empty"
    }
}

# The code that cancels the untrimmed error, on the straight line through the
# readings at code 0 and at full_code, rounded and held inside the range.
proc wqmeas::linear_trim_code {error_zero error_full full_code {low -64} {high 63}} {
    CheckNumber $error_zero "the untrimmed error"
    CheckNumber $error_full "the error at full scale"
    CheckCodeRange $low $high
    if {![string is integer -strict $full_code] || $full_code == 0} {
        error "full-scale code must be a non-zero integer, got \"$full_code\""
    }
    set gain [expr {($error_full - $error_zero) / double($full_code)}]
    if {$gain == 0.0} {
        error "the error does not move between code 0 and code $full_code"
    }
    set code [expr {round(-$error_zero / $gain)}]
    return [expr {min(max($code, $low), $high)}]
}

# Successive approximation on the sign of the error, from code (low + high + 1)/2,
# which is 0 for -64 to 63. A positive error asks for a higher code. The search
# ends between the highest code read with a positive error and the code above it,
# and of those two it returns the one with the smaller error. reading is a
# command prefix that takes a code and returns the signed error there.
proc wqmeas::bisect_trim_code {reading {low -64} {high 63}} {
    CheckCodeRange $low $high
    set size [expr {$high - $low + 1}]
    if {$size & ($size - 1)} {
        error "code range $low to $high does not hold a power of two codes"
    }

    set offset 0
    for {set bit [expr {$size / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$offset + $bit}]
        set error [ReadError $reading [expr {$low + $trial}]]
        if {$error > 0} {
            set offset $trial
        }
    }

    set best ""
    foreach code [list [expr {$low + $offset}] [expr {$low + $offset + 1}]] {
        if {$code > $high} {
            continue
        }
        set error [ReadError $reading $code]
        if {$best eq "" || abs($error) < $best_error} {
            set best $code
            set best_error [expr {abs($error)}]
        }
    }
    return $best
}

proc wqmeas::ReadError {reading code} {
    set error [uplevel #0 [list {*}$reading $code]]
    CheckNumber $error "the error read at code $code"
    return $error
}

# Setting x where reading x comes within tolerance of target, by secant steps
# from start, the first with the slope given. Steps stay inside low to high, and
# a target beyond either end is an error. Returns the setting and its reading.
proc wqmeas::solve_setting {reading target start slope tolerance low high {limit 8}} {
    foreach {value what} [list $target target $start start $slope slope \
            $tolerance tolerance $low low $high high] {
        CheckNumber $value $what
    }
    CheckCount $limit "limit"
    if {$slope == 0.0} {
        error "the first slope is zero"
    }
    if {$tolerance <= 0.0} {
        error "tolerance must be positive, got $tolerance"
    }
    if {$high <= $low} {
        error "setting range $low to $high is empty"
    }

    set x [expr {min(max($start, $low), $high)}]
    set previous ""
    for {set step 1} {$step <= $limit} {incr step} {
        set y [uplevel #0 [list {*}$reading $x]]
        CheckNumber $y "the reading at $x"
        if {abs($y - $target) <= $tolerance} {
            return [list $x $y]
        }
        if {$previous ne ""} {
            lassign $previous previous_x previous_y
            if {$y == $previous_y} {
                error "the reading does not move between $previous_x and $x"
            }
            set slope [expr {($y - $previous_y) / ($x - $previous_x)}]
        }
        set next [expr {min(max($x + ($target - $y) / $slope, $low), $high)}]
        if {$next == $x} {
            error "no setting from $low to $high reaches $target: $y at $x"
        }
        set previous [list $x $y]
        set x $next
    }
    error "no setting within $tolerance of $target after $limit readings, last $y at $x"
}

package provide wqmeas 1.0
