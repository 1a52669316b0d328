* ------------------------------------------------------------------
* latwe_draft.spice   draft of the write-enable latch bit
* ------------------------------------------------------------------
* A generator case, not a library cell: a draft of the second-release
* tdc_latwe_1. Two cross-coupled inverters hold the bit, and while WE is
* high an NMOS stack pulls the side that D chooses low. The stacks are
* wider than the pull-ups they must overcome.
.subckt latwe_draft D WE Q VDD VSS

* data inverter
XPD  dn   D    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XND  dn   D    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* storage pair
XPB  b    bn   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNB  b    bn   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPBN bn   b    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNBN bn   b    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* write stacks, D high pulls bn low and D low pulls b low
XNW1 bn   WE   w1  VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XNW2 w1   D    VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XNW3 b    WE   w2  VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XNW4 w2   dn   VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1

* output inverter, Q = b
XPQ  Q    bn   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    bn   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends latwe_draft
