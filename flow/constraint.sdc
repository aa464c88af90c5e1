# ==============================================================================
# constraint.sdc : 320 MHz clock of the sequencer
# ==============================================================================

current_design lysca_sequencer

set clock_period 3.125
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The outputs drive the first stages of lysca_drivers (about 15 fF with wiring)
# and nothing samples them with this clock. Each must settle within the output
# budget after its own launching edge, rising or falling, so the output delay
# is referred to both edges, half a period minus the budget (a negative value).
# Only the late check applies, because the analog stage sets no hold time.

set output_budget [expr {0.8 * $clock_period}]
set output_delay  [expr {$clock_period / 2 - $output_budget}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.015 [all_outputs]
set_output_delay -max $output_delay -clock clk [all_outputs]
set_output_delay -max $output_delay -clock clk -clock_fall -add_delay [all_outputs]

# rst_n is an asynchronous reset, released while the clock runs.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
