# Block proof constraints. BLOCK_CLOCK_PERIOD (ns) may override the stated clock.
set clk_period 10.0
if {[info exists ::env(BLOCK_CLOCK_PERIOD)]} { set clk_period $::env(BLOCK_CLOCK_PERIOD) }
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
