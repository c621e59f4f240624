# Magic extraction of a routed block's GDS into one flat netlist with parasitic capacitance to ground and between
# nets, as `signoff extract` does for a cell: no resistance, every capacitor kept. Run in the output folder with the
# kit's magicrc; SCOLT_GDS names the GDS and SCOLT_TOP its top cell, and the netlist is written to $SCOLT_TOP.raw.spice.
crashbackups stop
if {[catch {
  foreach name {SCOLT_GDS SCOLT_TOP} {
    if {![info exists env($name)] || $env($name) eq ""} {
      error "environment variable $name is not set"
    }
  }
  drc off
  gds read $env(SCOLT_GDS)
  if {[cellname list exists $env(SCOLT_TOP)] eq 0} {
    error "$env(SCOLT_GDS) holds no cell $env(SCOLT_TOP)"
  }
  load $env(SCOLT_TOP)
  select top cell
  expand
  extract do local
  extract no resistance
  extract all
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice cthresh 0
  ext2spice -o $env(SCOLT_TOP).raw.spice
} problem]} {
  puts "extract.tcl: $problem"
  exit 1
}
puts "extract.tcl: wrote $env(SCOLT_TOP).raw.spice"
quit -noprompt
