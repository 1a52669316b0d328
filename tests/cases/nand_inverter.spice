* ------------------------------------------------------------------
* nand_inverter.spice   six devices for the placer's exhaustive check
* ------------------------------------------------------------------
.subckt nand_inverter A B Z VDD VSS
XPA y    A   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPB y    B   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNA y    A   n   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNB n    B   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPZ Z    y   VDD VDD sg13_lv_pmos w=0.50u l=0.26u ng=1 m=1
XNZ Z    y   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends nand_inverter
