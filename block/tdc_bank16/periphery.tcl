# ------------------------------------------------------------------
# periphery.tcl   periphery RTL mapped onto kit cells
# ------------------------------------------------------------------
# Run by make as yosys -c before the flow, which takes the bank's netlist
# as given, because Yosys's check counts the four three-state drivers of
# each bitline as conflicting drivers.
yosys -import

set bank      [file dirname [info script]]
set liberty   $::env(KIT_LIBERTY)
set dont_use  {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set excluded  [concat {*}[lmap cell $dont_use {list -dont_use $cell}]]

read_liberty -lib $liberty
read_verilog -sv $bank/periphery.v
synth -top tdc_bank16_periphery -flatten

# ------------------------------------------------------------------
# kit cells
# ------------------------------------------------------------------
dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(PERIPHERY_NETLIST)
