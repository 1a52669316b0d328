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
   "lock_1, lock_11", "output", "TP of replica stages 1 and 11, each through an sg13g2_buf_1, on the south edge under its buffer"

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
replica input are placed on their rows' T2 at the same edge and routed. Each lock pin stands on the
south die edge, on the Metal2 track over its buffer's output, so that both lock wires have the same
length and load, since the replica's span is taken between the two pins.

A stage whose output crosses a cap column also drives the cap's 1.44 um of T2. Every other hop of
both lines therefore carries a Metal3 stub of the same length and 0.2 um wide, rising from T2 at the
join of the two stages into the half of the row away from T1, where the slices hold no other Metal3.
The detailed placer's checks refuse special wiring on a layer of the pins beneath it, so from global
routing on each stub's place is a routing obstruction (reserve_stubs.tcl), and before the final
report the stubs are drawn as the hop nets' special wiring (draw_stubs.tcl). The array's own hops
are nets of the netlist for that reason.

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
   "keep.tcl, place_slices.tcl, pdn.tcl, pins.tcl, reserve_stubs.tcl, report.tcl, draw_stubs.tcl", "kept as source", "the flow's hooks"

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

7 Extracted lines and their rows
--------------------------------

`make lines` cuts the four bottom rows out of the routed GDS, with the lock buffers, the replica, the
data line, the flops and every top-level wire in those rows, and extracts them flat with the kit's
Magic rules, capacitance only, into build/lines/tdc_bank16_lines.spice. Labels name each tap, each
hop, the line's output, the replica's lock taps and lock pins, the flops' clocks, the inputs and the
rails. A wire cut at the edge of the rows is left with capacitance alone, so it goes to ground, and
every transistor is marked pre_layout=0, as signoff marks the cells' netlists, since the kit's models
otherwise add estimated layout parasitics to the extracted ones. Without that mark the stage ran 24%
slow.

`python -m tapbank.block.linebench`, run by `signoff run` as the command of bench routed_line at tt
and ss with each corner's vctrl_data, drives the hit and the reference clock with one rising and one
falling edge, holds the flops' clocks low and measures where every probe crosses half the supply. Its
second simulation sets the stage that signoff extracts between a driver and a load, once alone and
once with a tdc_cap on its output. The rows below judge its figures. Stage 1 is driven by the input
pin and the last tap by the output pin's route, so the equality leaves stage 1 out and the tap rows
print the sixteenth delay without judging it.

.. csv-table::
   :header: "Row", "Figure", "Bound"
   :widths: 18, 56, 26

   "hop_equality", "mean delay of the stages whose output crosses a cap column over that of the others, less one, on the worse edge", "within 1%"
   "replica_lock", "replica from lock_1 to lock_11, mean of the rising and falling spans", "10 Δt_d within 2%, 1960 to 2040 ps"
   "tap_to_tap_1 to 16", "rising delay from each tap to the next, the last to line_out", "printed"

The bitline bench build/benches/bitline_read.sp sets four extracted tdc_latrd_1 on one bitline with
the block's sg13g2_sighold keeper, its sg13g2_buf_1 output buffer and the routed wire of the block's
bitline with the most, which `python -m tapbank.benches bitline` reads from the flow's SPEF (3.37 fF
of bitline_9 in this build). The flow's final report gives each bitline about 37.5 fF, but that is
OpenSTA's pin load, 26.8 fF of it the keeper's rise capacitance, and the bench carries the keeper
itself. The bench writes 1, 0, 1 and 0 into words 0 to 3 and reads them in turn, word 3 first as
well, so that every read moves the bitline, with a gap after each read in which no word drives it.
Its rows run at tt and ss, each at -40 C, 25 C and 125 C, and are listed below with the figures of
`signoff run signoff/tapbank.toml` in the commit that drew the Metal1 grid square for M1.e.

.. csv-table::
   :header: "Row", "Figure", "Bound", "tt -40 C", "tt 25 C", "tt 125 C", "ss -40 C", "ss 25 C", "ss 125 C"
   :widths: 14, 30, 10, 8, 8, 8, 8, 8, 8

   "bitline_read", "distance of the bitline from its rail at the end of each read, over VDD, worst word", "at most 0.1", "0.00005", "0.00008", "0.00018", "0.00005", "0.00009", "0.00018"
   "bitline_hold", "drift of the held bitline in each gap, over VDD, worst gap", "at most 0.1", "0.00019", "0.00041", "0.00069", "0.00041", "0.00082", "0.00147"
   "bitline_read_delay", "read enable to the bitline's half swing, slowest word, ps", "printed", "262.9", "240.8", "215.6", "531.6", "443.9", "354.2"

The slowest read is a rising one, in which the read driver pulls the bitline up against the keeper,
which still holds the low level of the word before. It is slowest cold, where the keeper's NMOS is
strongest against the driver's PMOS pair, and takes at most 263 ps at tt and 532 ps at ss. A falling
read takes 160 to 173 ps at tt and 259 to 272 ps at ss. tdc_bank16.sdc holds the whole read path,
from read through the read decoder, the word's RE, the bitline and its output buffer to data_out, to
2.0 ns. OpenSTA gives that path 1.29 ns at typical in the flow's final report, 0.34 ns of it from RE
to BL by the library's Liberty with the keeper as a pin load, against the bench's 241 ps at tt 25 C.
The flow times the block at typical only, so the path is not timed at ss.

The write bench build/benches/latch_write.sp sets an extracted tdc_dff_1 on D of four extracted
tdc_latrd_1, as in a column of the block. The flop takes 0, 1 and 0 in turn, after each the G of
word 0 opens while the other three words keep G and RE low, and word 0's RE then reads the bit back
onto the column's open bitline. Its row, from the same run, judges the second and the third write.

.. csv-table::
   :header: "Row", "Figure", "Bound", "tt -40 C", "tt 25 C", "tt 125 C", "ss -40 C", "ss 25 C", "ss 125 C"
   :widths: 14, 30, 10, 8, 8, 8, 8, 8, 8

   "latch_write", "distance of the bit read back from its rail after 1 over 0 and 0 over 1, over VDD, worse write", "at most 0.1", "0.00022", "0.00032", "0.00057", "0.00021", "0.00033", "0.00064"

The planted patch tests/faults/no_hop_stubs.patch leaves the stubs undrawn, and signoff's faults
check runs the flow again in a copy and finds hop_equality failing. A unit test cuts the stubs out of
a copy of the block and holds the line's equality figure, then on the crossing stages' side, within
a factor of 1.6 of the second simulation's.

8 Results
---------

The figures below are from `make block` and `make lines` with eight cores on the work tree of the
commit that drew the Metal1 grid square for M1.e, `signoff run signoff/tapbank.toml` on them, and
`python -m tapbank.block.sweep` on the routed netlist.

.. csv-table::
   :header: "Figure", "Value"
   :widths: 50, 50

   "Die", "187.68 um by 60.48 um, 11351 um²"
   "Die area a tap", "709.4 um²"
   "Cell area, with the clock trees", "5476 um²"
   "Utilisation of the core", "68%"
   "Routed wire length", "4303 um"
   "signoff routed check", "pass, no DRC violation, LVS matching"
   "Hit against stop", "180 offsets, code 0 to 16, one tap each 210.0 ps"
   "hop_equality at tt and ss", "0.633% and 0.454%, and 1.403% and 1.016% without the stubs in the faults check"
   "replica_lock at tt and ss", "1983.0 ps and 1986.7 ps"
   "Rising tap-to-tap delays 1 to 15", "203.26 to 206.28 ps, the lower of tt and ss"

9 Beside the kit-cell bank
--------------------------

`make kit-block`, which is not part of `make`, builds the same bank from kit cells alone with the same
flow and periphery: an sg13g2_dlygate4sd1_1 line and replica, an sg13g2_dfrbpq_1 register, and
sg13g2_dlhq_1 latches with sg13g2_ebufn_2 drivers, placed by the flow. Its tap-to-tap delays come
from OpenSTA on the routed kit line with the flow's SPEF and the kit's typical Liberty, since the kit's
delay cell has no bias to lock. The kit-cell figures below are from `make kit-block` on the work tree
committed as 7e5e26d, whose kit bank the latch bit's repair leaves as it was, and those of tdc_bank16
are from section 8. None of them is a gate.

.. csv-table::
   :header: "Figure", "tdc_bank16", "Kit cells"
   :widths: 40, 30, 30

   "Die", "187.68 um by 60.48 um", "150.82 um by 80.21 um"
   "Die area a tap", "709.4 um²", "756.1 um²"
   "Cell area, with the clock trees", "5476 um²", "6066 um²"
   "Utilisation of the core", "68%", "67%"
   "Routed wire length", "4303 um", "7023 um"
   "Rising tap-to-tap delays 1 to 15", "203.26 to 206.28 ps, extracted line, lower of tt and ss", "128.0 to 158.1 ps, by OpenSTA at typical"
