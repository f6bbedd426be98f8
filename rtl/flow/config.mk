# ----------------------------------------------------------------------
# config.mk            ORFS design configuration of the decoder
# ----------------------------------------------------------------------
export DESIGN_NAME         = decoder
export DESIGN_NICKNAME     = decoder
export PLATFORM            = ihp-sg13g2

# The flow places the gate netlist of rtl/synth.tcl, which the transistor
# benches simulate, and does not synthesise the RTL again.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/decoder/decoder.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(PROJECT_ROOT)/rtl/flow/decoder.sdc
export CORNERS             = slow fast

# ---- Floorplan ---------------------------------------------------------
export DIE_AREA            = 0 0 120 120
export CORE_AREA           = 20 20 100 100
export PLACE_DENSITY       = 0.60

# ---- Netlist kept ------------------------------------------------------
# The repair steps that have a switch are off, and the others find every
# cell and net dont_touch from global placement on. The floorplan's setup
# repair runs before that mark and has no switch, so a setup margin of
# -5 ns, a whole period, leaves it nothing to repair. The flow bench fails
# if a cell changes all the same.
export SETUP_SLACK_MARGIN      = -5
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_GLOBAL_PLACE_TCL    = $(PROJECT_ROOT)/rtl/flow/keep_netlist.tcl
export PRE_CTS_TCL             = $(PROJECT_ROOT)/rtl/flow/skip_clock_tree.tcl
export PRE_GLOBAL_ROUTE_TCL    = $(PROJECT_ROOT)/rtl/flow/release_nets.tcl
