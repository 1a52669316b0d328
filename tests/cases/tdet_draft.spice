* ------------------------------------------------------------------
* tdet_draft.spice   draft of the 1-to-0 transition detector bit
* ------------------------------------------------------------------
* A generator case, not a library cell: a draft of the second-release
* tdc_tdet_1. Y is high where tap A is 1 and the next tap B is 0,
* Y = A & !B, from an inverter on A and a NOR gate.
.subckt tdet_draft A B Y VDD VSS

* input inverter
XPA  an   A    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNA  an   A    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* NOR gate
XP1  py   an   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP2  Y    B    py  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1  Y    an   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN2  Y    B    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

.ends tdet_draft
