# Ripple clock inverters kept

# Keep the resizer from cloning or replacing the inverters that carry the ripple clocks.
# repair_clock_inverters, ahead of the clock tree, clones every clock inverter and deletes the
# original, which leaves the generated clocks on deleted pins and crashes the tree builder.
set inverters [get_cells -hierarchical *.clock_inverter]
if {[llength $inverters] != 24} {
  error "found [llength $inverters] ripple clock inverters, not 24"
}
set_dont_touch $inverters
