# ------------------------------------------------------------------
# dly.py   tdc_dly_1, the NMOS-starved delay stage
# ------------------------------------------------------------------
from tapbank.slices import DELAY

NAME    = DELAY.name
NETLIST = DELAY.netlist
PINS    = DELAY.pins
