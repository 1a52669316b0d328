* ------------------------------------------------------------------
* aoi222.spice   two-two-two and-or-invert gate for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Y = !(A1 & A2 | B1 & B2 | C1 & C2).
.subckt aoi222 A1 A2 B1 B2 C1 C2 Y VDD VSS

* pull-up, three parallel pairs in series
XPA1 p1   A1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPA2 p1   A2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB1 p2   B1   p1  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB2 p2   B2   p1  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPC1 Y    C1   p2  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPC2 Y    C2   p2  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* pull-down, three series pairs in parallel
XNA1 Y    A1   na  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNA2 na   A2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB1 Y    B1   nb  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNB2 nb   B2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNC1 Y    C1   nc  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNC2 nc   C2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends aoi222
