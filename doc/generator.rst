tapbank layout generator
========================

1 Design
--------

The generator turns a cell's schematic netlist into a placed and routed transistor layout in four
stages, each a module of the tapbank package. The netlist reader splits every device into fingers. The
placer gives every finger a slot and orientation with CP-SAT. The routing grid lays nodes, links, fixed shapes and terminals
over the placed cell, and the router first negotiates routes with PathFinder and then lets a CP-SAT
feasibility model decide. The drawing stage turns the devices and routes into shapes and writes GDS
and LEF. Every length comes from the rule table and the slice spec.

The stages and their modules are given in the next table.

.. csv-table::
   :header: "Stage", "Module", "Result"
   :widths: 18, 16, 50

   "Netlist", "netlist.py", "devices of the named subcircuit, split into fingers with their span in contact slots"
   "Placement", "place.py", "the start slot and orientation of every finger at a fixed width, and the pairs"
   "Grid", "grid.py", "columns, rows, device shapes, poly contact sites, terminals and the elements each net may use"
   "Routing", "route.py", "the elements of every net and the access node of every router pin"
   "Drawing", "draw.py", "the cell's shapes, pins, rails, wells and ties, written as GDS and LEF"
   "Search", "generator.py", "two sweeps of widths and tries from the row bound up, and the first placement that routes"
   "Solver runs", "solver.py", "one worker, seed 1, a deterministic work limit for placement and routing, and OPTIMAL or an error"

2 Placement
-----------

A placement model fixes the cell's width in contact slots and gives every finger a start slot and an
orientation. A row holds at most one finger in a slot. A PMOS and an NMOS finger overlap only as a
paired column, which they form by starting at the same slot with the same gate net, span and length,
and the solver chooses the pairs. Two fingers of one row that meet at a contact carry the same net
there. A slot empty in both rows is a diffusion break, and a break never stands at an edge of the
placement or beside another. The mirror image of a placement is ruled out by holding the first
finger's gate in the left half, in a cell that owns no track. The model maximises the paired columns,
since a split pair costs gate wiring, and among the placements with the most pairs it takes the one
with the least signal wire along the cell, counted as the half steps that each net crosses. It ends
OPTIMAL or INFEASIBLE within its work limit or the build fails.

The second term was added when the first slot model's tdc_dly_1, which maximised the pairs alone,
carried 3.07 fF of extracted capacitance on the first inverter's output against 1.62 fF in the
circuit placer's layout. In signoff's spec rows on that build its fast end at ss and 125 C rose to
182.4 ps against the 173.9 ps of the range row, where the circuit placer's layout gave 170.4 ps. With
the wire counted, the same row gave 167.0 ps.

The placement bounds the signal nets across the cell. A net reaches from its first place to its
last, where a diffusion counts at its contact slot and a gate at its column's centre, and no half
step may have more nets across it than the cut limit. Each net has two flags at every half step, one
set from its first place on and one set before its last, and it is across where both are set.
Straps and poly contacts close most Metal1 rows to a wire along the cell, so those nets pass in
Metal2, and the rows kept back carry the vertical runs.

A cell that owns a Metal2 track, TD or BL, holds that track's column on a contact slot of the
placement, which the model chooses within the room on each side, and the track's own net reaches it
in the cut. The grid then spreads the free columns on each side of the track apart. A cell that owns
the bitline track BL is also split at the track, because Metal2 cannot cross a full-height Metal2
wire. Each finger is given a side, only BL or a rail may hold a diffusion on the track's column, and
at most two nets have devices on both sides. Those two cross in Metal1, in the rows between the
straps.

The grid's capacity is its count of routing rows less one, five with six rows. The search sweeps the
widths from the row bound, the larger row's sum of finger spans, up to the cell's column count, first
with the cut limit one net below the capacity and then at the capacity, only if the first sweep
routed nothing. The bitline's cell already keeps that margin, so its sweep runs once at four. Each
width has three tries, and each try's model rules out the placements that the earlier tries at that
width took and fails where the most pairs left are fewer than the first try's. The second sweep also
rules out every placement that the first tried at the same width. A try whose placement model is
proved infeasible ends that width. A try whose PathFinder does not settle in its fixed rounds is
recorded and passed by without a solve, and the first try that settles is decided by the routing
model, which must end OPTIMAL. The search records every width, cut limit, try and outcome with the
work and wall time of its models. The cell fails where both sweeps are spent, with a message that
names each try, or where the search spends its budget over all its models or of PathFinder rounds,
whose figures are in section 7. No model is given more work than the budget has left, so the search
never passes it. A model stopped by the budget fails the build as a spent search, and one stopped by
its own work limit or ending any other way than OPTIMAL or INFEASIBLE fails it at once, naming the
tries so far.

This slot model replaced a CP-SAT circuit over candidate columns, which placed the first four cells
and proved the least width of a 24-transistor flop without the cut limit, but whose placement models
under the limit ended UNKNOWN on the 26-transistor flops. tests/circuit_placer.py keeps its width
model as the oracle of one test, in which both models must agree on the least width of a small case.

3 Routing grid
--------------

Columns are one contacted poly pitch apart and pass through the Metal2 track that the cell owns.
Columns closer to a cell edge than half a Metal2 space plus half a via pad are dropped. Rows are one
routing row pitch apart and are laid from track T2, so the line's landings sit on a row. Free columns
go into the placement's diffusion breaks, one a break, and the rest to the sides.

The pitches and margins are computed from the rule table as shown below.

.. csv-table::
   :header: "Quantity", "Formula", "Value (um)"
   :widths: 22, 48, 12

   "Column pitch", "max(Gat.a + max(Gat.b, 2 Cnt.f + Cnt.a), Metal1 pad + M1.b, Metal2 pad + M2.b)", "0.51"
   "Row pitch", "max(Metal1 landing + M1.b, Metal2 pad + M2.b)", "0.50"
   "Metal1 pad", "max(M1.a, Cnt.a + 2 M1.c1, V1.a + 2 V1.c1), at most M1.e_w", "0.29"
   "Metal1 landing", "a pad tall enough for M1.d", "0.29 by 0.32"
   "Metal2 pad", "max(M2.a, V1.a + 2 M2.c1, V2.a + 2 V2.c1)", "0.29"
   "Edge margin", "(M2.b + Metal2 pad) / 2", "0.25"

Metal1 and Metal2 lie only on nodes and on the edges between them, drawn as wide as a pad, so two nets
on different nodes always keep their space. The Metal1 pad is square and no wider than M1.e_w, so no
wire of the grid is a wide line in M1.e and two wires on neighbouring rows may run side by side at
M1.b. The rails are wide lines, and the first and last rows keep M1.e from them. The straps, the rails,
the TD and BL tracks and the Via2 landings on T1 and T2 are fixed shapes, and a node or edge closer to
one than its layer's space may carry only that shape's net, with a link that closes the gap. A poly
contact sits on a gate column at a row where its pad keeps Gat.d from every diffusion, its contact
keeps Cnt.e from diffusion and Cnt.b from every diffusion contact, and its poly keeps Gat.b from every
other gate. It joins the Metal1 node on either side by a stub and keeps every other net off both. Its
Metal1 reaches past the contact by M1.c1 along the stub's line, which section 5 explains.

Every router pin on Metal1 has access nodes. An access node reserves the Metal2 above it and the jog
from it to the nearest block Metal2 track that no track of the slice spec holds.

4 Routing
---------

PathFinder routes each net as a tree of two-terminal pieces, each the cheapest path by OR-Tools
min-cost flow, over 150 rounds at the most. Metal2 and vias cost more than Metal1. An element costs
more for each other net on it, on an element closer than its layer's space, or whose chosen access
node reserves it, and a router pin's access node costs more for each other net on the Metal2 it
reserves. The weight of another net grows each round. After each round the routes are pruned to
trees, with a router pin's tree ending at the access node that its last piece started from, and
checked against every rule of the deciding model. Every element of a broken rule keeps a higher cost
for the rounds after. PathFinder has settled when no rule is broken.

The deciding CP-SAT model gives every net one tree by a single-commodity flow from its first terminal
group. Elements closer than their space carry one net, a near pair of one net must be joined, no metal
dangles, every router pin takes one access node whose reservation no other net touches, the total
wire is at most twice PathFinder's and the Metal2 nodes at most PathFinder's count. An access node
that is also a terminal node may stand without a link, since the strap under it already joins it.
The access nodes of a router pin are alternatives that no shape joins, so a tree may end at them but
never pass through from one to another.

The model runs only on a settled PathFinder, whose trees, with their flows, are its hint and one of
its solutions, so it must end OPTIMAL. Any other end, INFEASIBLE included, fails the build naming the
cell and the model.

5 Drawing
---------

A placement and its routes are drawn only where both models ended OPTIMAL, so a build that fails
writes neither GDS nor LEF. The drawing takes the diffusion, gates, diffusion contacts and straps of
the placement, the fixed track shapes and every element of every routed net, merges the pieces of
each net on each layer and writes them as rectangles. The frame adds the rails, NWell, the pSD bands,
which run past both cell edges, and the tie diffusion under both rails with one contact a site.

Three details keep the kit's rules where the grid alone does not. A poly contact's Metal1 runs past
the contact by the Metal1 endcap on both sides in x, in line with its stub, so that M1.c1 holds
without a notch. A piece of Metal1 or Metal2 smaller than its layer's least area, such as a lone via
landing with the strap end under it, has its bounding box grown about its centre to the landing
height, or to the landing width where a net above or below leaves no room, and the build fails where
neither fits. The TD and BL tracks are drawn at the Metal2 width up to the cell edge, with a full pad
only where a via lands, because the track of a flipped neighbour lies one 0.48 um pitch away.

Every drawn cell, the end cap included, is then checked against M1.e, and the build fails where any
Metal1 keeps less than M1.e from a line wider than M1.e_w over a run longer than M1.e_cr. The kit's
KLayout deck passes a cell with such a gap, so the build checks the rule itself. The unit tests apply
the same check to each cell beside itself in every flip, beside each kit cell of the abutment list,
to the arrays and to the routed block. Beside kit cells they leave out the gaps that the kit cells give
alone, since six cells of sg13g2_stdcell hold such gaps of their own, sg13g2_lgcp_1 of the bank's
periphery among them.

Pins lie on the tracks of the slice spec, as the next table shows.

.. csv-table::
   :header: "Pin", "Layer", "Shape"
   :widths: 14, 12, 60

   "A, Z", "Metal3", "track T2 from the left edge, or to the right edge, to the net's Via2 landing"
   "VCTRL", "Metal3", "track T1 from edge to edge"
   "TP", "Metal2", "track TD from the top routing row to the VDD edge"
   "BL", "Metal2", "track BL from edge to edge"
   "router pins", "Metal1", "every Metal1 shape of the net"
   "VDD, VSS", "Metal1", "the rails with the straps that join them"

6 Generator report
------------------

The build writes build/generator/{cell}.toml beside the GDS of every transistor cell, in the same
run. It records the search, the placement and the routes, and the build never reads it back. The unit
tests that check a library cell's placement, routes or grid read this report and the GDS that make
built, so that make's layout is the only one they see. The grid is rebuilt from the recorded
placement, and the recorded routes are indexes into its elements. The report's tables are listed
below.

.. csv-table::
   :header: "Table", "Fields"
   :widths: 16, 70

   "top level", "cell, width_sites"
   "search", "bound_slots, the row bound, limits, the cut limit of each sweep, spent_work and spent_rounds"
   "search.tries", "slots, limit, try, outcome, placement_work, placement_wall, rounds, routing_work, routing_wall, detail"
   "placement", "status, work, wall, slots, pairs, breaks, cut, cut_limit, track_slot (-1 without an owned track)"
   "placement.columns", "slot, span, gate and each finger's name, slot and flip"
   "routing", "status, work, wall, rounds, metal2, pathfinder_metal2, routes of every net, access node of every router pin"

Work is CP-SAT deterministic time in seconds and repeats exactly, and wall time is in seconds. A
report that lacks a field or holds a value of the wrong type fails the test that reads it, naming the
file. Make builds under hash seed 1, and one unit test builds every cell once more under hash seed 2
and compares the GDS and LEF byte for byte and the report less its wall times.

The generator cases of tests/cases/ are laid out once a test session, each case in a process of its
own under hash seed 2, as many at a time as the session has cores, and every test that needs a case
shares that layout. tests/cases/layouts.toml records each case's digest (placement, routes, access and
tries) from one process that lays all cases out in turn under hash seed 1, and is written by
``python tests/layout_cases.py --record``. A session whose digests differ from the record fails, so
every session checks both the second hash seed and the side-by-side run against the serial one.

7 Solver figures
----------------

The next table sets the circuit placer beside the slot placer on every generator case and library
cell, each laid out in a 21-site cell, the slice pitch of the time, under hash seed 1 by
tests/bench_generator.py or the same call of the generator, one process a case. The circuit
placer's column comes from commit e5ef86d, with four processes on four cores, and the slot placer's
from commit 31b7155, with three processes on three cores, both beside other jobs, so the wall times
are a guide and not a measure. Work is CP-SAT deterministic time in seconds, summed over every model of the search, and a
width's outcome names the slots, the cut limit of the sweep and the try that routed.

.. csv-table::
   :header: "Case", "Devices", "Circuit placer", "Work", "Rounds", "Wall (s)", "Slot placer", "Work", "Rounds", "Wall (s)"
   :widths: 13, 6, 16, 6, 6, 6, 16, 6, 6, 6

   "tdc_dly_1", "10", "14 slots, try 1", "2.95", "14", "16", "14 slots at 4, try 1", "2.55", "27", "11"
   "tdc_dff_1", "24", "15 slots, try 2", "69.41", "253", "273", "16 slots at 4, try 1", "8.61", "22", "69"
   "tdc_latrd_1", "14", "11 slots, try 1", "23.71", "7", "100", "11 slots at 4, try 1", "1.89", "9", "10"
   "tristate_latch", "14", "11 slots, try 1", "23.71", "7", "77", "11 slots at 4, try 1", "1.89", "9", "11"
   "tg_flop", "24", "15 slots, try 2", "69.41", "253", "267", "16 slots at 4, try 1", "8.61", "22", "74"
   "aoi21", "6", "3 slots, try 1", "0.45", "2", "5", "3 slots at 4, try 1", "0.34", "2", "3"
   "oai22", "8", "4 slots, try 1", "0.78", "4", "7", "4 slots at 4, try 1", "0.47", "4", "4"
   "aoi221", "10", "6 slots, try 1", "1.93", "3", "11", "6 slots at 4, try 1", "0.82", "3", "4"
   "aoi222", "12", "7 slots, try 1", "2.87", "5", "15", "7 slots at 4, try 1", "0.97", "6", "4"
   "tg_mux2", "12", "7 slots, try 1", "3.89", "43", "20", "7 slots at 4, try 1", "0.76", "5", "7"
   "xor2", "12", "7 slots, try 1", "13.30", "8", "38", "7 slots at 4, try 1", "0.44", "3", "5"
   "latch_en", "16", "10 slots, try 1", "15.50", "8", "51", "10 slots at 4, try 1", "0.94", "6", "6"
   "latwe_draft", "12", "8 slots, try 1", "2.71", "6", "15", "8 slots at 4, try 1", "0.49", "3", "4"
   "tdet_draft", "6", "3 slots, try 1", "0.31", "2", "5", "3 slots at 4, try 1", "0.21", "2", "2"
   "pdff_draft", "26", "UNKNOWN at 16 slots", "261.62", "0", "683", "18 slots at 4, try 1", "7.16", "93", "78"
   "xor3", "24", "UNKNOWN at 14 slots", "219.39", "0", "413", "15 slots at 4, try 1", "5.95", "8", "37"
   "dff_reset", "26", "UNKNOWN at 16 slots", "240.65", "0", "571", "no try settles at 17 slots", "15.57", "450", "238"
   "scan_flop", "32", "no width in 18 slots", "7.45", "0", "38", "no placement at 18 slots", "11.32", "0", "122"
   "dff_set_reset", "30", "no width in 17 slots", "8.64", "0", "39", "row bound 18 past 17 slots", "0", "0", "0"
   "inverter_chain16", "32", "no width in 18 slots", "6.74", "0", "30", "row bound 23 past 18 slots", "0", "0", "0"

Every model of the slot placer ended OPTIMAL or INFEASIBLE. Every case and cell that routed did so on
its first try and under the tight cut limit, at the circuit placer's width or one slot wider.
tdc_dff_1 and tg_flop take 16 slots where the circuit placer took 15 under the looser limit and on its
second try. dff_reset's circuit placer row is its netlist before a fault in its reset was mended.
That netlist put R on the master's forward NOR, so a reset released while CLK was high left Q at 1,
and R now sits on the master's feedback NOR. Under both netlists no placement of the reset flop
settled in a 21-site cell.

Since the slice pitch was set once more, every case is laid out at P = 19 sites. The next table gives
the slot placer there, from tests/bench_generator.py under hash seed 1 in the commit that set P, one
process a case pinned to its own core beside a characterisation run, so the wall times are again a
guide. The four library cells' rows are those of make's build, tdc_latrd_1's in the commit that
mended its write and read.

.. csv-table::
   :header: "Case", "Devices", "At 19 sites", "Work", "Rounds", "Wall (s)"
   :widths: 16, 8, 34, 10, 10, 10

   "tdc_dly_1", "10", "14 slots at 4, try 1", "2.12", "7", "13"
   "tdc_dff_1", "24", "15 slots at 5, try 1", "25.20", "19", "104"
   "tdc_latrd_1", "18", "14 slots at 4, try 1", "2.86", "57", "10"
   "tristate_latch", "14", "11 slots at 4, try 1", "1.87", "4", "13"
   "tg_flop", "24", "15 slots at 5, try 1", "25.20", "19", "103"
   "aoi21", "6", "3 slots at 4, try 1", "0.34", "2", "3"
   "oai22", "8", "4 slots at 4, try 1", "0.47", "4", "5"
   "aoi221", "10", "6 slots at 4, try 1", "0.82", "2", "6"
   "aoi222", "12", "7 slots at 4, try 1", "0.97", "4", "6"
   "tg_mux2", "12", "7 slots at 4, try 1", "0.76", "3", "8"
   "xor2", "12", "7 slots at 4, try 1", "0.44", "5", "5"
   "latch_en", "16", "10 slots at 4, try 1", "0.91", "13", "7"
   "latwe_draft", "12", "8 slots at 4, try 1", "0.50", "5", "5"
   "tdet_draft", "6", "3 slots at 4, try 1", "0.08", "2", "4"
   "xor3", "24", "15 slots at 4, try 1", "5.89", "8", "32"
   "pdff_draft", "26", "no placement at 15 or 16 slots", "14.71", "0", "61"
   "dff_reset", "26", "no placement at 15 slots", "1.56", "0", "10"
   "scan_flop", "32", "row bound 18 past 16 slots", "0", "0", "1"
   "dff_set_reset", "30", "row bound 18 past 15 slots", "0", "0", "1"
   "inverter_chain16", "32", "row bound 23 past 16 slots", "0", "0", "1"

The flop now routes under the full cut limit of 5, since no placement at 13 to 15 slots meets the
tight limit of 4 with D's run to TD in the cut. Under the halved-spacing rule table every library cell
routes at 19 sites as under the true table, tdc_dff_1 with 25.18 deterministic seconds and 5 rounds,
so that fault's build remakes every cell. pdff_draft routes at 18 slots in a 2P cell of 38 sites, and
it stands at P as a listed miss with dff_reset, dff_set_reset and scan_flop, which do not fit a cell
at the slice pitch.

The work limit of each model is four times the largest use measured on every case, cell and fault
variant, rounded up to a whole second. The largest placement model was scan_flop's proof that it has
no placement at 18 slots under the full limit, 8.75 deterministic seconds, which gives 35 where the
circuit placer needed 204. The largest routing model was tdc_dff_1's, 1.25 deterministic seconds,
which keeps 6. The search budget is four times the largest search, dff_reset's 15.57 deterministic
seconds and 450 PathFinder rounds, which gives 63 seconds and 1,800 rounds, so that no sweep measured
here is cut short by it.

8 Widths against the kit
------------------------

The next table gives the narrowest cell, in whole sites, in which each case routes, against the kit
cell of the same function where the kit has one. It was measured with the circuit placer by
tests/bench_generator.py with option --narrowest on one core, which lays a case out from 3 sites
upward and stops at the first width that routes, and it was not measured again with the slot
placer. The tries are those at that width, each as its slots, outcome, placement work and PathFinder
rounds, and the work is CP-SAT deterministic time in seconds.

.. csv-table::
   :header: "Case", "Narrowest (sites)", "Kit cell", "Kit width (sites)", "Tries at the narrowest width", "Width, routing work"
   :widths: 14, 9, 17, 8, 38, 12

   "aoi21", "5", "sg13g2_a21oi_1", "5", "3 routed 0.02 in 6 rounds", "0.02, 0.12"
   "oai22", "6", "none (sg13g2_a22oi_1 is 6)", "", "4 routed 0.06 in 6 rounds", "0.05, 0.21"
   "aoi221", "8", "sg13g2_a221oi_1", "8", "6 routed 0.52 in 5 rounds", "0.47, 0.48"
   "aoi222", "9", "none", "", "7 routed 0.95 in 10 rounds", "0.62, 0.70"
   "tg_mux2", "9", "sg13g2_mux2_1", "10", "7 routed 1.35 in 85 rounds", "1.19, 0.50"
   "xor2", "9", "sg13g2_xor2_1", "8", "7 unsettled 4.03, 7 unsettled 4.16, 7 routed 4.10 in 103 rounds", "3.11, 0.26"
   "tdet_draft", "5", "sg13g2_nor2b_1", "5", "3 routed 0.02 in 11 rounds", "0.02, 0.08"
   "latwe_draft", "10", "sg13g2_dlhq_1", "17", "8 routed 0.91 in 2 rounds", "0.91, 0.32"
   "latch_en", "12", "sg13g2_dlhq_1", "17", "10 routed 11.20 in 5 rounds", "3.42, 0.58"
   "tdc_dly_1", "17", "sg13g2_dlygate4sd1_1", "8", "14 unsettled 1.18, 14 unsettled 1.05, 14 routed 1.13 in 10 rounds", "0.47, 0.42"
   "tristate_latch", "16", "sg13g2_dlhq_1 and sg13g2_ebufn_2", "27", "11 no placement 148.80, 12 routed 27.72 in 5 rounds", "11.34, 0.63"

The complex gates and the transition detector route in the kit's own width or one site more, and the
multiplexer in one site less. The two latch drafts, whose functions differ from sg13g2_dlhq_1's, are
narrower than it. tdc_dly_1 is twice the width of the kit's delay cell, because its ten devices,
with two fingers in each starving device, take 14 contact slots on the grid's 0.51 um column pitch,
and it was drawn at the provisional slice pitch of 21 sites, which left four sites of routing room.
At 16 sites no placement of the latch in 11 slots meets the cut limit and the bitline split, which
took 148.80 deterministic seconds to prove, and 12 slots route. tg_flop has no width at 16 and 17
sites, and at 18 sites its first placement model, at 15 slots, ended UNKNOWN at the 204 second work
limit, so its search failed there. Widths of 19 and 20 sites were not tried in this run.

These widths were laid out with the tracks of the 21-site slice spec. spec/slice_widths.py lays the
x1 slice cells out again with the spec measured for each pitch, where TD and BL move with the pitch.
With the circuit placer tdc_dly_1 routed there from 16 sites and tdc_latrd_1, then the library's form
of tristate_latch, from 13. tdc_dff_1 had no width up to 18 sites, its placement model ended UNKNOWN at
19 sites and FEASIBLE at 20, both at the 204 second limit, and it routed at 21, which set P then.

With the slot placer, `make widths` found tdc_dff_1 narrowest at 19 sites and tdc_dly_1 at 16, every
width below ending with its models decided, in 233 s on one core. It wrote spec/slice_widths.toml, from
which `make spec` took P = 19 sites and n = 4, and every slice cell is drawn 19 sites wide. The latch
bit, with its keeper gated by G, its pull-up pair two fingers wide and its driver nodes held, is
narrowest at 17 sites in the run of `make widths` that wrote the file now committed.
