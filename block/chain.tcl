foreach name {SCOLT_TEMPLATE_TCL SCOLT_TECH_LEF SCOLT_LEF_DIR SCOLT_NETLIST SCOLT_OUT SCOLT_THREADS} {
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
foreach lef [list scolt_site inv_x1 dff_x1 $scolt_tap_cell] {
  read_lef [file join $env(SCOLT_LEF_DIR) $lef.lef]
}
read_verilog $env(SCOLT_NETLIST)
link_design chain

# floorplan
scolt_floorplan 5 110
scolt_tracks
scolt_taps
scolt_supplies
place_pins -hor_layers Metal3 -ver_layers Metal2

# placement
# optimize_mirroring flips cells, so that every orientation of inv_x1 and dff_x1 is placed and routed
global_placement
detailed_placement
optimize_mirroring
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed 42 -output_drc [file join $out drc.rpt]

write_db [file join $out chain.odb]
write_def [file join $out chain.def]
scolt_write_access [file join $out access.txt]
