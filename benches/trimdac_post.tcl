# Trim DAC: range, mean step, least step and step error of the I - Q coupling current
source [file join [file dirname [info script]] post_common.tcl]

set table [read_table trimdac.txt {code i_tank_i i_tank_q}]
set codes [dict get $table code]
set difference [lmap i_tank_i [dict get $table i_tank_i] i_tank_q [dict get $table i_tank_q] {
    expr {$i_tank_i - $i_tank_q}
}]
set steps [sweep_steps $codes $difference -64 63]

# code -64 is the first row, so code 0 is row 64
set untrimmed [lindex $difference 64]
figure trim_top_ua [expr {1e6 * abs([lindex $difference end] - $untrimmed)}]
figure trim_bottom_ua [expr {1e6 * abs([lindex $difference 0] - $untrimmed)}]

# The mean step keeps its sign, which is positive when a positive code raises the
# I pair's current. The least step is in mean steps, so it can't show a sweep
# that runs the wrong way as a whole.
figure mean_step_ua [expr {1e6 * [mean_step $steps]}]
figure least_step_lsb [least_step $steps]
figure dnl_lsb [largest_step_error $steps]
