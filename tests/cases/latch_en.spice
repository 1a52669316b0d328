* ------------------------------------------------------------------
* latch_en.spice   latch with an enable for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. The latch is transparent while G
* and EN are both high, and holds through a clocked inverter otherwise.
.subckt latch_en D G EN Q VDD VSS

* gated clock phases, gn = !(G & EN) and gp = G & EN
XPG1 gn   G    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPG2 gn   EN   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNG1 gn   G    ng  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNG2 ng   EN   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPG3 gp   gn   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNG3 gp   gn   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* input transmission gate
XPT  D    gn   l1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT  D    gp   l1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* storage loop
XPL  l2   l1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNL  l2   l1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPF  pf   l2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPE  l1   gp   pf  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNE  l1   gn   nf  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNF  nf   l2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter
XPQ  Q    l2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    l2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends latch_en
