# Constraints of the sequencer, wq_seq
source /opt/signoff/sdc.tcl

# Register clock pins on a net, also behind buffers (the clock tree's)
proc clock_pins_behind {net} {
    set found {}
    set nets [list $net]
    while {[llength $nets]} {
        set nets [lassign $nets net]
        foreach pin [get_pins -of_objects $net -filter "direction == input"] {
            set cell [get_cells -of_objects $pin]
            if {[get_property $pin is_register_clock]} {
                lappend found $pin
            } elseif {[get_property [get_property $cell liberty_cell] is_buffer]} {
                lappend nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
            }
        }
    }
    return $found
}

# Clocks
create_clock -name refclk -period 25.0 [get_ports refclk]
set_clock_uncertainty -setup 0.25 [get_clocks refclk]
set_clock_uncertainty -hold 0.05 [get_clocks refclk]

# amp_ok clocks one register and also enters the capture logic as data. A
# clock on the port would run through that logic, and the tree builder then
# buffers it as a clock network, so the clock is defined on the register's
# clock pin. amp_ok rises once a wake, so the period is nominal.
set amp_ok_sinks [clock_pins_behind [get_nets amp_ok]]
if {![llength $amp_ok_sinks]} {
    error "wq_seq.sdc: no register is clocked by amp_ok"
}
create_clock -name amp_ok -period 25.0 $amp_ok_sinks

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on-chip variation, early and late, on cell and net delays
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Outputs of the refclk registers, counted from the mean clock arrival. No
# input is synchronous to refclk, so there is no input delay.
set outside [at_mean_arrival refclk]
set registered [get_ports {buf_en ready fault}]
set_output_delay {*}$outside -max 10.0 $registered
set_output_delay {*}$outside -min 0.0 $registered

# amp_ok is asynchronous to refclk. The register it clocks and the port itself
# both feed the refclk registers, which may take them at any phase, so these
# paths keep only a bound on their own delay and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks amp_ok] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks amp_ok] -to [get_clocks refclk]
set_max_delay 5.0 -from [get_ports amp_ok] -to [get_clocks refclk]

# enable clears every register at once and is released asynchronously to both
# clocks. It has no input delay, so no recovery or removal check. Its paths to
# the clear pins and to bias_en keep only a bound.
set_max_delay 5.0 -from [get_ports enable]
