# ------------------------------------------------------------------
# pins.tcl   block pins at the rows' ends
# ------------------------------------------------------------------
# VCTRL, the hit and the replica's input are placed on their tracks, and
# the lock pins under their buffers, by place_slices.tcl.
set data_pins {}
for {set bit 1} {$bit <= 16} {incr bit} {
    lappend data_pins "data_out\[$bit\]"
}

set_io_pin_constraint -pin_names {stop} -region left:*
set_io_pin_constraint -pin_names {line_out} -region right:*
set_io_pin_constraint -pin_names $data_pins -region top:*
set_io_pin_constraint -pin_names {read read_address[0] read_address[1] reset_n} -region bottom:*
