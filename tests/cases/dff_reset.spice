* ------------------------------------------------------------------
* dff_reset.spice   flop with an asynchronous reset for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Q takes D at the rising edge of
* CLK, and R high forces the master's feedback NOR and the slave's
* forward NOR low, so both store 0 and Q is 0 whatever the clock. The
* master is transparent while CLK is low and the slave while it is high,
* each closed by a NOR, an inverter and a transmission gate.
.subckt dff_reset D CLK R Q VDD VSS

* clock phases
XPC1 cn   CLK  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC1 cn   CLK  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 cp   cn   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC2 cp   cn   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* master
XPT1 D    cp   m1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT1 D    cn   m1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM1 m2   m1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNM1 m2   m1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM2 pm   m2   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPM3 m3   R    pm  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNM2 m3   m2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNM3 m3   R    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPF1 m3   cn   m1  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNF1 m3   cp   m1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* slave
XPT2 m2   cn   s1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT2 m2   cp   s1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS1 ps   s1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPS2 s2   R    ps  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNS1 s2   s1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNS2 s2   R    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS3 s3   s2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNS3 s3   s2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPF2 s3   cp   s1  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNF2 s3   cn   s1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output buffer
XPQ  Q    s3   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    s3   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends dff_reset
