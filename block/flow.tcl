foreach name {SCOLT_TEMPLATE_TCL SCOLT_TECH_LEF SCOLT_LEF_DIR SCOLT_CELLS SCOLT_CORNERS SCOLT_LIB_DIR SCOLT_NETLIST
  SCOLT_DESIGN SCOLT_ROWS SCOLT_SITES SCOLT_PERIOD_NS SCOLT_INPUT_SLEW_NS SCOLT_LOAD_PF SCOLT_RCX_RULES SCOLT_OUT
  SCOLT_THREADS SCOLT_DATA_ACTIVITY SCOLT_DATA_DUTY} {
  if {![info exists env($name)] || $env($name) eq ""} {
    error "environment variable $name is not set"
  }
}
set design $env(SCOLT_DESIGN)
set out $env(SCOLT_OUT)
set corners $env(SCOLT_CORNERS)
set typical [lindex $corners 0]
file mkdir $out
foreach name [list $design.odb $design.def $design.v $design.spef drc.rpt nets.rpt constraints.txt \
  power_grid_VSS.rpt power_grid_VDD.rpt power_grid_VDDH.rpt] {
  file delete [file join $out $name]
}
foreach name [glob -nocomplain -directory $out sta_*.rpt power_*.rpt] {
  file delete $name
}

source $env(SCOLT_TEMPLATE_TCL)
source [file join [file dirname [info script]] floorplan.tcl]
set_thread_count $env(SCOLT_THREADS)

# views; the first corner is the typical one
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner [file join $env(SCOLT_LIB_DIR) scolt_$corner.lib]
}
read_lef $env(SCOLT_TECH_LEF)
read_lef [file join $env(SCOLT_LEF_DIR) scolt_site.lef]
foreach cell $env(SCOLT_CELLS) {
  read_lef [file join $env(SCOLT_LEF_DIR) $cell.lef]
}
read_verilog $env(SCOLT_NETLIST)
link_design $design

create_clock -name CK -period $env(SCOLT_PERIOD_NS) [get_ports CK]
set_input_delay [expr {$env(SCOLT_PERIOD_NS) / 5.0}] -clock CK [delete_from_list [all_inputs] [get_ports CK]]
set_output_delay 0 -clock CK [all_outputs]
set_load $env(SCOLT_LOAD_PF) [all_outputs]
set_input_transition $env(SCOLT_INPUT_SLEW_NS) [all_inputs]

# floorplan
scolt_floorplan $env(SCOLT_ROWS) $env(SCOLT_SITES)
scolt_tracks
scolt_taps
scolt_supplies
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
place_pins -hor_layers Metal3 -ver_layers Metal2

# power grid
# -followpins would put VDD on the VSS rail at every row edge, so each rail is a stripe set of its own: VSS at every
# row edge, VDD and VDDH once per row orientation, counted from the core's lower edge.
set height $scolt_row_height
define_pdn_grid -name core -voltage_domains CORE -pins $scolt_strap_layer
add_pdn_stripe -grid core -layer Metal1 -nets VSS -width $scolt_rail_VSS_width -pitch $height \
  -offset $scolt_rail_VSS_offset
foreach net {VDD VDDH} {
  set offset [set scolt_rail_${net}_offset]
  set width [set scolt_rail_${net}_width]
  add_pdn_stripe -grid core -layer Metal1 -nets $net -width $width -pitch [expr {2 * $height}] -offset $offset
  add_pdn_stripe -grid core -layer Metal1 -nets $net -width $width -pitch [expr {2 * $height}] \
    -offset [expr {2 * $height - $offset}]
}
add_pdn_stripe -grid core -layer $scolt_strap_layer -nets {VSS VDD VDDH} -width $scolt_strap_width \
  -spacing $scolt_strap_spacing -pitch $scolt_strap_pitch -offset $scolt_strap_offset
add_pdn_connect -grid core -layers [list Metal1 $scolt_strap_layer]

# The stripes are kept whole, because trimming cuts them back to the outermost straps and the row-end taps lose
# their rails.
pdngen -skip_trim

# placement
global_placement -density 0.6
detailed_placement
optimize_mirroring
filler_placement $scolt_fill_cells
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed 42 -output_drc [file join $out drc.rpt]

# every instance, fill and taps included, must reach the grid on each supply
foreach net {VSS VDD VDDH} {
  check_power_grid -net $net -error_file [file join $out power_grid_$net.rpt]
}

write_db [file join $out $design.odb]
write_def [file join $out $design.def]
write_verilog [file join $out $design.v]

# parasitics and timing at both corners
# extract_parasitics drops the router's Metal2 patches, so it must follow write_def.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(SCOLT_RCX_RULES)
write_spef [file join $out $design.spef]
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner [file join $out $design.spef]
}
foreach net [lsort [lmap found [get_nets *] {get_full_name $found}]] {
  if {$net ni {VDD VDDH VSS}} {
    report_net -scene $typical -digits 6 $net >> [file join $out nets.rpt]
  }
}

# the data input's activity, in transitions per clock cycle, and its share of time at 1 are those of the block
# bench's pattern; OpenSTA carries them through the inverter and the bits to every output
set_power_activity -input_ports [delete_from_list [all_inputs] [get_ports CK]] -activity $env(SCOLT_DATA_ACTIVITY) \
  -duty $env(SCOLT_DATA_DUTY)

foreach corner $corners {
  report_checks -scenes $corner -path_delay max -fields {slew cap input_pin} -digits 3 -group_path_count 20 \
    > [file join $out sta_$corner.rpt]
  report_checks -scenes $corner -path_delay min -fields {slew cap input_pin} -digits 3 -group_path_count 20 \
    >> [file join $out sta_$corner.rpt]
  # one path to each output and edge, for the block bench
  foreach port [lmap found [all_outputs] {get_full_name $found}] {
    foreach edge {rise fall} {
      report_checks -scenes $corner -path_delay max -${edge}_to [get_ports $port] -fields {slew cap} -digits 4 \
        > [file join $out sta_${port}_${edge}_$corner.rpt]
    }
  }
  report_power -scene $corner -digits 6 > [file join $out power_$corner.rpt]
}

# the constraints of this run, which the block bench applies to its own deck
set stream [open [file join $out constraints.txt] w]
puts $stream "period_ns = $env(SCOLT_PERIOD_NS)"
puts $stream "input_delay_ns = [expr {$env(SCOLT_PERIOD_NS) / 5.0}]"
puts $stream "input_slew_ns = $env(SCOLT_INPUT_SLEW_NS)"
puts $stream "load_pf = $env(SCOLT_LOAD_PF)"
puts $stream "data_activity = $env(SCOLT_DATA_ACTIVITY)"
puts $stream "data_duty = $env(SCOLT_DATA_DUTY)"
close $stream
