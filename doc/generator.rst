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
   "Solver runs", "solver.py", "one worker, seed 1, a deterministic work limit for width, placement, repair and routing, and OPTIMAL or an error"

2 Placement
-----------

A column holds a PMOS finger above an NMOS finger of the same gate net, span and length, or one finger
alone, whose empty half is a diffusion gap. The solver chooses the pairs. Every column in each of its
orientations is a node of a CP-SAT circuit through the cell edge, and an arc costs one slot where the
facing diffusions of the two columns differ in a row that both use. The model minimises the width in
slots and then maximises the paired columns, and it must end OPTIMAL, which proves the width least.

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

The bound leaves the width too hard to prove in one model, so the placer solves two. The first
minimises the width without the bound and proves it least. The second fixes the width at that value,
keeps the bound and maximises the paired columns. Where the second is proved infeasible, the width
grows by one slot and the second model is solved again. A least width found without the bound is also
least with it, so the result is the least width under the bound with the most pairs at that width.

A placement that does not route gives way to another of equal width and pairs. Its model is the second
one with every earlier column order forbidden, so that each must lose one of its arcs. It maximises
the pairs rather than fixing them, because the solver then proves an order with far less work, and it
fails where the most pairs left are fewer. The generator tries three placements at the most.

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
min-cost flow, over 150 rounds at the most. Metal2 and vias cost more than Metal1, an element shared
with another net costs more each round, and an element shared in a round keeps a higher cost for the
rest. When no element is shared PathFinder has settled.

The deciding CP-SAT model gives every net one tree by a single-commodity flow from its first terminal
group. Elements closer than their space carry one net, a near pair of one net must be joined, no metal
dangles, every router pin takes one access node whose reservation no other net touches, and the total
wire is at most twice PathFinder's. An access node that is also a terminal node may stand without a
link, since the strap under it already joins it. PathFinder's routes, pruned to trees, with their
flows, are the model's hint, and every variable is hinted. The access nodes of a router pin are
alternatives that no shape joins, so a hinted tree may end at them but never pass through from one to
another.

The hinted trees are then checked against the rules that PathFinder does not weigh, which are the
spaces between nets, the links that close a near pair, the reservations of the chosen access nodes
and the tree of each net. Where a rule is broken, a repair model reroutes the nets that break it. It
is the deciding model with every other net held on its hinted tree and the Metal2 nodes capped at
PathFinder's count. A step proved infeasible also frees the nets whose routes come within two
columns of the freed ones, two more at each further step, for four steps at the most. The repair's
solution, every variable of it, becomes the hint of the deciding model. A repair that ends any other
way leaves the decision to the deciding model with PathFinder's hint.

Where PathFinder settled or the repair found a routing, the deciding model's Metal2 nodes are capped at
PathFinder's count, and a capped model that is infeasible is solved again without the cap. OPTIMAL
passes, INFEASIBLE is a proof that the nets do not fit the cell's width, and any other end fails naming
the cell and the model.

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

6 Solver figures
----------------

The figures below were measured by tests/bench_generator.py on one core at 21 sites, with each row a
run of its own and at most two runs at a time, one a core. The halved-spacing row is tdc_dly_1 built
from the rule table of that fault (option --rules). Work is CP-SAT deterministic time in seconds, cut
is the most signal nets across a half step, and the wall time covers every placement and routing
that the case took.

.. csv-table::
   :header: "Case", "Tries", "Slots", "Pairs", "Cut", "Width work", "Placement work", "Repair work", "Routing work", "Wall (s)"
   :widths: 16, 6, 6, 6, 5, 9, 10, 9, 9, 9

   "tdc_dly_1", "1", "14", "4", "4", "0.53", "1.77", "none", "0.70", "6.9"
   "tdc_dly_1, halved spacing", "1", "14", "4", "4", "0.53", "1.77", "none", "0.65", "6.9"
   "tristate_latch", "1", "11", "5", "4", "7.76", "15.32", "0.15", "0.63", "37.1"
   "tg_flop", "2", "15", "10", "5", "5.73", "41.00", "2.34", "1.40", "354.0"

All four routed to OPTIMAL, and PathFinder settled on each. The placement work is that of the
placement that routed. The flop's first placement did not route, since its deciding model ended
UNKNOWN at the routing work limit, so which tied placement the solver returns still decides whether
a cell routes.

The narrowest width at which tdc_dly_1 places is 17 sites, with 15 columns for its 14 slots. There
the routing of its first two placements is proved INFEASIBLE, in 8.44 and 15.53 deterministic
seconds, and the third routes. At 16 sites the width model is infeasible. These were measured in one
run of that layout on core 1.

The work limit of each model is four times the largest use so measured, rounded up to a whole second.
This gives 32 for the width (the latch case), 164 for the placement (the flop's second placement), 10
for repair (the flop case) and 63 for routing (the second INFEASIBLE proof of the narrowest delay
stage). The flop's row above was measured with these limits.

7 tdc_dly_1 against the kit
---------------------------

The delay stage is drawn at the provisional slice pitch P of 21 sites. The next table compares its
widths with the kit's nearest cell, sg13g2_dlygate4sd1_1, whose width is that of its LEF.

.. csv-table::
   :header: "Cell", "Devices", "Width (sites)", "Width (um)"
   :widths: 30, 10, 12, 12

   "tdc_dly_1 at P", "10", "21", "10.08"
   "tdc_dly_1, narrowest that routes", "10", "17", "8.16"
   "sg13g2_dlygate4sd1_1", "8", "8", "3.84"

The stage's ten devices, with two fingers in each starving device, take 14 contact slots on the
grid's 0.51 um column pitch, and the four sites left free at P are routing room. The kit cell has eight
single-finger devices and no tap buffer. For comparison, the kit's sg13g2_dfrbpq_1 is 27 sites wide
against the provisional 21 sites of these cases.
