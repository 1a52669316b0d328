* ------------------------------------------------------------------
* tg_flop.spice   transmission-gate master-slave flop for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. The master is transparent while
* CLK is low and the slave while CLK is high, so Q takes D at the rising
* edge. clkn and clkp are the two local clock phases.
.subckt tg_flop D CLK Q VDD VSS

* clock phases
XPC1 clkn CLK  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC1 clkn CLK  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC2 clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* input inverter
XPD  db   D    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XND  db   D    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* master
XPT1 db   clkp m1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT1 db   clkn m1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM  m2   m1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNM  m2   m1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPF1 pm   m2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPE1 m1   clkn pm  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNE1 m1   clkp nm  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNF1 nm   m2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* slave
XPT2 m2   clkn s1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT2 m2   clkp s1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS  s2   s1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNS  s2   s1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPF2 ps   s2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPE2 s1   clkp ps  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNE2 s1   clkn ns  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNF2 ns   s2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter
XPQ  Q    s2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    s2   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends tg_flop
