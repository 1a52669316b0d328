# ------------------------------------------------------------------
# reserve_stubs.tcl   room for the hop stubs before routing
# ------------------------------------------------------------------
# The stubs themselves are drawn by draw_stubs.tcl before the final report,
# because the detailed placer's checks refuse special wiring on a layer of
# the pins beneath it. Until then each stub's place is a routing
# obstruction, which the flow deletes again before it writes the DEF.
source [file join [file dirname [info script]] slices.tcl]

foreach entry $hop_stubs {
    lassign $entry name layer left bottom right top
    set box [lmap value [list $left $bottom $right $top] {ord::microns_to_dbu $value}]
    odb::dbObstruction_create [ord::get_db_block] [[ord::get_db_tech] findLayer $layer] {*}$box
}
