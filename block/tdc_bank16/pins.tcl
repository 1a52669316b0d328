# ------------------------------------------------------------------
# pins.tcl   block pins at the rows' ends
# ------------------------------------------------------------------
# VCTRL, the hit and the replica's input are placed on their tracks by
# place_slices.tcl.
set data_pins {}
for {set bit 1} {$bit <= 16} {incr bit} {
    lappend data_pins "data_out\[$bit\]"
}

set_io_pin_constraint -pin_names {stop lock_1 lock_11} -region left:*
set_io_pin_constraint -pin_names {line_out} -region right:*
set_io_pin_constraint -pin_names $data_pins -region top:*
set_io_pin_constraint -pin_names {read read_address[0] read_address[1] reset_n} -region bottom:*
