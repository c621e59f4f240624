array set scolt_def_orient {R0 N MY FN MX FS R180 S R90 W MXR90 FW R270 E MYR90 FE}

proc scolt_signal_pins {master} {
  set pins {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend pins $mterm
    }
  }
  return $pins
}

# access points held in the block, per master pin
proc scolt_access_counts {block} {
  set counts [dict create]
  foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin ne "NULL"} {
      dict incr counts $mpin
    }
  }
  return $counts
}

# Writes, per master, the placed orientations, the signal pins and the number of access points that the router
# found for each pin in each pin access class (master, orientation and track offset).
# dbMPin getPinAccess and dbITerm getAccessPoints return bare SWIG pointers in 26Q2, and getPrefAccessPoints holds
# only the chosen point, so each class is counted by clearing it with dbMaster clearPinAccess and taking the
# difference. That destroys the access points, so this must come after write_db.
proc scolt_write_access {path} {
  global scolt_def_orient
  set block [ord::get_db_block]
  set placed [dict create]
  set classes [dict create]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set orient [$inst getOrient]
    set orient [expr {[info exists scolt_def_orient($orient)] ? $scolt_def_orient($orient) : $orient}]
    dict incr placed "[$master getName] $orient"
    dict set classes $master "[$inst getPinAccessIdx] $orient" 1
  }

  set lines [list {[design]} "instances [llength [$block getInsts]]" "rows [llength [$block getRows]]" {[placed]}]
  foreach key [lsort [dict keys $placed]] {
    lappend lines "$key [dict get $placed $key]"
  }
  lappend lines {[pins]}
  foreach master [lsort -command scolt_compare_names [dict keys $classes]] {
    foreach mterm [scolt_signal_pins $master] {
      lappend lines "[$master getName] [$mterm getName]"
    }
  }

  lappend lines {[access]}
  foreach master [lsort -command scolt_compare_names [dict keys $classes]] {
    set pins [scolt_signal_pins $master]
    if {$pins eq ""} {
      continue
    }
    # an instance that the router never analysed has class -1 and counts as no access point
    set found [dict create]
    foreach class [lsort -unique [lmap key [dict keys [dict get $classes $master]] {lindex $key 0}]] {
      if {$class < 0} {
        continue
      }
      set before [scolt_access_counts $block]
      $master clearPinAccess $class
      set after [scolt_access_counts $block]
      foreach mterm $pins {
        set number 0
        foreach mpin [$mterm getMPins] {
          set had [expr {[dict exists $before $mpin] ? [dict get $before $mpin] : 0}]
          set left [expr {[dict exists $after $mpin] ? [dict get $after $mpin] : 0}]
          incr number [expr {$had - $left}]
        }
        dict set found $class $mterm $number
      }
    }
    foreach key [lsort -dictionary [dict keys [dict get $classes $master]]] {
      lassign $key class orient
      foreach mterm $pins {
        set number [expr {[dict exists $found $class $mterm] ? [dict get $found $class $mterm] : 0}]
        lappend lines "[$master getName] [$mterm getName] $orient $class $number"
      }
    }
  }

  set file [open $path w]
  puts $file [join $lines "\n"]
  close $file
}

proc scolt_compare_names {first second} {
  return [string compare [$first getName] [$second getName]]
}
