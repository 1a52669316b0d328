# ------------------------------------------------------------------
# pdn.tcl   rails and straps of tdc_bank16
# ------------------------------------------------------------------
# The straps stand east of the slice columns, because a via stack on a
# rail would meet the slices' Metal2 and Metal3 tracks.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 4.8 \
    -offset [expr {$::env(SLICE_WIDTH) + 2.4}] -number_of_straps 2 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
