# REPAIR
# The resizer stops with RSZ-0022 when the library has no buffer, and lift_buf_2 is not drawn
# yet, so its repair steps are left out.
proc repair_design_helper {} {
  puts "repair_design left out: the library has no buffer"
}
proc repair_timing_helper {args} {
  puts "repair_timing left out: the library has no buffer"
}
proc clock_tree_synthesis {args} {
  puts "clock_tree_synthesis left out: the block has no clock, and the library no buffer"
}
