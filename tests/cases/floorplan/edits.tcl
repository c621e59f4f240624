# rows from the bottom up
proc case_rows {} {
  return [lsort -command scolt_compare_rows [[ord::get_db_block] getRows]]
}

proc case_replace_row {index dy orient sites} {
  set row [lindex [case_rows] $index]
  set name [$row getName]
  set site [$row getSite]
  set spacing [$row getSpacing]
  lassign [$row getOrigin] x y
  odb::dbRow_destroy $row
  odb::dbRow_create [ord::get_db_block] $name $site $x [expr {$y + $dy}] $orient HORIZONTAL $sites $spacing
}

proc case_shift_row {index dx dy} {
  set row [lindex [case_rows] $index]
  set name [$row getName]
  set site [$row getSite]
  set spacing [$row getSpacing]
  set orient [$row getOrient]
  set sites [$row getSiteCount]
  lassign [$row getOrigin] x y
  odb::dbRow_destroy $row
  odb::dbRow_create [ord::get_db_block] $name $site [expr {$x + $dx}] [expr {$y + $dy}] $orient HORIZONTAL $sites $spacing
}

proc case_drop_row {index} {
  odb::dbRow_destroy [lindex [case_rows] $index]
}

# {centre instance} of each tap in a row, left to right
proc case_taps {index} {
  global scolt_tap_cell
  set box [[lindex [case_rows] $index] getBBox]
  set taps {}
  foreach inst [[ord::get_db_block] getInsts] {
    set tap [$inst getBBox]
    if {[[$inst getMaster] getName] eq $scolt_tap_cell && [$tap yMin] == [$box yMin]} {
      lappend taps [list [expr {([$tap xMin] + [$tap xMax]) / 2}] $inst]
    }
  }
  return [lsort -integer -index 0 $taps]
}

# tapcell locks its taps
proc case_move_tap {inst dx} {
  set status [$inst getPlacementStatus]
  set box [$inst getBBox]
  $inst setPlacementStatus PLACED
  $inst setLocation [expr {[$box xMin] + $dx}] [$box yMin]
  $inst setPlacementStatus $status
}

# one tap left between the end taps, GAP dbu from the left one, centre to centre
proc case_tap_gap {index gap} {
  set taps [case_taps $index]
  foreach entry [lrange $taps 2 end-1] {
    odb::dbInst_destroy [lindex $entry 1]
  }
  lassign [lindex $taps 1] centre inst
  case_move_tap $inst [expr {[lindex $taps 0 0] + $gap - $centre}]
}

proc case_end_tap {index side} {
  return [lindex [case_taps $index] [expr {$side eq "left" ? 0 : "end"}] 1]
}

proc case_drop_end_tap {index side} {
  odb::dbInst_destroy [case_end_tap $index $side]
}

# the end tap one site in from its end
proc case_move_end_tap_in {index side} {
  set site [[[lindex [case_rows] $index] getSite] getWidth]
  case_move_tap [case_end_tap $index $side] [expr {$side eq "left" ? $site : -$site}]
}

proc case_report_gaps {} {
  set index 0
  foreach row [case_rows] {
    set centres [lmap entry [case_taps $index] {lindex $entry 0}]
    set gaps [lmap left [lrange $centres 0 end-1] right [lrange $centres 1 end] {expr {$right - $left}}]
    puts "tap gaps [$row getName] $gaps"
    incr index
  }
}
