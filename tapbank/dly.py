# ------------------------------------------------------------------
# dly.py   tdc_dly_1, the NMOS-starved delay stage
# ------------------------------------------------------------------
from tapbank.grid import PinPlan

NAME = "tdc_dly_1"

PINS = {
    "A":     PinPlan("INPUT",  "T2", "left"),
    "Z":     PinPlan("OUTPUT", "T2", "right"),
    "TP":    PinPlan("OUTPUT", "TD"),
    "VCTRL": PinPlan("INPUT",  "T1", "full"),
}
