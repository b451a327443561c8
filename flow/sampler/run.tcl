# Sampler block: floorplan, power grid, placement, routing and fill on Skordel rows
source build/platform/platform.tcl
set out build/sampler
set seed 42
file mkdir $out
set_thread_count 1

# libraries and netlist
read_lef -tech $platform(tech_lef)
foreach lef $platform(lef) {
  read_lef -library $lef
}
foreach liberty $platform(liberty) {
  read_liberty $liberty
}
read_verilog flow/sampler/sampler.v
link_design sampler
set block [ord::get_db_block]

# floorplan
# The core space is a whole number of Metal1 pitches in y and Metal2 pitches in x, so every row starts on both track grids.
initialize_floorplan -site $platform(site) -utilization 45 -aspect_ratio 1 -core_space {5.04 5.04 3.36 3.36}
platform_tracks
set units [$block getDbUnitsPerMicron]
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  if { $x % round($platform(metal2_pitch) * $units) || $y % round($platform(metal1_pitch) * $units) } {
    error "row [$row getName] at ($x, $y) is off the track grids"
  }
}

# row ends
# Every cell ties its own wells, so the tap distance is longer than any row and only the row ends get a tap.
tapcell -endcap_master skordel_tap_1 -tapcell_master skordel_tap_1 -distance 1000

# power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 12.48 -offset 2.4 -extend_to_boundary
add_pdn_stripe -grid core -layer Metal5 -width 1.2 -pitch 10.08 -offset 2.52 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# placement
set_routing_layers -signal Metal2-Metal4
global_placement -skip_io -density 0.6
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 4 -min_distance_in_tracks
global_placement -density 0.6
detailed_placement
check_placement -verbose

# both row orientations of every cell with a function
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE" } {
    dict lappend orients [$master getName] [$inst getOrient]
  }
}
dict for {name seen} $orients {
  if { [lsort -unique $seen] != {MX R0} } {
    error "$name is placed only as [lsort -unique $seen]; add instances to flow/sampler/sampler.v"
  }
}

# routing
global_route -congestion_iterations 50 -verbose
detailed_route -or_seed $seed -droute_end_iter 64 \
  -output_drc $out/5_route_drc.rpt -verbose 1
set violations [drt::detailed_route_num_drvs]
puts "sampler: $violations detailed routing violations"

# fill
filler_placement skordel_fill_1
global_connect
check_placement -verbose

# results
set cells {}
set area 0
foreach inst [$block getInsts] {
  dict incr cells [[$inst getMaster] getName]
  set box [$inst getBBox]
  set area [expr {$area + [$box getDX] * [$box getDY]}]
}
dict for {name count} $cells {
  puts "sampler: $count $name"
}
set die [$block getDieArea]
set um [expr {double($units)}]
puts [format "sampler: %d cells, %.2f um2 of cells, die %.2f x %.2f um, %.2f um2" [llength [$block getInsts]] \
  [expr {$area / $um / $um}] [expr {[$die dx] / $um}] [expr {[$die dy] / $um}] [expr {[$die dx] * [$die dy] / $um / $um}]]

# The database is written before a routing failure stops the run, so that the violations can be looked at.
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
if { $violations } {
  error "detailed routing left $violations violations; see $out/5_route_drc.rpt"
}
