# ------------------------------------------------------------------
# keep.tcl   kit cells and nets kept from repair
# ------------------------------------------------------------------
# Run by the flow before the floorplan removes buffers and dead logic, and
# again after the power grid. The keepers drive no port, so they would go
# as dead logic, the lock buffers must stay one size, and a buffer on VCTRL
# or a bitline would change what the rows are.
source [file join [file dirname [info script]] slices.tcl]

foreach name $kept_instances {
    set_dont_touch [get_cells $name]
}
foreach name [concat $kept_nets $special_nets] {
    set_dont_touch [get_nets $name]
}
