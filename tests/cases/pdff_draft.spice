* ------------------------------------------------------------------
* pdff_draft.spice   draft of the preset bang-bang phase detector flop
* ------------------------------------------------------------------
* A generator case, not a library cell: a draft of the second-release
* tdc_pdff_1, laid out so that the slice pitch is set with it in view.
* Q takes D at the rising edge of CLK, and PB low forces the master and
* slave NAND gates high, so Q is 1.
.subckt pdff_draft D CLK PB Q VDD VSS

* clock phases
XPC1 cn   CLK  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC1 cn   CLK  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 cp   cn   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC2 cp   cn   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* master
XPT1 D    cp   m1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT1 D    cn   m1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM1 m2   m1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPM2 m2   PB   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNM1 m2   m1   nm  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNM2 nm   PB   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPM3 m3   m2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNM3 m3   m2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPF1 m3   cn   m1  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNF1 m3   cp   m1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* slave
XPT2 m2   cn   s1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT2 m2   cp   s1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS1 s2   s1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPS2 s2   PB   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNS1 s2   s1   ns  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XNS2 ns   PB   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XPS3 s3   s2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNS3 s3   s2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPF2 s3   cp   s1  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNF2 s3   cn   s1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter
XPQ  Q    s3   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    s3   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends pdff_draft
