* ------------------------------------------------------------------
* no_subckt.spice   devices with no subcircuit around them
* ------------------------------------------------------------------
XP1 Z A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 Z A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
