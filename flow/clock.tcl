# CLOCK TREE
# Three sinks need no more than the root buffer, but CTS always adds a level of leaf
# buffers below it. Each leaf's sinks are moved onto the root's net and the leaf is
# deleted, which saves about 4 uW at 64 MHz.
set block [ord::get_db_block]
set leaves 0
foreach inst [$block getInsts] {
  if {![string match clkbuf_1_*_f_clk [$inst getName]]} {
    continue
  }
  set root_net [[$inst findITerm A] getNet]
  set leaf_net [[$inst findITerm X] getNet]
  if {[llength [$leaf_net getBTerms]] != 0} {
    error "clock.tcl: [$inst getName] drives a port"
  }
  foreach iterm [$leaf_net getITerms] {
    if {[$iterm getInst] ne $inst} {
      $iterm disconnect
      $iterm connect $root_net
    }
  }
  odb::dbInst_destroy $inst
  odb::dbNet_destroy $leaf_net
  incr leaves
}
if {$leaves == 0} {
  error "clock.tcl: no leaf clock buffers below the root"
}
puts "clock.tcl: removed $leaves leaf clock buffers"
