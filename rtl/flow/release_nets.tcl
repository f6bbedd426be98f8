# ----------------------------------------------------------------------
# release_nets.tcl     Free the signal nets for antenna diodes
# ----------------------------------------------------------------------
# Antenna repair must connect diodes to the nets, which dont_touch would
# refuse. The repair steps that could buffer a net are off from here on.
unset_dont_touch [get_nets *]
