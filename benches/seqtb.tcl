# Self-checking sequencer bench and the Icarus reset test
#
# The sequencer runs in d_cosim inside ngspice. Cases whose amp_ok comes from
# the oscillator model run in one deck, the PWL cases in another, and both
# decks write the sequencer's own pins as a VCD that the checks below read.

set root [pwd]
set table [file join $root tests/cases/seqtb/cases.txt]
if {[llength $argv] > 0} {
    set table [file normalize [lindex $argv 0]]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "error: $name is not set"
        exit 1
    }
}
cd $env(SIGNOFF_DIR)

set cosim [file join $root build/rtl/wq_seq_cosim.so]
set sources [lmap name {wq_seq.sv wq_seq_cosim.sv} {file join $root rtl $name}]
set osdi [file join $root build/model/wq_osc.osdi]
set model_source [file join $root model/wq_osc.va]
set vddd $env(SIGNOFF_VDDD)

# refclk at 40 MHz, rising (mid-swing) at first_edge + k * period
set period 25.0
set first_edge 5.0
set ramp 0.1

# The monitor bench allows 8 ns from the 0.45 V amplitude to amp_ok, and we
# take that whole lag, so the model cases see amp_ok as late as the monitor
# row permits.
set monitor_level 0.45
set monitor_lag 8.0

# The slowest and fastest phases put amp_ok this far after or before an edge.
set edge_gap 0.05

# an output's change belongs to the refclk edge at most this long before it
set settle 1.0

# A run still going in the background is ended first, so that nothing writes
# into the run folder after the bench has failed.
set running {}

proc fail_run {message} {
    global running
    foreach channel $running {
        catch {exec kill {*}[pid $channel]}
    }
    puts stderr "error: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Case table
# ---------------------------------------------------------------------------

proc read_table {path} {
    if {![file readable $path]} {
        fail_run "case table $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pulses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 5} {
            fail_run "$path line $number: fewer than five fields"
        }
        lassign $fields name amp phase high low
        set expected [dict create buf_en no ready no fault no]
        foreach item [lrange $fields 5 end] {
            if {![regexp {^(buf_en|ready|fault|wait|within)=(\S+)$} $item -> key value]} {
                fail_run "$path line $number: cannot read \"$item\""
            }
            dict set expected $key $value
        }
        foreach output {buf_en ready fault} {
            if {![regexp {^(no|\+?[0-9]+)$} [dict get $expected $output]]} {
                fail_run "$path line $number: bad edge for $output"
            }
        }
        if {[dict exists $expected wait]
                && ![regexp {^[0-9.]+:[0-9.]+$} [dict get $expected wait]]} {
            fail_run "$path line $number: wait must be least:most in ns"
        }
        if {[dict exists $expected within]
                && ![string is double -strict [dict get $expected within]]} {
            fail_run "$path line $number: within must be a time in ns"
        }
        if {![regexp {^(model|none|stale|stale:[0-9.]+:[0-9.]+|[0-9.]+|e[0-9]+[-+][0-9.]+)$} $amp]} {
            fail_run "$path line $number: bad amp_ok \"$amp\""
        }
        if {![regexp {^(-|slow|fast|[0-9.]+)$} $phase]
                || ![string is double -strict $high] || ![string is double -strict $low]} {
            fail_run "$path line $number: bad phase, high or low time"
        }
        if {$phase eq "-" && ([llength $pulses] == 0
                || [dict get [lindex $pulses end] name] ne $name)} {
            fail_run "$path line $number: \"-\" must follow a line of the same case"
        }
        if {$phase in {slow fast} && $amp ne "model"} {
            fail_run "$path line $number: the $phase phase needs the model's amp_ok"
        }
        lappend pulses [dict create name $name amp $amp phase $phase high $high \
            low $low expected $expected line $number]
    }
    return $pulses
}

# ---------------------------------------------------------------------------
# Schedule and stimulus
# ---------------------------------------------------------------------------

proc next_edge_after {t} {
    global period first_edge
    return [expr {$first_edge + (floor(($t - $first_edge) / $period) + 1) * $period}]
}

# refclk edge n after a release, mid-swing
proc edge_after {release n} {
    global period
    return [expr {[next_edge_after $release] + ($n - 1) * $period}]
}

# Release and fall times of each pulse of a run. Phases slow and fast come in
# as numbers in the phases dict.
proc schedule {pulses phases} {
    global period
    set start 20.0
    set timed {}
    foreach pulse $pulses {
        set phase [dict get $pulse phase]
        if {$phase eq "-"} {
            set release $start
        } else {
            if {[dict exists $phases $phase]} {
                set phase [dict get $phases $phase]
            }
            set edge [expr {[next_edge_after [expr {$start - $phase}]] - $period}]
            while {$edge + $phase < $start} {
                set edge [expr {$edge + $period}]
            }
            set release [expr {$edge + $phase}]
        }
        set fall [expr {$release + [dict get $pulse high]}]
        dict set pulse release $release
        dict set pulse fall $fall
        lappend timed $pulse
        set start [expr {$fall + [dict get $pulse low]}]
    }
    return [list $timed [expr {$start + 5.0}]]
}

# PWL text from a list of level changes, each a ramp centred on its time
proc pwl {changes} {
    global ramp vddd
    set points [list 0 0]
    set level 0
    foreach {time value} $changes {
        if {$value == $level} {
            continue
        }
        lappend points [format %.4fn [expr {$time - $ramp / 2}]] [expr {$level * $vddd}]
        lappend points [format %.4fn [expr {$time + $ramp / 2}]] [expr {$value * $vddd}]
        set level $value
    }
    set lines {}
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    return "pwl(\n[join $lines \n])"
}

proc enable_changes {timed} {
    set changes {}
    foreach pulse $timed {
        lappend changes [dict get $pulse release] 1 [dict get $pulse fall] 0
    }
    return $changes
}

proc amp_changes {timed} {
    set changes {}
    set previous_fall 0.0
    foreach pulse $timed {
        set amp [dict get $pulse amp]
        set release [dict get $pulse release]
        set fall [dict get $pulse fall]
        set rises {}
        set drops {}
        if {[string match stale* $amp]} {
            lappend rises [expr {($previous_fall + $release) / 2}]
            if {[regexp {^stale:([0-9.]+):([0-9.]+)$} $amp -> low_at high_at]} {
                lappend drops [expr {$release + $low_at}]
                lappend rises [expr {$release + $high_at}]
            }
        } elseif {[regexp {^e([0-9]+)([-+][0-9.]+)$} $amp -> n offset]} {
            lappend rises [expr {[edge_after $release $n] + $offset}]
        } elseif {[string is double -strict $amp]} {
            lappend rises [expr {$release + $amp}]
        }
        set events {}
        foreach t $rises {
            lappend events [list $t 1]
        }
        foreach t $drops {
            lappend events [list $t 0]
        }
        foreach event [lsort -real -index 0 $events] {
            if {[lindex $event 0] >= $fall} {
                fail_run "case [dict get $pulse name]: amp_ok changes after enable falls"
            }
            lappend changes {*}$event
        }
        lappend changes $fall 0
        set previous_fall $fall
    }
    return $changes
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

set probes {enable_d refclk_d amp_ok_d bias_en_d buf_en_d ready_d fault_d}

proc write_deck {name title body stop} {
    global env cosim vddd probes period first_edge ramp
    set channel [open $name.sp w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".param vddd=$vddd"
    puts $channel ""
    puts $channel "* refclk"
    puts $channel "vclk refclk 0 pulse(0 {vddd} [expr {$first_edge - $ramp / 2}]n\
        ${ramp}n ${ramp}n [expr {$period / 2 - $ramp}]n ${period}n)"
    puts $channel ""
    puts $channel $body
    puts $channel ""
    puts $channel "* sequencer"
    puts $channel "aseq \[enable_d refclk_d amp_ok_d\] \[bias_en_d buf_en_d ready_d fault_d\] sequencer"
    puts $channel ".model sequencer d_cosim simulation=\"$cosim\" delay=10p"
    puts $channel ".model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}\
        rise_delay=10p fall_delay=10p"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "* adc_bridge reports a crossing at the next accepted timepoint, so the"
    puts $channel "* step is held at 10 ps to keep the 50 ps edge placements honest."
    puts $channel "tran 10p ${stop}n 0 10p"
    puts $channel "eprvcd [join $probes] > $name.vcd"
    puts $channel "echo \"$stop\" > $name.stop"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc pwl_deck {name timed stop} {
    set body "* enable and amp_ok\n"
    append body "ven enable 0 [pwl [enable_changes $timed]]\n"
    append body "vamp amp_ok 0 [pwl [amp_changes $timed]]\n"
    append body "ain \[enable refclk amp_ok\] \[enable_d refclk_d amp_ok_d\] to_logic"
    write_deck $name "wq_seq bench, amp_ok from PWL sources" $body $stop
}

# The model's en takes bias_en, and its I amplitude crosses the monitor's
# level into amp_ok after the lag. The monitor's hold node is discharged in
# power-down and amp_ok is held low until its bias is valid, so amp_ok drops
# with bias_en and the lag starts again at every release.
proc model_deck {name timed stop} {
    global monitor_level monitor_lag osdi
    set body ".control\npre_osdi $osdi\n.endc\n\n"
    append body "* enable\n"
    append body "ven enable 0 [pwl [enable_changes $timed]]\n"
    append body "ain \[enable refclk\] \[enable_d refclk_d\] to_logic\n"
    append body "\n* oscillator model and amplitude monitor\n"
    append body "abias \[bias_en_d\] \[en\] to_analog\n"
    append body ".model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}\
        t_rise=100p t_fall=100p\n"
    append body "vtune vtune 0 0.6\n"
    append body "nosc en vtune ai aq qerr freq wqosc\n"
    append body ".model wqosc wq_osc code=3\n"
    append body "alevel \[ai\] \[level_d\] level\n"
    append body ".model level adc_bridge in_low=$monitor_level in_high=$monitor_level\
        rise_delay=${monitor_lag}n fall_delay=10p\n"
    append body "apower bias_en_d powered_d power\n"
    append body ".model power d_buffer rise_delay=${monitor_lag}n fall_delay=10p\n"
    append body "amonitor \[level_d powered_d\] amp_ok_d gate\n"
    append body ".model gate d_and rise_delay=10p fall_delay=10p"
    write_deck $name "wq_seq bench, amp_ok from the oscillator model" $body $stop
}

# ngspice in the background, its log in NAME.log
proc start_run {name} {
    global running
    set channel [open "|ngspice -b -o $name.log $name.sp < /dev/null 2>@1" r]
    lappend running $channel
    return $channel
}

proc finish_run {name channel} {
    global running
    set output [read $channel]
    set running [lsearch -all -inline -exact -not $running $channel]
    set status [catch {close $channel} message]
    set log [open $name.log a]
    puts -nonewline $log $output
    close $log
    if {$status} {
        fail_run "ngspice run $name failed: $message (see $name.log)"
    }
}

# ---------------------------------------------------------------------------
# VCD
# ---------------------------------------------------------------------------

# Changes of each probe as a flat list of time (ns) and value. A run that
# stopped short, or a d_cosim that never loaded, voids the bench.
proc read_vcd {name stop} {
    global probes
    if {![file exists $name.vcd]} {
        fail_run "ngspice run $name wrote no $name.vcd (see $name.log)"
    }
    set channel [open $name.vcd]
    set text [read $channel]
    close $channel

    set codes [dict create]
    foreach {match code probe} [regexp -all -inline {\$var wire 1 (\S+) (\S+) \$end} $text] {
        dict set codes $code $probe
    }
    set waves [dict create]
    foreach probe $probes {
        if {$probe ni [dict values $codes]} {
            fail_run "$name.vcd has no $probe"
        }
        dict set waves $probe {}
    }
    set time 0.0
    foreach line [split $text \n] {
        if {[regexp {^#([0-9]+)$} $line -> stamp]} {
            set time [expr {$stamp * 1e-6}]
        } elseif {[regexp {^([01xz])(\S+)$} $line -> value code] && [dict exists $codes $code]} {
            set probe [dict get $codes $code]
            if {$value ni {0 1}} {
                set value x
            }
            dict lappend waves $probe $time $value
        }
    }

    set clock [dict get $waves refclk_d]
    if {[lindex $clock end-1] < $stop - 25.0} {
        fail_run "ngspice run $name stopped at [lindex $clock end-1] ns of $stop ns"
    }
    if {[llength [dict get $waves bias_en_d]] < 4} {
        fail_run "no output from the sequencer model in run $name"
    }
    return $waves
}

# value just after time t
proc level_at {wave t} {
    set value x
    foreach {time change} $wave {
        if {$time > $t} {
            break
        }
        set value $change
    }
    return $value
}

# times of the changes to a value within (from, to]
proc changes_to {wave value from to} {
    set times {}
    foreach {time change} $wave {
        if {$time > $from && $time <= $to && $change eq $value} {
            lappend times $time
        }
    }
    return $times
}

proc changes_in {wave from to} {
    set times {}
    foreach {time change} $wave {
        if {$time > $from && $time <= $to} {
            lappend times $time
        }
    }
    return $times
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

set failures 0
set checks 0
set report {}

proc check {case ok text} {
    global failures checks report
    incr checks
    if {$ok} {
        lappend report "pass  $case: $text"
    } else {
        incr failures
        lappend report "FAIL  $case: $text"
        puts "FAIL $case: $text"
    }
}

proc fmt {t} {
    return [format %.3f $t]
}

# Time of the refclk edge that an expectation names, or "" if there is none
proc expected_edge {edges release amp_rise spec} {
    if {[string index $spec 0] eq "+"} {
        if {$amp_rise eq ""} {
            return ""
        }
        set from $amp_rise
        set n [string range $spec 1 end]
    } else {
        set from $release
        set n $spec
    }
    set after [lmap edge $edges {if {$edge > $from} {set edge} else continue}]
    if {$n < 1 || $n > [llength $after]} {
        return ""
    }
    return [lindex $after [expr {$n - 1}]]
}

# ready and fault both high at any time within (from, to)
proc overlap {waves from to} {
    set ready [dict get $waves ready_d]
    set fault [dict get $waves fault_d]
    set times [lsort -real -unique [concat $from [changes_in $ready $from $to] \
        [changes_in $fault $from $to]]]
    foreach t $times {
        if {[level_at $ready $t] eq "1" && [level_at $fault $t] eq "1"} {
            return $t
        }
    }
    return ""
}

proc check_pulse {waves pulse release fall next_release phases} {
    global settle edge_gap
    set case [dict get $pulse name]
    set expected [dict get $pulse expected]
    set edges [changes_to [dict get $waves refclk_d] 1 $release $next_release]
    set amp_rises [changes_to [dict get $waves amp_ok_d] 1 $release $fall]
    set amp_rise [lindex $amp_rises 0]
    set label "$case (pulse at [fmt $release] ns)"

    # bias_en with enable
    set bias [dict get $waves bias_en_d]
    set bias_changes [changes_in $bias [expr {$release - $settle}] $next_release]
    set bias_ok [expr {[llength $bias_changes] == 2
        && [lindex $bias_changes 0] >= $release && [lindex $bias_changes 0] <= $release + $settle
        && [level_at $bias [lindex $bias_changes 0]] eq "1"
        && [lindex $bias_changes 1] >= $fall && [lindex $bias_changes 1] <= $fall + $settle}]
    check $label $bias_ok "bias_en rises and falls with enable only"

    # outcome of each output
    foreach output {buf_en ready fault} {
        set wave [dict get $waves ${output}_d]
        set rises [changes_to $wave 1 $release $fall]
        set drops [changes_to $wave 0 $release $fall]
        set spec [dict get $expected $output]
        if {$spec eq "no"} {
            set seen [expr {[llength $rises] ? " (rises at [join [lmap t $rises {fmt $t}] {, }])" : ""}]
            check $label [expr {[llength $rises] == 0 && [level_at $wave $release] eq "0"}] \
                "$output stays low$seen"
            continue
        }
        set edge [expected_edge $edges $release $amp_rise $spec]
        set ok [expr {$edge ne "" && [llength $rises] == 1 && [llength $drops] == 0
            && [lindex $rises 0] > $edge && [lindex $rises 0] <= $edge + $settle}]
        set seen [expr {[llength $rises] ? [join [lmap t $rises {fmt $t}] {, }] : "never"}]
        set at [expr {$edge ne "" ? [fmt $edge] : "none"}]
        check $label $ok "$output rises once at edge $spec ($at ns), seen at $seen, and holds"
    }

    # ready and fault never together, and all clear while enable is low
    set both [overlap $waves $release $next_release]
    check $label [expr {$both eq ""}] \
        "ready and fault never high together[expr {$both ne "" ? " (both at [fmt $both])" : ""}]"
    set cleared 1
    foreach output {buf_en ready fault} {
        set wave [dict get $waves ${output}_d]
        if {[level_at $wave [expr {$fall + $settle}]] ne "0"
                || [llength [changes_to $wave 1 [expr {$fall + $settle}] $next_release]]} {
            set cleared 0
        }
    }
    check $label $cleared "buf_en, ready and fault clear while enable is low"

    # timing of ready
    set ready_rise [lindex [changes_to [dict get $waves ready_d] 1 $release $fall] 0]
    if {[dict exists $expected wait]} {
        lassign [split [dict get $expected wait] :] least most
        set wait [expr {$ready_rise ne "" && $amp_rise ne "" ? $ready_rise - $amp_rise : ""}]
        check $label [expr {$wait ne "" && $wait >= $least && $wait <= $most}] \
            "amp_ok to ready within $least to $most ns ([expr {$wait ne "" ? [fmt $wait] : "none"}])"
    }
    if {[dict exists $expected within]} {
        set most [dict get $expected within]
        set delay [expr {$ready_rise ne "" ? $ready_rise - $release : ""}]
        check $label [expr {$delay ne "" && $delay <= $most}] \
            "enable to ready at most $most ns ([expr {$delay ne "" ? [fmt $delay] : "none"}])"
    }

    # placement of amp_ok at the sequencer's pins
    set amp [dict get $pulse amp]
    if {[regexp {^e([0-9]+)([-+][0-9.]+)$} $amp -> n offset]} {
        set edge [expected_edge $edges $release "" $n]
        set placed [expr {$amp_rise ne "" && $edge ne "" ? $amp_rise - $edge : ""}]
        check $label [expr {$placed ne "" && abs($placed - $offset) <= 0.03}] \
            "amp_ok placed $offset ns from edge $n ([expr {$placed ne "" ? [fmt $placed] : "none"}])"
    }
    set phase [dict get $pulse phase]
    if {$phase in {slow fast}} {
        if {$phase eq "slow"} {
            set side after
            set near [lmap edge $edges {if {$edge < $amp_rise} {set edge} else continue}]
            set near [lindex $near end]
        } else {
            set side before
            set near [lmap edge $edges {if {$edge > $amp_rise} {set edge} else continue}]
            set near [lindex $near 0]
        }
        set gap [expr {$amp_rise ne "" && $near ne "" ? abs($amp_rise - $near) : ""}]
        check $label [expr {$gap ne "" && abs($gap - $edge_gap) <= 0.03}] \
            "amp_ok $edge_gap ns $side a refclk edge ([expr {$gap ne "" ? [fmt $gap] : "none"}])"
    }
}

proc check_run {name waves timed stop phases} {
    set releases [changes_to [dict get $waves enable_d] 1 0 $stop]
    set falls [changes_to [dict get $waves enable_d] 0 0 $stop]
    if {[llength $releases] != [llength $timed] || [llength $falls] != [llength $timed]} {
        fail_run "run $name: [llength $releases] enable pulses seen, [llength $timed] planned"
    }
    set both [overlap $waves 0 $stop]
    check "run $name" [expr {$both eq ""}] \
        "ready and fault never high together[expr {$both ne "" ? " (both at [fmt $both])" : ""}]"
    foreach pulse $timed release $releases fall $falls \
            next_release [concat [lrange $releases 1 end] $stop] {
        check_pulse $waves $pulse $release $fall $next_release $phases
    }
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

if {![file exists $cosim]} {
    fail_run "$cosim is missing (make rtl)"
}
foreach source $sources {
    if {[file mtime $source] > [file mtime $cosim]} {
        fail_run "$cosim is older than $source (make rtl)"
    }
}

set pulses [read_table $table]
set model_pulses [lmap pulse $pulses {if {[dict get $pulse amp] eq "model"} {set pulse} else continue}]
set pwl_pulses [lmap pulse $pulses {if {[dict get $pulse amp] ne "model"} {set pulse} else continue}]
foreach pulse $pulses {
    dict set case_kind [dict get $pulse name] [expr {[dict get $pulse amp] eq "model"}]
}
foreach pulse $pulses {
    if {[dict get $case_kind [dict get $pulse name]] != ([dict get $pulse amp] eq "model")} {
        fail_run "case [dict get $pulse name] mixes the model's amp_ok with PWL"
    }
}
if {[llength $model_pulses]} {
    if {![file exists $osdi]} {
        fail_run "$osdi is missing (make model)"
    }
    if {[file mtime $model_source] > [file mtime $osdi]} {
        fail_run "$osdi is older than $model_source (make model)"
    }
}

# PWL cases in the background
set runs {}
if {[llength $pwl_pulses]} {
    lassign [schedule $pwl_pulses {}] pwl_timed pwl_stop
    pwl_deck seqtb_pwl $pwl_timed $pwl_stop
    set pwl_channel [start_run seqtb_pwl]
}

# Model cases: one pulse finds when amp_ok comes after enable, which sets the
# slowest and fastest phases of the second run.
if {[llength $model_pulses]} {
    set probe [dict create name probe amp model phase 12.5 high 150 low 50 \
        expected [dict create buf_en no ready no fault no]]
    lassign [schedule [list $probe] {}] probe_timed probe_stop
    model_deck seqtb_probe $probe_timed $probe_stop
    finish_run seqtb_probe [start_run seqtb_probe]
    set waves [read_vcd seqtb_probe $probe_stop]
    set release [lindex [changes_to [dict get $waves enable_d] 1 0 $probe_stop] 0]
    set amp_rise [lindex [changes_to [dict get $waves amp_ok_d] 1 0 $probe_stop] 0]
    if {$amp_rise eq ""} {
        fail_run "the model's amp_ok never came in run seqtb_probe"
    }
    set ok_delay [expr {$amp_rise - $release}]
    set phases [dict create]
    foreach {phase gap} [list slow $edge_gap fast [expr {-$edge_gap}]] {
        set offset [expr {$gap - $ok_delay}]
        dict set phases $phase [expr {$offset - $period * floor($offset / $period)}]
    }
    puts "amp_ok_ns = [fmt $ok_delay]"

    lassign [schedule $model_pulses $phases] model_timed model_stop
    model_deck seqtb_model $model_timed $model_stop
    finish_run seqtb_model [start_run seqtb_model]
    check_run model [read_vcd seqtb_model $model_stop] $model_timed $model_stop $phases
}

if {[llength $pwl_pulses]} {
    finish_run seqtb_pwl $pwl_channel
    check_run pwl [read_vcd seqtb_pwl $pwl_stop] $pwl_timed $pwl_stop {}
}

# ---------------------------------------------------------------------------
# Reset test in Icarus
# ---------------------------------------------------------------------------

set bench [file join $root tests/wq_seq_reset_tb.sv]
if {[catch {exec iverilog -g2012 -o reset_tb.vvp -s wq_seq_reset_tb $bench \
        [lindex $sources 0] 2>@1} message]} {
    fail_run "iverilog failed: $message"
}
if {[catch {exec vvp -n reset_tb.vvp 2>@1} output]} {
    fail_run "vvp failed: $output"
}
set channel [open reset_tb.log w]
puts $channel $output
close $channel
if {![regexp -line {^reset test: ([0-9]+) samples, ([0-9]+) unknown$} $output -> samples unknowns]
        || $samples == 0} {
    fail_run "the reset test printed no result (see reset_tb.log)"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set channel [open seqtb_report.txt w]
puts $channel [join $report \n]
close $channel

puts "cases = [llength [lsort -unique [lmap pulse $pulses {dict get $pulse name}]]]"
puts "checks = $checks"
puts "failures = $failures"
puts "reset_samples = $samples"
puts "reset_unknowns = $unknowns"
