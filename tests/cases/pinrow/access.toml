# A pin-row access report in the form that block/pinrow/pinrow.tcl writes,
# cut down to two flops and a latch bit for the checker's tests.

[[pin]]
instance = "dff_0"
cell     = "tdc_dff_1"
pin      = "CLK"
orient   = "R0"
net      = "clk_0_pin"
points   = [["Metal1", 3.230, 1.680, "up"]]

[[pin]]
instance = "dff_1"
cell     = "tdc_dff_1"
pin      = "CLK"
orient   = "MX"
net      = "clk_1_pin"
points   = [["Metal1", 3.230, 1.680, "up"]]

[[pin]]
instance = "dff_1"
cell     = "tdc_dff_1"
pin      = "Q"
orient   = "MX"
net      = "q_1_pin"
points   = [["Metal1", 1.740, 1.140, "up"]]

[[pin]]
instance = "latrd_0"
cell     = "tdc_latrd_1"
pin      = "BL"
orient   = "R0"
net      = "bl"
points   = [["Metal2", 5.760, 0.000, "south"], ["Metal2", 5.760, 3.780, "north"]]

[[net]]
name    = "clk_0_pin"
terms   = 2
special = false
routed  = true

[[net]]
name    = "clk_1_pin"
terms   = 2
special = false
routed  = true

[[net]]
name    = "q_1_pin"
terms   = 2
special = false
routed  = true

[[net]]
name    = "bl"
terms   = 2
special = false
routed  = true

[[net]]
name    = "tap_0"
terms   = 2
special = true
routed  = false

[[net]]
name    = "spare"
terms   = 1
special = false
routed  = false
