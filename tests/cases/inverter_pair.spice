* ------------------------------------------------------------------
* inverter_pair.spice   two inverters for the placer tests
* ------------------------------------------------------------------
.subckt inverter_pair A Z VDD VSS
XP1 mid A   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 mid A   VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP2 Z   mid VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN2 Z   mid VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends inverter_pair
