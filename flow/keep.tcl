# DELAY CELLS
# The delay cells on dn[7:1] are hold margin that STA before clock tree synthesis cannot
# see, so timing repair would take them out as buffers.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "dn_delay*" [$inst getName]]} {
    $inst setDoNotTouch 1
    incr kept
  }
}
if {$kept != 7} {
  error "keep.tcl: found $kept delay cells on dn\[7:1\], not 7"
}
puts "keep.tcl: $kept delay cells kept"
