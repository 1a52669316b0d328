* ------------------------------------------------------------------
* tdc_dff_1.spice   sampling D flip-flop bit of a tap
* ------------------------------------------------------------------
* The master is transparent while CLK is low and the slave while CLK is
* high, so Q takes D at the rising edge. clkn and clkp are the local clock
* phases.
*
* The sampling instant of this flop adds directly to the tap position,
* so the input stage is sized for a small and symmetric aperture. The
* input inverter keeps the kit inverter's ratio of about 1.5 between
* PMOS and NMOS width, which puts its threshold near VDD/2, so that a
* rising and a falling D reach the master gate in about the same time.
* It is small, and so are the master's keeper devices, so the node m1
* that the clock edge closes carries little charge. Both clock phases
* come from inverters of the same size, so the master gate's PMOS and
* NMOS are switched by edges of like strength.
.subckt tdc_dff_1 D CLK Q VDD VSS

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

.ends tdc_dff_1
