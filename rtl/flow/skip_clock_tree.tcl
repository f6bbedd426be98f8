# ----------------------------------------------------------------------
# skip_clock_tree.tcl  Clock port drives the five flops directly
# ----------------------------------------------------------------------
# The stock tree puts three buffers and a dummy load on a net of five
# sinks, and none of them is in the simulated netlist. The net is skipped
# and left to the router.
set_cts_config -skip_nets clk
