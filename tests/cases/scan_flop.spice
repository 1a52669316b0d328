* ------------------------------------------------------------------
* scan_flop.spice   multiplexed scan flop for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Q takes SE ? SI : D at the rising
* edge of CLK. The multiplexer is that of tg_mux2 and the flop that of
* tg_flop. The multiplexer's node dm carries the inverted data, as the
* flop's db does, so the inverters between them are left out.
.subckt scan_flop D SI SE CLK Q VDD VSS

* clock phases
XPC1 clkn CLK  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC1 clkn CLK  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC2 clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* select and input inverters
XPE  sen  SE   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNE  sen  SE   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPD  dn   D    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XND  dn   D    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPI  sin  SI   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNI  sin  SI   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* multiplexer transmission gates
XPT0 dn   SE   dm  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT0 dn   sen  dm  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPT1 sin  sen  dm  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT1 sin  SE   dm  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* master
XPT2 dm   clkp m1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT2 dm   clkn m1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM  m2   m1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNM  m2   m1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPF1 pm   m2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPE1 m1   clkn pm  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNE1 m1   clkp nm  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNF1 nm   m2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* slave
XPT3 m2   clkn s1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT3 m2   clkp s1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS  s2   s1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNS  s2   s1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPF2 ps   s2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPE2 s1   clkp ps  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNE2 s1   clkn ns  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNF2 ns   s2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter
XPQ  Q    s2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    s2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends scan_flop
