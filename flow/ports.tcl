# TRACK DRIVER
set track_driver [get_cells -of_objects [get_pins -of_objects [get_nets track] -filter "direction == output"]]
if {[llength $track_driver] != 1} {
  error "ports.tcl: no single driver of track"
}
replace_cell $track_driver sky130_fd_sc_hd__buf_2
puts "ports.tcl: [get_full_name $track_driver] on track is buf_2"
