* ------------------------------------------------------------------
* tdc_latrd_1.spice   latch bit with a three-state bitline driver
* ------------------------------------------------------------------
* The latch is transparent while G is high. Its keeper inverter is long
* and narrow, so the input gate overwrites it. The three-state inverter
* drives BL with the inverse of the stored node while RE is high, and
* leaves BL to the other words of the column while RE is low. No device
* is wider than 0.50 um, which keeps the Metal1 rows beside the channel
* free of straps for the wires that cross the bitline.
.subckt tdc_latrd_1 D G RE BL VDD VSS

* control phases
XPG  gn   G    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNG  gn   G    VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XPR  ren  RE   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNR  ren  RE   VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1

* latch
XPT  D    gn   n1  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNT  D    G    n1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPL  q    n1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNL  q    n1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPK  n1   q    VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XNK  n1   q    VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1

* three-state read driver
XPD  pd   q    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPE  BL   ren  pd  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNE  BL   RE   nd  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XND  nd   q    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

.ends tdc_latrd_1
