* ------------------------------------------------------------------
* tdc_dly_1.spice   NMOS-starved delay stage with its tap buffer
* ------------------------------------------------------------------
* The starving devices are 0.20 um long. At that length the threshold is
* higher than at 0.5 um, so a starving device of a given width carries
* about the same current at VCTRL = 0.45 V as a 0.5 um one but far more
* near VDD, which widens the ratio between the slow and fast ends.
*
* On the extracted line most of each node's load is wire, so the fast end
* is set by the switching devices and the slow end by the starving ones.
* The switching devices are single fingers as wide as their rows allow,
* which brought the fast end at ss within Δt_d / 1.15, and the starving
* devices were then narrowed until the slow end at ff and 125 C stayed above
* 1.15 Δt_c, with about 2% left at either end (tapbank delay stage timing, section 3).
* XS2 is wider than XS1 because Z carries the next stage, the tap buffer and
* the line's wire, which keeps the rising and falling delays close. The tap
* buffer is near the minimum width so that it hardly loads Z.
.subckt tdc_dly_1 A Z TP VCTRL VDD VSS

* first starved inverter
XP1 mid A     VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XN1 mid A     s1  VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XS1 s1  VCTRL VSS VSS sg13_lv_nmos w=1.00u l=0.20u ng=2 m=1

* second starved inverter
XP2 Z   mid   VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XN2 Z   mid   s2  VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XS2 s2  VCTRL VSS VSS sg13_lv_nmos w=1.35u l=0.20u ng=2 m=1

* tap buffer
XP3 buf Z     VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN3 buf Z     VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP4 TP  buf   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN4 TP  buf   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

.ends tdc_dly_1
