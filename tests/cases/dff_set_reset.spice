* ------------------------------------------------------------------
* dff_set_reset.spice   flop with asynchronous set and reset for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. Q takes D at the rising edge of
* CLK. Each loop is closed by two NOR gates, one taking S and one taking
* R, so either forces master and slave alike whatever the clock: S high
* sets Q to 1 and R high resets it to 0. While both are high S wins at Q,
* and the one released last decides the stored level.
.subckt dff_set_reset D CLK S R Q VDD VSS

* clock phases
XPC1 cn   CLK  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC1 cn   CLK  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 cp   cn   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC2 cp   cn   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* master, m2 = !(m1 | S) and m3 = !(m2 | R)
XPT1 D    cp   m1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT1 D    cn   m1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM1 pm2  m1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPM2 m2   S    pm2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNM1 m2   m1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNM2 m2   S    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM3 pm3  m2   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XPM4 m3   R    pm3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNM3 m3   m2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNM4 m3   R    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPF1 m3   cn   m1  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNF1 m3   cp   m1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* slave, s2 = !(s1 | R) and s3 = !(s2 | S)
XPT2 m2   cn   s1  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT2 m2   cp   s1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS1 ps2  s1   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPS2 s2   R    ps2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNS1 s2   s1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNS2 s2   R    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS3 ps3  s2   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XPS4 s3   S    ps3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNS3 s3   s2   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNS4 s3   S    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPF2 s3   cp   s1  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNF2 s3   cn   s1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output buffer
XPQ  Q    s3   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNQ  Q    s3   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends dff_set_reset
