* ------------------------------------------------------------------
* inverter_chain16.spice   sixteen inverters, too many for one slice
* ------------------------------------------------------------------
* A generator case, not a library cell. Every node is a router pin, and
* the chain needs more contact slots than a cell at the slice pitch has.
.subckt inverter_chain16 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 VDD VSS
XP1  n1   n0   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1  n1   n0   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2  n2   n1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN2  n2   n1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3  n3   n2   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN3  n3   n2   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4  n4   n3   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN4  n4   n3   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP5  n5   n4   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN5  n5   n4   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP6  n6   n5   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN6  n6   n5   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP7  n7   n6   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN7  n7   n6   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP8  n8   n7   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN8  n8   n7   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP9  n9   n8   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN9  n9   n8   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 n10  n9   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN10 n10  n9   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 n11  n10  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN11 n11  n10  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP12 n12  n11  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN12 n12  n11  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP13 n13  n12  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN13 n13  n12  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP14 n14  n13  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN14 n14  n13  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP15 n15  n14  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN15 n15  n14  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP16 n16  n15  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN16 n16  n15  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends inverter_chain16
