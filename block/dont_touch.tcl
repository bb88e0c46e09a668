# ----------------------------------------------------------------------------
# dont_touch.tcl    Slice instances kept through the flow
# ----------------------------------------------------------------------------

# Floorplan and timing-driven placement run remove_buffers and resizing,
# which would delete the Y = A slices or swap one slice for another.
set slices [get_cells -hierarchical u_*]
if {[llength $slices] != 10} {
    error "expected 10 slice instances, found [llength $slices]"
}

# Global connections skip dont_touch instances, so the slices' supply pins
# are joined to the grid's nets first.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $slices
puts "dont_touch on [llength $slices] slice instances"
