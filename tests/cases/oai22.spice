* ------------------------------------------------------------------
* oai22.spice   or-and-invert gate for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Y = !((A1 | A2) & (B1 | B2)).
.subckt oai22 A1 A2 B1 B2 Y VDD VSS

* pull-up, two series pairs in parallel
XPA1 pa   A1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPA2 Y    A2   pa  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB1 pb   B1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB2 Y    B2   pb  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* pull-down, two parallel pairs in series
XNA1 Y    A1   nd  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNA2 Y    A2   nd  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB1 nd   B1   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB2 nd   B2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends oai22
