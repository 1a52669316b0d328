* ------------------------------------------------------------------
* xor3.spice   static three-input exclusive-or for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. X = A ^ B ^ C, as two static
* stages of the xor2 form: y = A ^ B, then X = y ^ C.
.subckt xor3 A B C X VDD VSS

* input inverters
XPA  an   A    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNA  an   A    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPB  bn   B    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNB  bn   B    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* first pull-up, (an | bn) in series with (A | B)
XPU1 pu1  an   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU2 pu1  bn   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU3 y    A    pu1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU4 y    B    pu1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* first pull-down, A & B beside an & bn
XND1 y    A    n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND2 n1   B    VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND3 y    an   n2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND4 n2   bn   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

* second-stage inverters
XPY  yn   y    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNY  yn   y    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPC  cn   C    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNC  cn   C    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* second pull-up, (yn | cn) in series with (y | C)
XPU5 pu2  yn   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU6 pu2  cn   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU7 X    y    pu2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPU8 X    C    pu2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* second pull-down, y & C beside yn & cn
XND5 X    y    n3  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND6 n3   C    VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND7 X    yn   n4  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XND8 n4   cn   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends xor3
