# Constraints of the insdbl self-test logic
source /opt/signoff/sdc.tcl

# Clocks at their fastest
create_clock -name clk_in8 -period 12.12 [get_ports clk_in8]
create_clock -name clk_out8 -period 6.06 [get_ports clk_out8]
create_clock -name tck -period 50.0 [get_ports tck]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The prescalers and the tester's buffer are modelled as a small standard-cell buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The three clocks are asynchronous to each other. Each crossing below gets a max delay without clock
# latency and no hold check, in place of set_clock_groups, because OpenSTA lets a clock group override
# set_max_delay and the crossings would then have no bound at all.

# Synchroniser inputs
# window and done_in come straight from flops. Each must reach its first stage within one period of the
# faster clock of the pair.
set_max_delay -ignore_clock_latency 6.06 -from [get_clocks clk_in8] -to [get_pins {win_o1$*/D}]
set_false_path -hold -from [get_clocks clk_in8] -to [get_pins {win_o1$*/D}]
set_max_delay -ignore_clock_latency 12.12 -from [get_clocks clk_in8] -to [get_pins {done_t1$*/D}]
set_false_path -hold -from [get_clocks clk_in8] -to [get_pins {done_t1$*/D}]

# test_en clears every register
# At its release every register's D equals its cleared value except in en_i1 and en_t1, whose D is tied
# high and which are the first stages of the enable's synchronisers. So the release needs no recovery or
# removal timing against any clock, only a bound that keeps its arrival close on all 21 registers.
set_max_delay -ignore_clock_latency 3.0 -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]

# Slow pins, read by the tester on tck
set outside [at_mean_arrival tck]
set_output_delay {*}$outside -max 25.0 [get_ports {done fail count[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {done fail count[*]}]

# count crosses from clk_out8 to tck as held data
# It stops at most 3 clk_out8 cycles (22.2 ns at 135 MHz) after the window closes, and the tck edge that
# loads fail from it comes a full tck period (50 ns) after done_in, so it is frozen 27.8 ns before it is
# read. Its paths into fail and out of its pins get 27 ns, which leaves 0.8 ns for the clock latencies
# that the bound ignores, and no hold check.
set_max_delay -ignore_clock_latency 27.0 -from [get_cells {count[*]$*}] -to [get_clocks tck]
set_false_path -hold -from [get_cells {count[*]$*}] -to [get_clocks tck]
