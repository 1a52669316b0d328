tapbank block tdc_bank16
========================

1 Design
--------

tdc_bank16 is the first block built from the library. It holds a 16-tap data line with its line-end
stage, a 16-bit sample register, a 4-word by 16-bit latch array read onto Metal2 bitlines, and a
12-stage replica line that a delay-locked loop outside the block locks. OpenROAD-flow-scripts builds
it on the ihp-sg13g2 platform from the library's committed LEF and Liberty and its built GDS, as a
user of the library would. The slices stand at fixed places, and the flow places and routes only the
kit cells of the periphery around them.

The rows are listed below from the bottom of the core. Each row is mirrored against the one beneath,
so neighbouring rows share a rail, and each row begins with its tap-column array (a cap, n slices and
a cap) and goes on with single slices and caps.

.. csv-table::
   :header: "Core row", "Orientation", "Cells", "Joined by abutment"
   :widths: 8, 11, 45, 36

   "0", "R0", "one sg13g2_buf_1 under each lock tap, other kit cells placed by the flow", "none"
   "1", "MX", "replica: 12 tdc_dly_1", "rails, T1, T2"
   "2", "R0", "data line: 16 tdc_dly_1 taps and the line-end stage", "rails, T1, T2, each TP to its flop on TD"
   "3", "MX", "16 tdc_dff_1 under taps 1 to 16", "rails, D from the tap above"
   "4 to 7", "R0, MX, R0, MX", "16 tdc_latrd_1 each, one row a word", "rails, each bitline through the four rows"
   "8 to 11", "R0, MX, R0, MX", "periphery kit cells placed by the flow", "none"

A cap column stands at the start of every row, after every n slices of the slice spec and at the end
of the data line, at the same place in every row. At P = 19 sites and n = 4 the data line spans 17
slice columns and six cap columns, 163.68 um. The column under the line-end stage holds no flop or
latch and is filled with kit fill cells that the placement script puts there.

2 Ports
-------

The block's pins are listed below.

.. csv-table::
   :header: "Pin", "Direction", "Function"
   :widths: 16, 10, 74

   "hit", "input", "the edge to be timed, into the data line"
   "stop", "input", "the sample edge, taken by the user from the reference clock"
   "replica_in", "input", "the reference clock, into the replica line"
   "vctrl", "input", "the delay bias of both lines"
   "reset_n", "input", "sets the write pointer to word 0 while low"
   "read, read_address[1:0]", "input", "selects the word read onto the bitlines while read is high"
   "data_out[16:1]", "output", "the bitlines through their output buffers, bit i from tap i"
   "line_out", "output", "TP of the line-end stage"
   "lock_1, lock_11", "output", "TP of replica stages 1 and 11, each through an sg13g2_buf_1"

3 Operation
-----------

The hit runs down the data line, and each stop edge reaches the 16 flops through the sample clock
buffer, so the register holds a thermometer code of the taps that the hit passed before the stop. A
hit never clocks its own register. Each write gate is an sg13g2_lgcp_1 that latches its word select
while stop is low, so the word that the write pointer names opens for the high phase of the next stop,
after the register has sampled, and closes at the stop's falling edge. The pointer advances on each
stop, so the array keeps the last four samples. While read is high, the read decoder raises the read
enable of one word, whose bits drive the bitlines. Each bitline has an sg13g2_sighold keeper and an
sg13g2_buf_1 output buffer.

Stage 16 drives the line-end stage, so it sees the load of every other stage, and line_out is the
line-end stage's TP. The replica line carries the reference clock on the same VCTRL. Its lock pins
are ten stages apart, each through the same kit buffer placed under its tap at the same offset, and
stage 12 loads stage 11 as the line-end stage loads stage 16.

4 Nets and power
----------------

Only a net whose every terminal is joined by abutment is marked special, so that the router leaves it
alone. These are the hops of both lines on T2 and each tap's TP to its flop's D on TD. The bitlines,
the lock taps and every periphery net are ordinary nets that OpenROAD routes.

VCTRL is drawn by the placement script. OpenROAD's detailed router stops with DRT-0206, a broken
connectivity check, on VCTRL, whose 29 pins touch one another along T1 in the two delay rows. The
script therefore places the VCTRL pin on the west die edge at the data line's T1 and draws Metal3 from
it to the first cap of the data line and, through a jog in the west margin, to the first cap of the
replica line, and marks VCTRL special. signoff's routed LVS proves every join. The hit and the
replica input are placed on their rows' T2 at the same edge and routed.

The rails are Metal1 followpins across every row. Two Metal4 straps stand east of the slice columns
and join the rails through via stacks there, because a via stack on a rail over a slice would meet
the slices' Metal2 and Metal3 tracks. The straps carry the VDD and VSS pins.

5 Build
-------

`make block` builds the block in build/tdc_bank16 and is part of `make`. The sources in
block/tdc_bank16 are listed below.

.. csv-table::
   :header: "File", "Source", "Content"
   :widths: 20, 24, 56

   "tdc_bank16.v", "written by python -m tapbank.block.bank", "the structural top: rows, replica, kit cells and the periphery instance"
   "slices.tcl", "written by python -m tapbank.block.bank", "the place and orientation of every slice, cap, fill and lock buffer, the special and kept nets, the edge pins and the VCTRL wires"
   "floorplan.mk", "written by python -m tapbank.block.bank", "die and core areas and the slice rows' width"
   "periphery.v", "kept as source", "write pointer, write-word and read-word decoders"
   "periphery.tcl", "kept as source", "Yosys script that maps the periphery onto kit cells"
   "tdc_bank16.sdc", "kept as source", "the stop clock at 2.0 ns and the read path"
   "config.mk", "kept as source", "the flow's configuration, with the library's views added"
   "make_tracks.tcl", "kept as source", "Metal2 at 0.48 um and Metal3 at 0.42 um, the slice spec's tracks"
   "keep.tcl, place_slices.tcl, pdn.tcl, pins.tcl, report.tcl", "kept as source", "the flow's hooks"

`make bank` writes the first three from the slice spec's P and n, and a unit test holds the committed
files equal to what it writes. Yosys maps the periphery first, because its check counts the four
three-state drivers of each bitline as conflicting drivers, and the flow takes the bank's netlist and
the mapped periphery as its synthesis result. Before the floorplan removes buffers and dead logic,
keep.tcl marks the keepers, output buffers and lock buffers and their nets dont-touch. The placement
script puts every slice at its place as FIRM, fills the line-end column, marks the special nets, draws
VCTRL and releases the kit cells for the power grid, whose global connection skips a dont-touch
instance, and keep.tcl marks them again after the grid. The flow's clock tree builds the stop clock
and the four write gates' trees.

6 Checks
--------

`python -m tapbank.block.routed build/tdc_bank16` judges the run before the GDS is written. It fails
on the items of the pin-row check (router errors, pins without access, violations, unrouted nets), on
a track of the track script that differs from the slice spec, on a slice that the routed database
holds at another place or orientation than slices.tcl or that is not fixed, and on a routed netlist
that lacks any part of the rows: 16 taps and the line-end stage, 16 flops clocked from stop, 64 latch
bits on 16 bitlines each with one keeper and one output buffer, and a 12-stage replica whose stages 1
and 11 each drive one lock buffer. `python -m tapbank.block.stream` then writes
build/tdc_bank16/tdc_bank16.gds from the routed DEF and the drawn GDS, and the [routed] entry of
signoff/tapbank.toml names it with the routed database.

The unit tests in tests/test_block.py simulate the periphery's RTL in Icarus (four stops fill the four
words in turn, a fifth overwrites the first, and each read address raises one read enable), and sweep
the hit against the stop on the routed netlist in Icarus, the line's cells annotated by SDF from the
library's Liberty at tt. The sweep steps the stop by 25 ps from 200 ps before the hit to 4.3 ns after
it and checks that the code is a thermometer code that runs from 0 to 16, never falls or skips, that
each tap arrives within one step of the spacing that the Liberty's arcs give, and that the mean step
lies within 10% of Δt_d. The planted patch tests/faults/stop_from_hit.patch clocks the register from
the hit, and the sweep of the patched netlist finds the code stuck at 0.

7 Results
---------

The figures below are from `make block` at commit c1ca267 with eight cores, `signoff run
signoff/tapbank.toml --only routed` on its result, and `python -m tapbank.block.sweep` on its routed
netlist. The two-core times are from a fresh clone of the same commit on two cores, with the other
cores of the machine busy.

.. csv-table::
   :header: "Figure", "Value"
   :widths: 50, 50

   "Die", "187.68 um by 60.48 um, 11351 um²"
   "Die area a tap", "709.4 um²"
   "Cell area, with the clock trees", "5492 um²"
   "Utilisation of the core", "68%"
   "Routed wire length", "4178 um"
   "make block, eight cores and two cores", "115 s and 159 s"
   "signoff routed check, two cores", "pass, 2086 devices match in LVS, no DRC violation, 26 s"
   "Hit against stop", "180 offsets, code 0 to 16, one tap each 210.0 ps"
