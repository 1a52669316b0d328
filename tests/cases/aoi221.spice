* ------------------------------------------------------------------
* aoi221.spice   two-two-one and-or-invert gate for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Y = !(A1 & A2 | B1 & B2 | C1).
.subckt aoi221 A1 A2 B1 B2 C1 Y VDD VSS

* pull-up, three parallel groups in series
XPA1 p1   A1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPA2 p1   A2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB1 p2   B1   p1  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB2 p2   B2   p1  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPC1 Y    C1   p2  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* pull-down, two series pairs beside C1
XNA1 Y    A1   na  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNA2 na   A2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB1 Y    B1   nb  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB2 nb   B2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNC1 Y    C1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

.ends aoi221
