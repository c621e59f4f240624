# the scolt_* variables come from build/block/template.tcl, which must be sourced first

proc scolt_units {} {
  return [[ord::get_db_tech] getDbUnitsPerMicron]
}

proc scolt_dbu {microns} {
  return [expr {round($microns * [scolt_units])}]
}

proc scolt_microns {dbu} {
  return [format %.4f [expr {double($dbu) / [scolt_units]}]]
}

# rows and die
# The core starts one row height above the die's lower edge and a whole number of sites in from its left edge, so
# row edges lie on whole multiples of the row height and sites on whole multiples of the site width from the origin.
proc scolt_floorplan {rows sites} {
  global scolt_site_name scolt_site_width scolt_row_height
  set site [scolt_dbu $scolt_site_width]
  set height [scolt_dbu $scolt_row_height]
  set margin_x [expr {int(ceil(double($height) / $site)) * $site}]
  set core_x1 [expr {$margin_x + $sites * $site}]
  set core_y1 [expr {$height + $rows * $height}]
  set die [list 0 0 [scolt_microns [expr {$core_x1 + $margin_x}]] [scolt_microns [expr {$core_y1 + $height}]]]
  set core [list [scolt_microns $margin_x] [scolt_microns $height] [scolt_microns $core_x1] [scolt_microns $core_y1]]
  initialize_floorplan -site $scolt_site_name -die_area $die -core_area $core
  scolt_check_rows $rows $sites
}

proc scolt_check_rows {rows sites} {
  global scolt_row_height scolt_site_width
  set height [scolt_dbu $scolt_row_height]
  set found [lsort -command scolt_compare_rows [[ord::get_db_block] getRows]]
  if {[llength $found] != $rows} {
    error "floorplan has [llength $found] rows, not $rows"
  }
  lassign [[lindex $found 0] getOrigin] left bottom
  if {$left % [scolt_dbu $scolt_site_width] != 0} {
    error "row [[lindex $found 0] getName] starts at x [scolt_microns $left], not a whole number of sites from the origin"
  }
  set index 0
  foreach row $found {
    lassign [$row getOrigin] x y
    set orient [$row getOrient]
    set expected [expr {$index % 2 ? "MX" : "R0"}]
    if {$y % $height != 0} {
      error "row [$row getName] starts at y [scolt_microns $y], not a whole multiple of the row height"
    }
    if {$x != $left || $y != $bottom + $index * $height} {
      error "row [$row getName] starts at ([scolt_microns $x], [scolt_microns $y]), not straight above the row below"
    }
    if {$orient ne $expected} {
      error "row [$row getName] is $orient, not $expected, so rows do not flip alternately"
    }
    if {[$row getSiteCount] != $sites} {
      error "row [$row getName] has [$row getSiteCount] sites, not $sites"
    }
    incr index
  }
}

proc scolt_compare_rows {first second} {
  return [expr {[lindex [$first getOrigin] 1] - [lindex [$second getOrigin] 1]}]
}

# routing tracks
# Metal1 to Metal5 take the Metal2 pitch across and the Metal1 track pitch up, from the origin, so that every Via1
# landing that a cell offers sits on a Metal2 track in every orientation. The top metals keep the kit's pitches.
proc scolt_tracks {} {
  global scolt_metal2_pitch scolt_track_pitch
  foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $scolt_metal2_pitch -y_offset 0 -y_pitch $scolt_track_pitch
  }
  foreach layer {TopMetal1 TopMetal2} {
    make_tracks $layer
  }
}

# well taps
# tapcell staggers its taps as if neighbouring rows shared wells, so it is given half the largest tap spacing. The tap
# cell also serves as the end cap, because without one tapcell leaves the row ends open.
proc scolt_taps {} {
  global scolt_tap_cell scolt_tap_distance
  tapcell -distance $scolt_tap_distance -tapcell_master $scolt_tap_cell -endcap_master $scolt_tap_cell
  scolt_check_taps
}

# Every row must start and end with a tap and hold taps at most tap_max_spacing apart, centre to centre, because
# no well crosses a row edge and a neighbouring row's taps do not count.
proc scolt_check_taps {} {
  global scolt_tap_cell scolt_tap_max_spacing
  set block [ord::get_db_block]
  set limit [scolt_dbu $scolt_tap_max_spacing]
  foreach row [$block getRows] {
    set box [$row getBBox]
    set centres {}
    set first ""
    set last ""
    foreach inst [$block getInsts] {
      if {[[$inst getMaster] getName] ne $scolt_tap_cell} {
        continue
      }
      set tap [$inst getBBox]
      if {[$tap yMin] != [$box yMin]} {
        continue
      }
      lappend centres [expr {([$tap xMin] + [$tap xMax]) / 2}]
      if {[$tap xMin] == [$box xMin]} {
        set first [$inst getName]
      }
      if {[$tap xMax] == [$box xMax]} {
        set last [$inst getName]
      }
    }
    if {$first eq "" || $last eq ""} {
      error "row [$row getName] does not have $scolt_tap_cell at both ends"
    }
    set centres [lsort -integer $centres]
    foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
      if {$right - $left > $limit} {
        error "row [$row getName] has taps [scolt_microns [expr {$right - $left}]] um apart, more than\
          $scolt_tap_max_spacing um"
      }
    }
  }
}

# supply nets
proc scolt_supplies {} {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
}
