# ----------------------------------------------------------------------
# decoder.sdc          Decoder timing budget on the modulator clock
# ----------------------------------------------------------------------
current_design decoder

# ---- Clock -------------------------------------------------------------
# The clock pin is CLKB, which rises at the falling edge of the modulator
# clock, half a period after the comparators sample.
set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]

# ---- Inputs ------------------------------------------------------------
# The comparator outputs settle 1.0 ns after the modulator clock rises.
set comparator_delay 3.5

# The reset is released in the middle of a CLKB high phase, 1.25 ns after
# a register edge. It is timed rather than made a false path, so that
# recovery and removal at the five flops are still checked.
set reset_delay      1.25

set_input_delay $comparator_delay -clock clk [get_ports {comp[*]}]
set_input_delay $reset_delay      -clock clk [get_ports rst_n]

# ---- Outputs -----------------------------------------------------------
# The matrix needs the selects 0.7 ns and the DACs their bits 0.6 ns
# after the register edge. DOUT goes to the pads.
set select_delay     4.3
set dac_delay        4.4
set pad_delay        1.0

set_output_delay $select_delay -clock clk [get_ports {sel[*] selb[*]}]
set_output_delay $dac_delay    -clock clk [get_ports {dac[*]}]
set_output_delay $pad_delay    -clock clk [get_ports {dout[*]}]

# ---- Port loads --------------------------------------------------------
# Estimated wire of the top level plus the gates behind each pin: two
# matrix NMOS on a select (26 fF), two matrix PMOS on its complement
# (45 fF), two DAC receivers on a DAC bit (17 fF), at typ from .ac.
set_load 0.036 [get_ports {sel[*]}]
set_load 0.055 [get_ports {selb[*]}]
set_load 0.057 [get_ports {dac[*]}]
set_load 0.030 [get_ports {dout[*]}]

# ---- Derate ------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
