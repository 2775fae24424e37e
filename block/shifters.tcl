proc row_y {number} {
  set origins {}
  foreach row [[ord::get_db_block] getRows] {
    lappend origins [lindex [$row getOrigin] 1]
  }
  return [lindex [lsort -integer $origins] $number]
}

proc fix {name x row orient} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL"} {
    error "no instance $name in the block"
  }
  $inst setOrient $orient
  $inst setLocation $x [row_y $row]
  $inst setPlacementStatus FIRM
}

set block [ord::get_db_block]
set site [expr {round(0.48 * [$block getDbUnitsPerMicron])}]
set column [expr {[lindex [[lindex [$block getRows] 0] getOrigin] 0] + 31 * $site}]

# SHIFTERS
# Shifters go in one column on even rows and are fixed, because the detailed placer does not
# match a double-height cell's rails to its row. A shifter in MY stands two sites to the left
# of one in R0, so that all VDDH bars share one x.
fix lift_xor $column 0 R0
fix lift_mux $column 2 R0
fix lift_c $column 4 R0
fix lift_id [expr {$column - 2 * $site}] 6 MY

# TAPS AT THE VDDL ENDS
# A tap against a shifter's VDDL end with a row cell above it in the flipped row is a corner
# where three cells meet, which pairwise abutment does not see. The R0 shifter's VDDL end is
# its left side, the MY shifter's its right side.
odb::dbInst_create $block [[ord::get_db] findMaster lift_tap] corner_tap_r0
odb::dbInst_create $block [[ord::get_db] findMaster lift_tap] corner_tap_my
fix corner_tap_r0 [expr {$column - 2 * $site}] 0 R0
fix tie [expr {$column - 4 * $site}] 1 MX
fix corner_tap_my [expr {$column + 17 * $site}] 6 R0
fix c_out [expr {$column + 17 * $site}] 7 MX

# SHIFTER OUTPUTS
# A shifter is X = A to the resizer, so its output net is kept from buffer removal and from
# port buffering.
set shifters [get_cells -filter "ref_name == lift_shift_mirror_1"]
if {[llength $shifters] == 0} {
  error "the block has no lift_shift_mirror_1"
}
set_dont_touch [get_nets -of_objects [get_pins -of_objects $shifters -filter "direction == output"]]
