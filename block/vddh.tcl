set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]
set via [$tech findVia Via2_YX]
set metal3 [$tech findLayer Metal3]
set net [$block findNet VDDH]
if {$via eq "NULL" || $net eq "NULL"} {
  error "no Via2_YX in the technology or no VDDH net in the block"
}
set wire [lindex [$net getSWires] 0]

# STRIPES
set stripes {}
foreach swire [$net getSWires] {
  foreach box [$swire getWires] {
    if {![$box isVia] && [$box getTechLayer] eq $metal3} {
      lappend stripes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
}

# BARS
# pdngen does not connect a stripe to a standard cell's pin, so a pair of Via2 cuts joins each
# shifter's Metal2 VDDH bar to the VDDH stripe that crosses it.
set joined 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "lift_shift_mirror_1"} {
    continue
  }
  set iterm [$inst findITerm VDDH]
  set box [$iterm getBBox]
  set bars [list [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]]
  set crossed 0
  foreach bar $bars {
    lassign $bar bx1 by1 bx2 by2
    foreach stripe $stripes {
      lassign $stripe sx1 sy1 sx2 sy2
      if {$sx1 > $bx1 || $sx2 < $bx2 || $sy1 < $by1 || $sy2 > $by2} {
        continue
      }
      set x [expr {($bx1 + $bx2) / 2}]
      set y [expr {($sy1 + $sy2) / 2}]
      set half [expr {round(0.205 * $dbu)}]
      odb::dbSBox_create $wire $via $x [expr {$y - $half}] STRIPE
      odb::dbSBox_create $wire $via $x [expr {$y + $half}] STRIPE
      incr crossed
    }
  }
  if {$crossed != 1} {
    error "[$inst getName]: its VDDH bar is crossed by $crossed VDDH stripes, not one"
  }
  incr joined
}
puts "VDDH: Via2 pairs join $joined shifter bars to their stripes"
