tapbank layout generator
========================

1 Design
--------

The generator turns a cell's schematic netlist into a placed and routed transistor layout in four
stages, each a module of the tapbank package. The netlist reader splits every device into fingers. The
placer orders gate columns with CP-SAT. The routing grid lays nodes, links, fixed shapes and terminals
over the placed cell, and the router first negotiates routes with PathFinder and then lets a CP-SAT
feasibility model decide. The drawing stage turns the devices and routes into shapes and writes GDS
and LEF. Every length comes from the rule table and the slice spec.

The stages and their modules are given in the next table.

.. csv-table::
   :header: "Stage", "Module", "Result"
   :widths: 18, 16, 50

   "Netlist", "netlist.py", "devices of the named subcircuit, split into fingers with their span in contact slots"
   "Placement", "place.py", "gate columns in order with the orientation of every finger"
   "Grid", "grid.py", "columns, rows, device shapes, poly contact sites, terminals and the elements each net may use"
   "Routing", "route.py", "the elements of every net and the access node of every router pin"
   "Drawing", "draw.py", "the cell's shapes, pins, rails, wells and ties, written as GDS and LEF"
   "Search", "generator.py", "widths and tries from the least width up, and the first placement that routes"
   "Solver runs", "solver.py", "one worker, seed 1, a deterministic work limit for width, placement and routing, and OPTIMAL or an error"

2 Placement
-----------

A column holds a PMOS finger above an NMOS finger of the same gate net, span and length, or one finger
alone, whose empty half is a diffusion gap. The solver chooses the pairs. Every column in each of its
orientations is a node of a CP-SAT circuit through the cell edge, and an arc costs one slot where the
facing diffusions of the two columns differ in a row that both use.

The placement also bounds the signal nets across the cell. A net spans the half steps from its first
place to its last, where a diffusion counts at its contact slot and a gate at its column's centre, and
no half step may have more such nets than the routing rows less a margin. Straps and poly contacts
close most Metal1 rows to a wire along the cell, so those nets pass in Metal2, and the rows kept back
carry the vertical runs. Each column's first slot follows from the arc that leads to it, and the spans
of all nets are intervals of one cumulative constraint whose capacity is the bound. In a split cell
the span of the bitline's net also reaches the track's column.

The margin is one row, or two in a cell split by the bitline, whose Metal2 stops at the track. With
six rows the bound is five, or four with the bitline. In trials made before the bitline's net was held
to reach its track, none of five placements of the latch case routed with a margin of one row. With a
margin of two, the flop case did not place within the placement work limit.

The bound leaves the width too hard to prove in one model, so the placer solves two kinds. The width
model minimises the width without the bound and proves it least, which bounds the width under the
bound from below. A placement model fixes the width, keeps the bound and maximises the paired columns.
It forbids every column order that an earlier try at that width took, so that each must lose one of
its arcs, and it fails where the most pairs left are fewer than the first try's. It maximises the
pairs rather than fixing them, because the solver then proves an order with far less work.

The width search starts at the least width and tries three placements at each width, up to the
cell's column count. A try whose placement model is proved infeasible ends that width. A try whose
PathFinder does not settle in its fixed rounds is recorded and passed by without a solve, and the
first try that settles is decided by the routing model, which must end OPTIMAL. The search records
every width, try and outcome with the work and wall time of its models. The cell fails where every
width is spent, with a message that names each try, or where the search spends its budget of 278
deterministic seconds over all its models or 1,012 PathFinder rounds. A placement or routing model
that ends any other way than OPTIMAL or INFEASIBLE fails the build at once, naming the tries so far.

A cell that owns the bitline track BL is split at the track's column, because Metal2 cannot cross a
full-height Metal2 wire. Each column is given a side, no arc leads back from the right side to the left,
each side keeps to the slots it has, only BL or a rail may hold a diffusion on the track's column, and
at most two nets have devices on both sides. Those two cross in Metal1, in the rows between the straps.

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
   "Row pitch", "max(Metal1 pad height + M1.b, Metal2 pad + M2.b)", "0.50"
   "Metal1 pad", "max(M1.a, Cnt.a + 2 M1.c1, V1.a + 2 V1.c1) wide, tall enough for M1.d", "0.29 by 0.32"
   "Metal2 pad", "max(M2.a, V1.a + 2 M2.c1, V2.a + 2 V2.c1)", "0.29"
   "Edge margin", "(M2.b + Metal2 pad) / 2", "0.25"

Metal1 and Metal2 lie only on nodes and on the edges between them, drawn as wide as a pad, so two nets
on different nodes always keep their space. The straps, the rails, the TD and BL tracks and the Via2
landings on T1 and T2 are fixed shapes, and a node or edge closer to one than its layer's space may
carry only that shape's net, with a link that closes the gap. A poly contact sits on a gate column at
a row where its pad keeps Gat.d from every diffusion, its contact keeps Cnt.e from diffusion and Cnt.b
from every diffusion contact, and its poly keeps Gat.b from every other gate. It joins the Metal1 node
on either side by a stub and keeps every other net off both. Its Metal1 reaches past the contact by
M1.c1 along the stub's line, which section 5 explains.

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
landing, grows about its centre to a pad tall enough for the area, or wide enough where a net above
or below leaves no room, and the build fails where neither fits. The TD and BL tracks are drawn at the
Metal2 width up to the cell edge, with a full pad only where a via lands, because the track of a
flipped neighbour lies one 0.48 um pitch away.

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
   "search", "least_slots, width_work and width_wall of the width model, spent_work and spent_rounds"
   "search.tries", "slots, try, outcome, placement_work, placement_wall, rounds, routing_work, routing_wall, detail"
   "placement", "status, work, wall, slots, pairs, breaks, cut, track_slot (-1 without a full-height track)"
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

The figures below come from the layouts of one unit-test session before the generator report
existed, in the process of the first hash seed, which ran on one core beside the second seed's
process (taskset -c 0,1). Every case is laid out
in a 21-site cell. Work is CP-SAT deterministic time in seconds and wall time is in seconds. The
width model proves the least width, each try gives its placement model's work, and the routing model
runs only on the try that settled. The wall time is that of the models and leaves PathFinder out. The
halved-spacing row is tdc_dly_1 built by tests/bench_generator.py from that fault's rule table. Both
tdc_dly_1 rows were measured again by tests/bench_generator.py on one core after the stage was resized
(tapbank delay stage timing, section 3), and its row in the next section too. The tdc_dff_1 and
tdc_latrd_1 rows come from the generator reports of one make run on one core, and their halved-spacing
rows from tests/bench_generator.py. Their netlists hold the devices of the cases tg_flop and
tristate_latch, and their searches ended as those cases did.

.. csv-table::
   :header: "Case", "Devices", "Least slots", "Width work", "Tries (slots, outcome, placement work, rounds)", "Routing work", "Model wall (s)"
   :widths: 14, 7, 7, 7, 40, 8, 7

   "tdc_dly_1", "10", "14", "0.53", "14 routed 1.77 in 14 rounds", "0.65", "7.5"
   "tdc_dly_1, halved spacing", "10", "14", "0.53", "14 routed 1.77 in 14 rounds", "0.65", "6.9"
   "tdc_dff_1", "24", "15", "5.73", "15 unsettled 21.28 in 150 rounds, 15 routed 41.00 in 103 rounds", "1.40", "92.5"
   "tdc_dff_1, halved spacing", "24", "15", "", "three tries at 15 unsettled, then 16 UNKNOWN at the limit", "", "489.1 in all"
   "tdc_latrd_1", "14", "11", "7.76", "11 routed 15.32 in 7 rounds", "0.63", "52.2"
   "tdc_latrd_1, halved spacing", "14", "11", "7.76", "11 routed 15.32 in 7 rounds", "0.63", "41.7"
   "tristate_latch", "14", "11", "7.76", "11 routed 15.32 in 7 rounds", "0.63", "45.6"
   "tg_flop", "24", "15", "5.73", "15 unsettled 21.28 in 150 rounds, 15 routed 41.00 in 103 rounds", "1.40", "104.8"
   "aoi21", "6", "3", "0.07", "3 routed 0.02 in 2 rounds", "0.36", "0.8"
   "oai22", "8", "4", "0.25", "4 routed 0.06 in 4 rounds", "0.47", "1.9"
   "aoi221", "10", "6", "0.52", "6 routed 0.43 in 3 rounds", "0.98", "3.2"
   "aoi222", "12", "7", "0.89", "7 routed 1.06 in 5 rounds", "0.92", "4.9"
   "tg_mux2", "12", "7", "1.70", "7 routed 1.36 in 43 rounds", "0.83", "8.2"
   "xor2", "12", "7", "2.90", "7 routed 9.76 in 8 rounds", "0.65", "22.3"
   "latch_en", "16", "10", "4.49", "10 routed 10.26 in 8 rounds", "0.74", "28.3"
   "latwe_draft", "12", "8", "1.26", "8 routed 0.94 in 6 rounds", "0.51", "5.7"
   "tdet_draft", "6", "3", "0.08", "3 routed 0.02 in 2 rounds", "0.21", "0.9"
   "dff_reset", "26", "15", "5.80", "15 no placement 30.06, then 16 UNKNOWN at the limit", "", ""
   "pdff_draft", "26", "15", "6.77", "15 no placement 50.85, then 16 UNKNOWN at the limit", "", ""
   "inverter_chain16", "32", "", "6.74", "none, the width model is infeasible at 18 slots", "", ""

Every case but the last three routed to OPTIMAL, and all but tg_flop on their first try. The flop's
first placement did not settle in 150 rounds and was passed by without a solve, and its second
settled and was confirmed in 1.40 deterministic seconds. dff_reset and pdff_draft have no placement
at 15 slots under the cut limit, and their placement models at 16 slots end UNKNOWN at the work
limit, so both are listed misses. inverter_chain16 needs more slots than a 21-site cell has. Under the
halved-spacing rule table tdc_dff_1 does not route, and that fault's build remakes tdc_cap and tdc_dly_1
only, which the pending list records.

The work limit of each model is four times the largest use that ended OPTIMAL or INFEASIBLE, rounded
up to a whole second. This gives 32 for the width (the latch case), 204 for the placement (the proof
that pdff_draft has no placement at 15 slots) and 6 for routing (the flop case). The search budget is
four times the largest search that routed, the flop's 69.41 deterministic seconds and 253 rounds,
which gives 278 seconds and 1,012 rounds.

8 Widths against the kit
------------------------

The next table gives the narrowest cell, in whole sites, in which each case routes, against the kit
cell of the same function where the kit has one. It was measured by tests/bench_generator.py with
option --narrowest on one core, which lays a case out from 3 sites upward and stops at the first
width that routes. The tries are those at that width, each as its slots, outcome, placement work and
PathFinder rounds, and the work is CP-SAT deterministic time in seconds.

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
and it is drawn at the provisional slice pitch of 21 sites, which leaves four sites of routing room.
At 16 sites no placement of the latch in 11 slots meets the cut limit and the bitline split, which
took 148.80 deterministic seconds to prove, and 12 slots route. tg_flop has no width at 16 and 17
sites, and at 18 sites its first placement model, at 15 slots, ended UNKNOWN at the 204 second work
limit, so its search failed there. Widths of 19 and 20 sites were not tried in this run.

These widths were laid out with the tracks of the 21-site slice spec. spec/slice_widths.py lays the
x1 slice cells out again with the spec measured for each pitch, where TD and BL move with the pitch,
and there tdc_dly_1 routes from 16 sites and tdc_latrd_1, the library's form of tristate_latch, from
13. tdc_dff_1 has no width up to 18 sites, its placement model ended UNKNOWN at 19 sites and FEASIBLE
at 20, both at the 204 second limit, and it routes at 21, which sets P.
