* ------------------------------------------------------------------
* cross_coupled.spice   two inverters in a loop, whose wires cross
* ------------------------------------------------------------------
.subckt cross_coupled q qb VDD VSS
XP1 q   qb  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1 q   qb  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 qb  q   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN2 qb  q   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends cross_coupled
