# ----------------------------------------------------------------------
# keep_drivers.tcl     Keep the hand-placed line drivers
# ----------------------------------------------------------------------
# Set here and not before the floorplan, because global_connect skips
# the supply pins of dont_touch instances.
set drivers [get_cells -hierarchical -filter "ref_name == sg13g2_buf_4"]
if {[llength $drivers] == 0} {
    error "no sg13g2_buf_4 line drivers in the placed netlist"
}
set_dont_touch $drivers
puts "dont_touch on [llength $drivers] sg13g2_buf_4 drivers"
