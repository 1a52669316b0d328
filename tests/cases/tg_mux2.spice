* ------------------------------------------------------------------
* tg_mux2.spice   transmission-gate two-input multiplexer for generator tests
* ------------------------------------------------------------------
* A generator case, not a library cell. X = S ? A1 : A0. The inputs are
* inverted before the gates so that no input drives a pass device, and
* the output inverter restores the sense.
.subckt tg_mux2 A0 A1 S X VDD VSS

* select and input inverters
XPS  sn   S    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNS  sn   S    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP0  a0n  A0   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN0  a0n  A0   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1  a1n  A1   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN1  a1n  A1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* transmission gates
XPT0 a0n  S    m   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT0 a0n  sn   m   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPT1 a1n  sn   m   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT1 a1n  S    m   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* output inverter
XPX  X    m    VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNX  X    m    VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.ends tg_mux2
