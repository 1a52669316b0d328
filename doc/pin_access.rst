tapbank pin access
==================

1 Design
--------

The pin-row block proves that OpenROAD reaches every router pin of the central cells from the cells'
LEF alone, in a run much shorter than the full block tdc_bank16. It is a small block of five slice rows and two
rows of kit cells, placed and routed on the block's own tracks by the global and detailed routers of
OpenROAD. Each slice pin that the router must reach is driven by an sg13g2_buf_1 or drives one, and
the nets that the slices complete by abutment are marked special so that the router leaves them
alone. Its sources are tapbank/block/pinrow.py, which writes the structural netlist build/pinrow/pinrow.v
for the slice spec's n, and block/pinrow/pinrow.tcl, the OpenROAD script, which takes the width of
the slice rows from the delay array's LEF and reads block/tdc_bank16/make_tracks.tcl for the tracks.

The slices stand at fixed places from the west die edge. The rows are listed below from the bottom,
each mirrored against the one beneath so that neighbouring rows share a rail.

.. csv-table::
   :header: "Row", "Orientation", "Cells", "Complete by abutment"
   :widths: 6, 12, 42, 40

   "0", "R0", "tdc_array_dly", "VCTRL and the line input from the west edge, each tap to the flop above"
   "1", "MX", "tdc_array_dff", "each flop's D from the tap below"
   "2", "R0", "tdc_cap, tdc_dly_1, tdc_dff_1, tdc_latrd_1, tdc_cap", "VCTRL and the line input from the west edge, the flop's D from the stage above"
   "3", "MX", "tdc_cap, tdc_dff_1, tdc_dly_1, tdc_latrd_1, tdc_cap", "the flop's D from the stage below, the bitline to both rows beside it"
   "4", "R0", "tdc_array_latrd", "the third bitline, down through both latch bits below, which stand in the third slice column"
   "5 and 6", "MX, R0", "sg13g2_buf_1 and fill cells, placed by OpenROAD", "none"

Rows 2 and 3 swap the stage and the flop, so that a tap meets its flop across the shared VDD rail in
both directions. Every single cell is thus placed in both orientations, and every array in one. The
kit cells also fill the 40 sites east of the slices. Two Metal4 straps there join the rails through
via stacks and carry the VDD and VSS pins. The router works on Metal2 to Metal5, and the other pins
stand on the north, south and east edges.

2 Run
-----

`make pinrow` runs the script in a fresh folder, build/pinrow, with one thread, and is part of
`make`. It reads the committed LEF in lef/, which is the view a library user's router reads, and
`signoff run` compares that LEF with the one just built. The run stands only if
`python -m tapbank.block.pinrow check build/pinrow` passes on its reports. That check fails on any of the
items below, and on a missing or garbled report, log line or violation file.

.. csv-table::
   :header: "Item", "Source", "Passes when"
   :widths: 30, 36, 34

   "Pins without an access point", "the detailed router's pin access summary", "both stdCellPinNoAp and macroNoAp are 0"
   "Router errors", "every [ERROR] line of the log", "there is none"
   "Violations", "the last violation count of the detailed router, and its violation file", "both are 0"
   "Access points", "access.toml, the preferred points of every slice pin on a routed net", "each pin has one"
   "Routed nets", "access.toml, every signal net", "each net of two terms or more that is not special has wiring"

A pin-access failure stops OpenROAD with an error, so `make pinrow` fails there before the check is
reached. Once the check passes, `python -m tapbank.block.stream` writes build/pinrow/pinrow.gds from the
routed DEF, taking every cell from the drawn GDS in build/gds and the kit's GDS, never from a LEF. The
routed check of `signoff run` judged the pin row until tdc_bank16 was built, and now judges the bank
(tapbank block tdc_bank16). The pin row stays as the quick run of the covered-pin fault.

3 Results
---------

The figures below come from `make pinrow` on the cells drawn at P = 19 sites with arrays of n = 4
slices, in the commit that drew the Metal1 grid square for M1.e, with OpenROAD 26Q2 on one thread,
whose run repeats exactly. The routed check is the one of `signoff
run` in the commit that set the slice pitch once more, when the pin row was the routed block. The run
times are those of the circuit placer's cells, from a fresh clone of commit 1dc79f8 on two cores,
where `make pinrow` run alone took 101 s, of which pin access took 65 s and detailed routing 34 s.

.. csv-table::
   :header: "Figure", "Value"
   :widths: 60, 40

   "Instances, of which fill cells", "114, 63"
   "Kit buffers placed by OpenROAD", "38"
   "Slice pins reached by the router", "41"
   "Routed signal nets", "77"
   "Access points generated, valid planar, valid with a via", "622, 133, 409"
   "Pins without an access point", "0"
   "Violations left by the detailed router", "0"
   "Wire length, of which Metal2, Metal3 and Metal4", "978 um, 443, 494 and 40 um"
   "signoff routed check", "every cell used as now drawn, DRC clean, LVS 440 devices match"

4 Access points
---------------

The table gives the access point that the detailed router chose for each slice pin on a routed net.
Positions are in the cell's own frame, also for a mirrored row. The access directions are those of
the placed cell, where up is a via to the layer above. It is printed by
`python -m tapbank.block.pinrow table build/pinrow` from the run of section 3.

=============== ===== ====== ====== ====== ====== ============= ===========
Cell            Pin   Orient Layer  x (um) y (um) Access        Instances
=============== ===== ====== ====== ====== ====== ============= ===========
tdc_array_dff   CLK1  MX     Metal1 8.820  2.220  up            dff_array
tdc_array_dff   CLK2  MX     Metal1 17.940 2.220  up            dff_array
tdc_array_dff   CLK3  MX     Metal1 27.060 2.220  up            dff_array
tdc_array_dff   CLK4  MX     Metal1 36.180 2.220  up            dff_array
tdc_array_dff   Q1    MX     Metal2 9.840  2.100  south east up dff_array
tdc_array_dff   Q2    MX     Metal2 18.960 2.100  south east up dff_array
tdc_array_dff   Q3    MX     Metal2 28.080 2.100  south east up dff_array
tdc_array_dff   Q4    MX     Metal2 37.200 2.100  south east up dff_array
tdc_array_dly   n4    R0     Metal3 34.020 1.680  west up       dly_array
tdc_array_latrd BL1   R0     Metal2 6.720  0.000  south         latrd_array
tdc_array_latrd BL2   R0     Metal2 15.840 0.000  south         latrd_array
tdc_array_latrd BL3   R0     Metal2 24.960 0.000  south         latrd_array
tdc_array_latrd BL4   R0     Metal2 34.080 0.000  south         latrd_array
tdc_array_latrd D1    R0     Metal2 2.880  1.260  north up      latrd_array
tdc_array_latrd D2    R0     Metal2 12.000 1.260  north up      latrd_array
tdc_array_latrd D3    R0     Metal2 21.120 1.260  north up      latrd_array
tdc_array_latrd D4    R0     Metal2 30.240 1.260  north up      latrd_array
tdc_array_latrd G1    R0     Metal1 3.360  1.740  up            latrd_array
tdc_array_latrd G2    R0     Metal1 12.480 1.740  up            latrd_array
tdc_array_latrd G3    R0     Metal1 21.600 1.740  up            latrd_array
tdc_array_latrd G4    R0     Metal1 30.720 1.740  up            latrd_array
tdc_array_latrd RE1   R0     Metal1 8.640  1.740  up            latrd_array
tdc_array_latrd RE2   R0     Metal1 17.760 1.740  up            latrd_array
tdc_array_latrd RE3   R0     Metal1 26.880 1.740  up            latrd_array
tdc_array_latrd RE4   R0     Metal1 36.000 1.740  up            latrd_array
tdc_dff_1       CLK   MX     Metal1 7.380  2.180  up            dff_1
tdc_dff_1       CLK   R0     Metal1 7.380  2.180  up            dff_0
tdc_dff_1       Q     MX     Metal2 8.400  2.100  south east up dff_1
tdc_dff_1       Q     R0     Metal2 8.400  1.260  south east up dff_0
tdc_dly_1       A     MX     Metal3 0.360  1.680  south west up dly_1
tdc_dly_1       VCTRL MX     Metal3 0.360  0.840  north west up dly_1
tdc_dly_1       Z     MX     Metal3 5.400  1.680  south west up dly_1
tdc_dly_1       Z     R0     Metal3 5.280  1.680  north west up dly_0
tdc_latrd_1     BL    MX     Metal2 5.280  3.780  south         latrd_1
tdc_latrd_1     BL    R0     Metal2 5.280  0.000  south         latrd_0
tdc_latrd_1     D     MX     Metal2 1.440  1.260  south up      latrd_1
tdc_latrd_1     D     R0     Metal2 1.440  1.260  north up      latrd_0
tdc_latrd_1     G     MX     Metal1 1.920  1.680  up            latrd_1
tdc_latrd_1     G     R0     Metal1 1.920  1.680  up            latrd_0
tdc_latrd_1     RE    MX     Metal1 7.200  1.620  up            latrd_1
tdc_latrd_1     RE    R0     Metal1 7.200  1.620  up            latrd_0
=============== ===== ====== ====== ====== ====== ============= ===========


A router pin whose net runs in Metal2 inside the cell carries that Metal2 in its LEF port, since the
router would otherwise take the net's own wire for an obstruction over its Metal1. The latch's D, the
flop's Q and their array members are reached on that Metal2, from the side or by a via from above,
and every other router pin by a via from above onto its Metal1, which is the access that the
generator reserves for it (design review finding GR-2). The delay stage's Metal3 pins in row 3 take points at
the cell's west edge, open to the west and to a via, and each bitline takes a point at a cell edge.

5 Planted fault
---------------

tests/faults/covered_flop_pin.patch is a deliberate test bug in block/pinrow/pinrow.tcl. Once the
library's LEF is read, it gives pin D of tdc_dff_1 a Metal2 rectangle over each Metal1 rectangle of
CLK, so it covers CLK wherever the generator has drawn it and needs no edit when the flop is laid out
again. It is a [[fault]] entry of signoff/tapbank.toml whose command is `make pinrow`. In the patched
copy OpenROAD stops at pin access with no access point for dff_0/CLK, and the command fails.
