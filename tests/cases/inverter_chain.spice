* ------------------------------------------------------------------
* inverter_chain.spice   three inverters with every node a router pin
* ------------------------------------------------------------------
.subckt inverter_chain a b c d VDD VSS
XP1 b   a   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1 b   a   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 c   b   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN2 c   b   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 d   c   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN3 d   c   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends inverter_chain
