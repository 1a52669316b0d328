# ------------------------------------------------------------------
# tdc_bank16.sdc   stop clock and read path of tdc_bank16
# ------------------------------------------------------------------
set clk_period 2.0

create_clock -name stop -period $clk_period [get_ports stop]

# A hit and the reference edge are asynchronous to stop by design, and the
# line and lock outputs go to a phase detector outside the block.
set_false_path -from [get_ports {hit replica_in vctrl reset_n}]
set_false_path -to   [get_ports {line_out lock_1 lock_11}]

# read path
set_max_delay $clk_period -from [get_ports {read read_address[*]}] -to [get_ports {data_out[*]}]

set_input_transition 0.08 [all_inputs]
set_load 0.005 [all_outputs]
