# OpenROAD flow of the configuration register bank on ot_hv_site rows. The Makefile gives
# the folders and files in the environment, and build/block/template.tcl the row template.

foreach name {BLOCK_OUT TECH_LEF SITE_LEF CELL_LEFS LIBERTY_TT LIBERTY_SS TEMPLATE_TCL} {
  if {![info exists ::env($name)]} {
    puts stderr "flow.tcl: $name is not set"
    exit 1
  }
}
set out $::env(BLOCK_OUT)
set here [file dirname [file normalize [info script]]]
source $::env(TEMPLATE_TCL)

set design ot_hv_config_bank
set seed 42

# FLOORPLAN SIZE
# Six rows leave four between the first and the last. Those two get a tap every tapcell
# distance, and the gaps between them are narrower than a flip-flop, so every flip-flop
# sits in the four rows between.
set core_sites 250
set core_rows 6
set margin_sites 10
set margin_tracks 12

# READ
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
define_corners tt ss
read_liberty -corner tt $::env(LIBERTY_TT)
read_liberty -corner ss $::env(LIBERTY_SS)
read_verilog [file join $here $design.v]
link_design $design
read_sdc [file join $here $design.sdc]

# FLOORPLAN
# The core starts a whole number of sites and Metal1 pitches from the die origin, so that
# every cell pin lies under a Metal2 track.
set core_x [expr {$margin_sites * $site_width_um}]
set core_y [expr {$margin_tracks * $metal1_pitch_um}]
set core_width [expr {$core_sites * $site_width_um}]
set core_height [expr {$core_rows * $row_height_um}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# TRACKS
# Our own tracks on the site edges: with the kit's Metal2 pitch of 0.42 um, or tracks at the
# site centres, Via1s leave the site edges and the router needs repair passes.
make_tracks Metal1 -x_offset 0 -x_pitch $site_width_um -y_offset 0 -y_pitch $metal1_pitch_um
make_tracks Metal2 -x_offset 0 -x_pitch $site_width_um -y_offset 0 -y_pitch $metal1_pitch_um
foreach layer {Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch $site_width_um -y_offset 0 -y_pitch $metal1_pitch_um
}

# TAPS AND ENDCAPS
tapcell -distance $tapcell_distance_um -tapcell_master ot_hv_tap -endcap_master ot_hv_tap

# LEFT EDGE
# One flip-flop is held against the left endcap of the second row, the place furthest from
# any tap of its row.
foreach candidate [[ord::get_db_block] getRows] {
  if {[$candidate getName] eq "ROW_1"} {
    set row $candidate
  }
}
set row_x [expr {[lindex [[$row getBBox] xMin] 0] / 1000.0}]
set row_y [expr {[[$row getBBox] yMin] / 1000.0}]
place_inst -name bit_0 -location [list [expr {$row_x + $tap_sites * $site_width_um}] $row_y] \
  -orientation [$row getOrient] -status FIRM

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width_um -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.92 -spacing 1.92 -pitch 28.8 -offset 9.6 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# PINS
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2

# PLACEMENT
global_placement -density 0.6
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc [file join $out 5_route_drc.rpt] -or_seed $seed -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  puts stderr "flow.tcl: detailed routing left $violations violations"
  exit 1
}

# FILL
filler_placement ot_hv_fill_1
check_placement -verbose

# TIMING
# There is no clock buffer in the library yet, so the clock net is routed as a signal and
# its wire delay is propagated to every flip-flop.
estimate_parasitics -global_routing
set_propagated_clock [all_clocks]
foreach corner {tt ss} {
  puts "TIMING AT $corner"
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
}
report_worst_slack -max
report_worst_slack -min

# HOLD
# Every endpoint's min-path slack per corner, which make block checks. The flow runs no
# repair_timing, so it inserts no hold buffer.
foreach corner {tt ss} {
  report_checks -corner $corner -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end \
    > [file join $out hold_$corner.rpt]
}

# REPORT
set block [ord::get_db_block]
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set report [open [file join $out report.txt] w]
puts $report "die [format %.2f $die_width] um by [format %.2f $die_height] um"
puts $report "core [format %.2f $core_width] um by [format %.2f $core_height] um, $core_rows rows"
dict for {master count} $counts {
  puts $report "$master $count"
}
close $report
report_design_area

# WRITE
write_db [file join $out 6_final.odb]
write_def [file join $out 6_final.def]
write_verilog [file join $out 6_final.v]
exit 0
