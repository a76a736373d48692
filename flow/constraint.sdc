# ==============================================================================
# constraint.sdc   clock, ports and derates of the FA sequencer
# ==============================================================================

current_design fa_sequencer

set period    12.5
set io_share  0.2
set io_hold   0.5
set drive     sky130_fd_sc_hd__buf_4
set load_pf   0.01

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell $drive -pin X $inputs
set_driving_cell -lib_cell $drive -pin X [get_ports clk]
set_load $load_pf $outputs

set_input_delay  -clock clk -max [expr {$period * $io_share}] $inputs
set_input_delay  -clock clk -min $io_hold                     $inputs
set_output_delay -clock clk -max [expr {$period * $io_share}] $outputs
set_output_delay -clock clk -min 0                            $outputs

# rst_n is asynchronous and reaches only the two-stage reset synchroniser, so
# its removal check is dropped and its recovery path keeps one period as bound.
set_false_path -hold -from [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
