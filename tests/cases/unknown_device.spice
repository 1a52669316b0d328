* ------------------------------------------------------------------
* unknown_device.spice   a device the generator cannot draw
* ------------------------------------------------------------------
.subckt unknown_device A Z VDD VSS
XP1 Z A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 Z A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
.ends unknown_device
