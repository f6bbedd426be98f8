# ----------------------------------------------------------------------
# keep_netlist.tcl     Keep every cell and net of the gate netlist
# ----------------------------------------------------------------------
# Set here and not before the floorplan, because global_connect skips
# the supply pins of dont_touch instances.
set cells [get_cells *]
set nets  [get_nets *]
if {[llength $cells] == 0 || [llength $nets] == 0} {
    error "no cells or nets in the placed netlist"
}
set_dont_touch $cells
set_dont_touch $nets
puts "dont_touch on [llength $cells] cells and [llength $nets] nets"
