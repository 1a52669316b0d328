# ------------------------------------------------------------------
# draw_stubs.tcl   hop stubs drawn as special wiring
# ------------------------------------------------------------------
source [file join [file dirname [info script]] slices.tcl]

foreach entry $hop_stubs {
    lassign $entry name layer left bottom right top
    set net [[ord::get_db_block] findNet $name]
    if {$net eq "NULL"} {
        error "draw_stubs: no net $name in the netlist"
    }
    set wire [odb::dbSWire_create $net ROUTED]
    set box [lmap value [list $left $bottom $right $top] {ord::microns_to_dbu $value}]
    odb::dbSBox_create $wire [[ord::get_db_tech] findLayer $layer] {*}$box STRIPE
}
