foreach name {SCOLT_TEMPLATE_TCL SCOLT_TECH_LEF SCOLT_LEF_DIR SCOLT_NETLIST SCOLT_CELLS SCOLT_OUT SCOLT_THREADS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    error "environment variable $name is not set"
  }
}
set out $env(SCOLT_OUT)
file mkdir $out
foreach name {chain.odb chain.def drc.rpt access.txt} {
  file delete [file join $out $name]
}

source $env(SCOLT_TEMPLATE_TCL)
source [file join [file dirname [info script]] floorplan.tcl]
source [file join [file dirname [info script]] access.tcl]
set_thread_count $env(SCOLT_THREADS)

# views
read_lef $env(SCOLT_TECH_LEF)
foreach lef [list scolt_site {*}[lsort -unique [list {*}$env(SCOLT_CELLS) $scolt_tap_cell]]] {
  read_lef [file join $env(SCOLT_LEF_DIR) $lef.lef]
}
read_verilog $env(SCOLT_NETLIST)
link_design chain

# floorplan
scolt_floorplan 9 100
scolt_tracks
scolt_taps
scolt_supplies
place_pins -hor_layers Metal3 -ver_layers Metal2

# Each cell must be routed in all four orientations. The rows give R0 and MX, and a cell that has only one of the two
# mirror images in a row of either kind has one instance flipped in its place, which keeps the placement legal.
proc scolt_flip_for_orientations {} {
  set found [dict create]
  foreach inst [lsort -command scolt_compare_names [[ord::get_db_block] getInsts]] {
    dict lappend found "[[$inst getMaster] getName] [$inst getOrient]" $inst
  }
  set masters [lsort -unique [lmap key [dict keys $found] {lindex $key 0}]]
  foreach master $masters {
    foreach {first second} {R0 MY MY R0 MX R180 R180 MX} {
      set have [expr {[dict exists $found "$master $first"] ? [dict get $found "$master $first"] : {}}]
      if {[llength $have] > 1 && ![dict exists $found "$master $second"]} {
        set inst [lindex $have 0]
        set corner [$inst getLocation]
        $inst setOrient $second
        $inst setLocation {*}$corner
        dict set found "$master $first" [lrange $have 1 end]
        dict set found "$master $second" [list $inst]
        puts "flipped [$inst getName] ($master) from $first to $second"
      }
    }
  }
}

# placement
global_placement
detailed_placement
optimize_mirroring
scolt_flip_for_orientations
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed 42 -output_drc [file join $out drc.rpt]

write_db [file join $out chain.odb]
write_def [file join $out chain.def]
scolt_write_access [file join $out access.txt]
