proc fail {message} {
  puts "ovtri block: $message"
  exit 1
}

set settings {PDK_ROOT LEF_DIR LIBERTY NETLIST OUT TRACK_X_OFFSET TRACK_X_PITCH TRACK_Y SITE_WIDTH ROW_HEIGHT
  CORE_SITES CORE_ROWS MARGIN_SITES TAP_DISTANCE RAIL_WIDTH STRIPE_WIDTH STRIPE_PITCH STRIPE_OFFSET
  DENSITY SEED TAP FILL}
foreach name $settings {
  if {![info exists ::env($name)] || $::env($name) eq ""} { fail "setting $name is not given" }
  set $name $::env($name)
}
file mkdir $OUT

# LIBRARY
set tech_lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach lef [list $tech_lef $LEF_DIR/ovtri_site.lef] {
  if {![file exists $lef]} { fail "missing LEF $lef" }
}
set cell_lefs [lsort [glob -nocomplain $LEF_DIR/ovtri_*_*.lef]]
if {[llength $cell_lefs] == 0} { fail "no cell LEF in $LEF_DIR" }
read_lef $tech_lef
read_lef $LEF_DIR/ovtri_site.lef
foreach lef $cell_lefs { read_lef $lef }
set library {}
foreach lef $cell_lefs { lappend library [file rootname [file tail $lef]] }
if {![file exists $LIBERTY]} { fail "missing Liberty $LIBERTY" }
if {[catch {read_liberty $LIBERTY} message]} { fail "cannot read Liberty $LIBERTY: $message" }

# NETLIST
if {![file exists $NETLIST]} { fail "missing netlist $NETLIST" }
if {[catch {read_verilog $NETLIST} message]} { fail "cannot read $NETLIST: $message" }
if {[catch {link_design ovtri_block} message]} { fail "cannot link ovtri_block from $NETLIST: $message" }
set block [ord::get_db_block]
foreach cell $library {
  set found 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $cell} { set found 1; break }
  }
  if {!$found} { fail "row cell $cell has no instance in $NETLIST" }
}

# PARASITICS
# Layer and wire RC per um of OpenROAD-flow-scripts' ihp-sg13g2 platform, from its correlation on five designs,
# in kohm and pF, the units of its Liberty and of ours. Metal1 takes the platform's tiny positive capacitance
# in place of the negative value that the correlation gave.
foreach {layer resistance capacitance} {
  Metal1 8.54576E-03 1E-10
  Metal2 2.53519E-03 1.69121E-04
  Metal3 1.54329E-03 1.82832E-04
  Metal4 6.31424E-04 1.66454E-04
  Metal5 6.84051E-04 8.57431E-05
} {
  set_layer_rc -layer $layer -resistance $resistance -capacitance $capacitance
}
foreach via {Via1 Via2 Via3 Via4} { set_layer_rc -via $via -resistance 2.0E-3 }
set_wire_rc -signal -resistance 2.07259E-03 -capacitance 1.73072E-04

# FLOORPLAN
# The core starts on the site grid in x and on the track grid in y.
set core_x [expr {$MARGIN_SITES * $SITE_WIDTH}]
set core_y $ROW_HEIGHT
set core_w [expr {$CORE_SITES * $SITE_WIDTH}]
set core_h [expr {$CORE_ROWS * $ROW_HEIGHT}]
initialize_floorplan -site ovtri_site \
  -die_area [list 0 0 [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $TRACK_X_OFFSET -x_pitch $TRACK_X_PITCH -y_offset 0 -y_pitch $TRACK_Y
}
if {[catch {tapcell -tapcell_master $TAP -endcap_master $TAP -distance $TAP_DISTANCE} message]} {
  fail "tap insertion failed: $message"
}

# POWER
# Supply pins on Metal4, because the block's LVS names VDD and VSS from its pins only.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $RAIL_WIDTH -followpins
add_pdn_stripe -grid core -layer Metal4 -width $STRIPE_WIDTH -pitch $STRIPE_PITCH -offset $STRIPE_OFFSET \
  -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
if {[catch {pdngen} message]} { fail "power grid failed: $message" }

# PLACEMENT
# Global placement and pin placement take no seed, and both are deterministic.
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
if {[catch {global_placement -density $DENSITY -skip_io -timing_driven} message]} {
  fail "global placement failed: $message"
}
if {[catch {detailed_placement} message]} { fail "detailed placement failed: $message" }
if {[catch {check_placement -verbose} message]} { fail "placement is not legal: $message" }

set cell_area 0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
  incr cells
}

# FILL
# Every gap of a row is filled before routing, so that the router sees the fill's rails.
if {[catch {filler_placement $FILL} message]} { fail "fill failed: $message" }
if {[catch {check_placement -verbose} message]} { fail "placement after fill is not legal: $message" }
foreach net {VDD VSS} {
  if {[catch {check_power_grid -net $net} message]} { fail "power grid $net is not connected: $message" }
}

# ROUTING
if {[catch {global_route -guide_file $OUT/route.guide} message]} { fail "global routing failed: $message" }
if {[catch {detailed_route -output_drc $OUT/route_drc.rpt -or_seed $SEED -verbose 1} message]} {
  fail "detailed routing failed: $message"
}

# FIGURES
set signal_nets 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[$net getWire] eq "NULL"} { fail "signal net [$net getName] has no routed wire" }
  incr signal_nets
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts "ovtri block figure: die_um = [expr {double([$die dx]) / $dbu}] x [expr {double([$die dy]) / $dbu}]"
puts "ovtri block figure: core_area_um2 = [format %.3f $core_area]"
puts "ovtri block figure: cell_area_um2 = [format %.3f [expr {double($cell_area) / $dbu / $dbu}]]"
puts "ovtri block figure: cells = $cells"
puts "ovtri block figure: instances = [llength [$block getInsts]]"
puts "ovtri block figure: signal_nets = $signal_nets"
report_wire_length -net * -detailed_route -file $OUT/wire_length.csv

write_db $OUT/block.odb
write_def $OUT/block.def
write_verilog $OUT/block.v
