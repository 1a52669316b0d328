* ------------------------------------------------------------------
* aoi21.spice   and-or-invert gate for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Y = !(A1 & A2 | B1).
.subckt aoi21 A1 A2 B1 Y VDD VSS

* pull-up, A1 and A2 in parallel over B1
XPA1 pu   A1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPA2 pu   A2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB1 Y    B1   pu  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* pull-down, A1 over A2 beside B1
XNA1 Y    A1   na  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNA2 na   A2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB1 Y    B1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

.ends aoi21
