# Route a tiled block

foreach name {DESIGN PLACED_DEF OUT_DIR TECH_LEF CELL_LEFS THREADS} {
  if {![info exists ::env($name)]} {
    puts stderr "error: $name is not set"
    exit 2
  }
}
set design $::env(DESIGN)
set out $::env(OUT_DIR)
set start [clock milliseconds]

# read the technology, the cells and the placed rows
read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_def $::env(PLACED_DEF)
set block [ord::get_db_block]

# tracks from the tech LEF's own pitches and offsets
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer
}

# DC rails and Metal4 supply straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid rails -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid rails -layer Metal4 -width 0.84 -pitch 9.6 -offset 2.4 -extend_to_boundary
add_pdn_connect -grid rails -layers {Metal1 Metal4}
pdngen

# signal pins off the west edge, which holds the PC pins
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -min_distance 0.96

# route the signals
set_thread_count $::env(THREADS)
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route \
  -output_drc $out/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
puts "detailed_route: $violations violations"
puts [format "route.tcl: %.1f s to here" [expr {([clock milliseconds] - $start) / 1000.0}]]

# write the database, the DEF and the abstract
write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.routed.v

# abstract of the block, all metal covered
write_abstract_lef -bloat_occupied_layers $out/$design.lef
if {$violations != 0} {
  puts stderr "error: detailed_route left $violations violations"
  exit 1
}
