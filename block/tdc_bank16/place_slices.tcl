# ------------------------------------------------------------------
# place_slices.tcl   slices at their fixed places
# ------------------------------------------------------------------
source [file join [file dirname [info script]] slices.tcl]

proc place_fixed {name cell x y orient} {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL"} {
        error "place_slices: no instance $name in the netlist"
    }
    set master [[$inst getMaster] getName]
    if {$master ne $cell} {
        error "place_slices: $name is $master, not $cell"
    }
    place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}

# ------------------------------------------------------------------
# slices and lock buffers
# ------------------------------------------------------------------
foreach entry $slice_places {
    place_fixed {*}$entry
}

# ------------------------------------------------------------------
# fill under the line-end stage
# ------------------------------------------------------------------
foreach entry $fill_places {
    lassign $entry name cell
    odb::dbInst_create [ord::get_db_block] [[ord::get_db] findMaster $cell] $name
    place_fixed {*}$entry
}

# ------------------------------------------------------------------
# abutment nets
# ------------------------------------------------------------------
foreach name $special_nets {
    set net [[ord::get_db_block] findNet $name]
    if {$net eq "NULL"} {
        error "place_slices: no net $name in the netlist"
    }
    $net setSpecial
}

# ------------------------------------------------------------------
# pins on the first cap's tracks
# ------------------------------------------------------------------
foreach entry $edge_pins {
    lassign $entry name layer y
    place_pin -pin_name $name -layer $layer -location [list 0.1 $y] -pin_size {0.2 0.2}
}

# ------------------------------------------------------------------
# lock pins under their buffers
# ------------------------------------------------------------------
foreach entry $foot_pins {
    lassign $entry name layer x
    place_pin -pin_name $name -layer $layer -location [list $x 0.1] -pin_size {0.2 0.2}
}

# ------------------------------------------------------------------
# VCTRL wires
# ------------------------------------------------------------------
# The detailed router stops with DRT-0206 on VCTRL, whose pins touch one
# another along T1 in both delay rows, so the script draws the net from its
# pin to the two rows' first caps and the router leaves it alone. LVS
# proves the joins.
set vctrl [[ord::get_db_block] findNet vctrl]
$vctrl setSpecial
set wire [odb::dbSWire_create $vctrl ROUTED]
foreach entry $vctrl_wires {
    lassign $entry layer left bottom right top
    set box [lmap value [list $left $bottom $right $top] {ord::microns_to_dbu $value}]
    odb::dbSBox_create $wire [[ord::get_db_tech] findLayer $layer] {*}$box STRIPE
}

# ------------------------------------------------------------------
# kit cells released for the power grid
# ------------------------------------------------------------------
# global_connect skips an instance marked dont-touch and would leave its
# rails open, so the kept kit cells are released here and kept again once
# the grid is built.
foreach name $kept_instances {
    unset_dont_touch [get_cells $name]
}
