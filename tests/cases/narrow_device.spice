* ------------------------------------------------------------------
* narrow_device.spice   an NMOS narrower than Act.a
* ------------------------------------------------------------------
.subckt narrow_device A Z VDD VSS
XP1 Z A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1 Z A VSS VSS sg13_lv_nmos w=0.10u l=0.13u ng=1 m=1
.ends narrow_device
