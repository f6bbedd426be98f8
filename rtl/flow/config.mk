# ----------------------------------------------------------------------
# config.mk            ORFS design configuration of the decoder
# ----------------------------------------------------------------------
export DESIGN_NAME         = decoder
export DESIGN_NICKNAME     = decoder
export PLATFORM            = ihp-sg13g2

export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/decoder.sv
export SDC_FILE            = $(PROJECT_ROOT)/rtl/flow/decoder.sdc
export SYNTH_HDL_FRONTEND  = slang
export CORNERS             = slow fast

# ---- Floorplan ---------------------------------------------------------
export DIE_AREA            = 0 0 120 120
export CORE_AREA           = 20 20 100 100
export PLACE_DENSITY       = 0.60

# Timing-driven global placement removes buffers and would delete the
# hand-instantiated line drivers, so they are marked dont_touch first.
export PRE_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/rtl/flow/keep_drivers.tcl
