* ------------------------------------------------------------------
* xor2.spice   static exclusive-or gate for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. X = A ^ B, from the inverted
* inputs and a complementary network for !(A & B | !A & !B).
.subckt xor2 A B X VDD VSS

* input inverters
XPA  an   A    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNA  an   A    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPB  bn   B    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNB  bn   B    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* pull-up, (an | bn) in series with (A | B)
XPU1 pu   an   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU2 pu   bn   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU3 X    A    pu  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU4 X    B    pu  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* pull-down, A & B beside an & bn
XND1 X    A    n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND2 n1   B    VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND3 X    an   n2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND4 n2   bn   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends xor2
