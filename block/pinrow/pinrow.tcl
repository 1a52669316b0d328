# ------------------------------------------------------------------
# pinrow.tcl   places and routes the pin-row block
# ------------------------------------------------------------------
# Run from the project root by make pinrow, which sets the kit's views,
# the library's LEF and the run folder in the environment.

foreach name {TECH_LEF KIT_LEF CELL_LEFS RUN_DIR} {
    if {![info exists ::env($name)]} {
        puts "pinrow: $name is not set"
        exit 1
    }
}
set run_dir $::env(RUN_DIR)

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------
set site_width 0.48
set row_height 3.78

read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_verilog $run_dir/pinrow.v
link_design pinrow

# Slices start at the west die edge, so that the caps' Metal3 is the
# block's VCTRL and line pins. Five slice rows and two kit rows sit
# above a margin of one row height, and the east margin leaves room
# for the pins. The rows are as wide as the delay array, whose width
# follows the slice spec.
set slice_end   [ord::dbu_to_microns [[[ord::get_db] findMaster tdc_array_dly] getWidth]]
set row_sites   [expr {round($slice_end / $site_width) + 40}]
set core_width  [expr {$row_sites * $site_width}]
set core_bottom $row_height
set core_top    [expr {$core_bottom + 7 * $row_height}]
set die_width   [expr {$core_width + 8 * $site_width}]
set die_height  [expr {$core_top + $row_height}]

initialize_floorplan -site CoreSite \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list 0 $core_bottom $core_width $core_top]
source block/tdc_bank16/make_tracks.tcl

# ------------------------------------------------------------------
# slices at fixed places
# ------------------------------------------------------------------
proc place_row {cells row} {
    set y [expr {$::core_bottom + $row * $::row_height}]
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    set x 0.0
    foreach name $cells {
        set inst [[ord::get_db_block] findInst $name]
        place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
        set width [[$inst getMaster] getWidth]
        set x [expr {$x + $width / 1000.0}]
    }
}
place_row {dly_array} 0
place_row {dff_array} 1
place_row {cap_w0 dly_0 dff_0 latrd_0 cap_e0} 2
place_row {cap_w1 dff_1 dly_1 latrd_1 cap_e1} 3
place_row {latrd_array} 4

# ------------------------------------------------------------------
# kit cells
# ------------------------------------------------------------------
global_placement -density 0.5 -skip_io

# ------------------------------------------------------------------
# pins
# ------------------------------------------------------------------
# The cap's T1 and T2 tracks end on the west die edge.
foreach {vctrl line row} {vctrl_a line_a 0 vctrl line_in 2} {
    set y [expr {$core_bottom + $row * $row_height}]
    place_pin -pin_name $vctrl -layer Metal3 -location [list 0.1 [expr {$y + 0.84}]] -pin_size {0.2 0.2}
    place_pin -pin_name $line  -layer Metal3 -location [list 0.1 [expr {$y + 1.68}]] -pin_size {0.2 0.2}
}
place_pins -hor_layers Metal3 -ver_layers Metal2 \
    -exclude left:0-$die_height

detailed_placement

# ------------------------------------------------------------------
# power
# ------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 4.8 \
    -offset [expr {$slice_end + 1.2}] -number_of_straps 2 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

filler_placement {sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8}
check_placement -verbose

# ------------------------------------------------------------------
# abutment nets
# ------------------------------------------------------------------
foreach net [[ord::get_db_block] getNets] {
    if {[regexp {^(vctrl_a|line_a|vctrl|line_in|tap_.*)$} [$net getName]]} {
        $net setSpecial
    }
}

# ------------------------------------------------------------------
# routing
# ------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route -guide_file $run_dir/route.guide
detailed_route -output_drc $run_dir/route_drc.rpt -droute_end_iter 64 -or_seed 1

write_db  $run_dir/pinrow.odb
write_def $run_dir/pinrow.def

# ------------------------------------------------------------------
# access and net report
# ------------------------------------------------------------------
source block/report_access.tcl
write_access_report $run_dir/access.toml
