# moltap logic constraints

current_design moltap_logic

# clock
set clk_period 10.0
create_clock -name CLK_LOGIC -period $clk_period [get_ports CLK_LOGIC]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# Every input and output gets a fifth of the period outside the block, counted from CLK_LOGIC at its
# port. Most inputs are asynchronous and enter through moltap_sync, so this budget only keeps their
# paths to the first stage short and timed.
set inputs [all_inputs -no_clocks]
set_input_delay -clock CLK_LOGIC -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock CLK_LOGIC -min 0.0 $inputs
set_output_delay -clock CLK_LOGIC -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK_LOGIC -min 0.0 [all_outputs]
