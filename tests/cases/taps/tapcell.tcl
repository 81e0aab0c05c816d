# A floorplan with taps and endcaps only, written as DEF for the tap arithmetic test.
source $::env(TEMPLATE_TCL)
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(TAP_LEF)
read_verilog [file join [file dirname [info script]] empty.v]
link_design empty

set core_x [expr {10 * $site_width_um}]
set core_y [expr {12 * $metal1_pitch_um}]
set core_width [expr {$::env(SITES) * $site_width_um}]
set core_height [expr {$::env(ROWS) * $row_height_um}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
tapcell -distance $tapcell_distance_um -tapcell_master ot_hv_tap -endcap_master ot_hv_tap
write_def $::env(DEF)
exit 0
