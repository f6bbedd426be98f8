# ----------------------------------------------------------------------
# decoder.sdc          Decoder timing constraints at 200 MHz
# ----------------------------------------------------------------------
current_design decoder

set clk_period  5.0
set clk_io_pct  0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

# ---- Derate ------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
