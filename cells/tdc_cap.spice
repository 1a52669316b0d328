* ------------------------------------------------------------------
* tdc_cap.spice   slice end cap with well and substrate ties
* ------------------------------------------------------------------
* No device. The ties under the rails join NWell to VDD and the substrate
* to VSS, and VCTRL and LINE cross the cap on Metal3.
.subckt tdc_cap VCTRL LINE VDD VSS
.ends tdc_cap
