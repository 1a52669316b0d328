* ------------------------------------------------------------------
* tdc_latrd_1.spice   latch bit with a three-state bitline driver
* ------------------------------------------------------------------
* The latch is transparent while G is high. Its keeper is an inverter
* that a transmission gate joins to n1 only while G is low, so the input
* gate never fights it and the sampling flop writes either level at every
* corner. The keeper's output is always driven, so the closing edge of G
* finds the same charge whatever the bit held before.
* The three-state inverter drives BL with the inverse of the stored node
* while RE is high, and leaves BL to the other words of the column while
* RE is low. Its pull-up pair is two fingers wide, so that a stored 1
* flips the block's bitline keeper at the cold corners. No finger is
* wider than 0.50 um, which keeps the Metal1 rows beside the channel free
* of straps for the wires that cross the bitline.
*
* The enable devices sit next to BL, so a write while RE is low never
* shares charge with a bitline that another word drives. The nodes
* between the series pairs are held at their rails while RE is low, so a
* read starts from the same charge whatever the bit did before.
.subckt tdc_latrd_1 D G RE BL VDD VSS

* control phases
XPG  gn   G    VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNG  gn   G    VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XPR  ren  RE   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNR  ren  RE   VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1

* input gate and forward inverter
XPT  D    gn   n1  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNT  D    G    n1  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPL  q    n1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNL  q    n1   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* keeper inverter and the gate that joins it to n1 while G is low
XPK  kb   q    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNK  kb   q    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPKG n1   G    kb  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNKG n1   gn   kb  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* three-state read driver
XPD  pd   q    VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=2 m=1
XPE  BL   ren  pd  VDD sg13_lv_pmos w=1.00u l=0.13u ng=2 m=1
XNE  BL   RE   nd  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XND  nd   q    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* driver nodes held while RE is low
XPH  pd   RE   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNH  nd   ren  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

.ends tdc_latrd_1
