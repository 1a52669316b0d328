tapbank characterisation
========================

1 Design
--------

The library's Liberty and Verilog views are made from the project's own ngspice runs. `make models`
extracts every cell with `signoff extract`, which writes the netlist that signoff's model checks
simulate, characterises it at the corners of the limits file with python -m tapbank.characterise, and
writes one Liberty file a corner and one Verilog model a cell. VCTRL of the delay cells is held at the
corner's vctrl_data, which each Liberty file states in its header. VCTRL has a direction and a
capacitance and no arc, and it takes no part in the Verilog function.

The clock line runs the same stages at the corner's vctrl_clock. tdc_dly_1 and tdc_array_dly are
therefore characterised once more at that bias, with tdc_cap, whose wires the line benches place, into
the files tapbank_clock_tt_1p20V_25C.lib and tapbank_clock_ss_1p08V_125C.lib. The configuration
signoff/tapbank_clock.toml judges them with the model checks of kind models on the same extracted
netlists. The Verilog models carry the data bias's delays, and a clock-line instance takes the clock
bias's delays from an SDF file that tapbank.verilog writes from the clock Liberty.

The runs use the kit's model sections and OSDI models as signoff loads them, one ngspice thread a run
and one folder a run under build/characterise, with a process pool of one run a core. Each run
batches a whole table, or a whole search, into one ngspice process. A run that prints an error, fails
a measurement, stops the solver or leaves a figure out fails the build, and no figure is ever taken
as zero.

2 Measurements
--------------

Delays use the 50% points and slews the 20% to 80% points, as the kit's Liberty does, and an input
edge is a straight ramp whose 20% to 80% time is the slew. The figures and their methods are listed
below.

.. csv-table::
   :header: "Figure", "Method"
   :widths: 22, 78

   "Delay and slew", "each arc at every point of a grid of 4 input slews from 0.02 to 0.6 ns and 4 loads from 1 to 50 fF, with only the measured output loaded"
   "Setup and hold", "a bisection of 10 steps over -0.6 to 0.6 ns at 2 related and 2 constrained slews, each run passing when the edge really captures, since the flop first stores the level that a passing run must replace"
   "Capacitance", "charge over swing of a 0.1 ns ramp up and down, with every other input low, a three-state output with its driver off and a bias pin from its own source"
   "Leakage", "the power of every source at DC, started from the inner node levels that a transient into the state left"
   "Internal energy", "the supply's charge over the edge's window, less the leakage over the window and the load's CV² where the supply charges it, taken from the output's own stage where one edge switches several outputs"
   "Hidden energy", "the same charge for each edge of a clock or enable pin at every input slew, with the output held at 0 and then at 1, and the larger of the two"
   "Three-state release", "the time from RE's middle until the driver's current into a mid-rail source has fallen to a tenth, and the 90% to 10% fall of that current as its transition"
   "Limits", "max_capacitance and max_transition of every output, and the library's default_max_transition, at the largest load and slew of the tables, 50 fF and 0.6 ns"

Every measured output must rest within 2% of the supply of the rail it leaves 50 ps before its
edge begins, or the run fails. The operating point leaves the latch bit's bitline floating high, and
through 50 fF at ss its driver needs more than 2 ns to pull it low, so the bitline arcs of the latch
bit start with G and RE high, which holds BL low from time zero. An earlier characteriser started
them low and raised both at 0.2 and 0.4 ns, so BL still stood at 0.116 V when D rose at 2 ns, and
the rising delay at 0.02 ns and 50 fF came out 90 ps short at ss (1399 against 1489 ps).

The read driver's enable devices sit next to BL, so that data written while RE is low never shares
charge with a bitline that another bit drives. While RE is low, a PMOS holds the node between the
driver's two PMOS devices at VDD and an NMOS holds the node between its two NMOS devices at VSS, so
BL's edge after RE rises starts from the same charge whatever the bit did before. The latch's keeper
is an inverter that a transmission gate joins to n1 while G is low, so no node of the keeper floats
and a setup or hold search finds the same edge whatever was stored before. tests/test_models.py
writes both levels into the extracted tdc_latrd_1 at tt, once with RE low and once with RE high, and
holds both driver nodes within 2% of their rails and the keeper's output within 2% of the stored
level after each write. The enable arc takes its falling edge first, from a latch that the operating
point has settled at 0.

The timing runs use a 5 ps largest step. At 10 ps the slews of the flop's lightly loaded output moved
by up to 1.6 ps, close to the 2 ps that signoff allows, and at 20 ps by up to 8%. The searches read
only a settled level, so they use 10 ps.

3 Energy
--------

One A edge of tdc_dly_1 switches both Z and TP, and a power tool adds the internal energy of every
output that switches. Each timing run of the stage therefore feeds the tap buffer's PMOS devices from
a source of their own, found as the devices whose drain or source lies on buf or TP, and the line
stage keeps VDD with the wires that couple to the rail. Z's energy is what VDD gives and TP's what the
tap buffer's source gives, so the two add up to the cell's. The delay array is split in the same way,
each line node and tap taking its own stage. A second simulation of the whole stage at tt, with a
0.08 ns A edge and 1 fF on both outputs, gave 12.59 fJ beyond leakage and both loads, and Z's and TP's
rising energies at that point add up to 12.61 fJ (8.72 and 3.89 fJ). The same run of the delay array
with 1 fF on all eight outputs gave 68.80 fJ against their sum of 68.86 fJ.

signoff judges the energy of the last output in name order against the supplies less the other
outputs' energy, which Z and n4 pass, and every other output against the whole, which TP and the
array's other outputs fail. Those items stand on the pending list with a reason that starts with
tool:, and the two second simulations above, which tests/test_models.py runs, stand in for them.

An edge of CLK, G or RE that leaves the output where it was still charges the cell's inner nodes.
Each such pin carries that energy in an internal_power group of its own, measured with the output
held first at 0 and then at 1, and the larger figure at each slew is taken. A rising CLK with D unlike
Q moves Q, whose own group already holds that edge's energy, so the flop's CLK carries its rising
energy only when D equals Q and its falling energy always, as the kit's flops do. The latch bit's G is
stated in the same way with BL in place of Q, and its RE with the bitline held at the stored level by
a source, as a bus would hold it. A rising CLK with Q unchanged draws 10.47 fJ at 0.08 ns at tt, and a
hand figure of the clkp net, its extracted wire capacitance of 2.84 fF and the drawn gate area of the
four devices on it at the kit's oxide thickness, 3.86 fF, gives 9.65 fJ at 1.2 V.

4 Cells
-------

tdc_cap, tdc_dly_1, tdc_dff_1 and tdc_latrd_1 are characterised as cells, and so is the delay array,
whose stages each drive the next. The flop and latch arrays are their member n times between two
caps, with n from the slice spec, so their tables are the member's, renamed slice by slice, with the
caps' wire capacitance on their through pins. A released bitline's delay can lead RE's middle at a
slow RE edge, since the NMOS driver fades before RE reaches half the supply, so a release arc may hold
negative delays where no other arc may.

5 Run
-----

The data bias takes 112 jobs for both corners, which run 142 ngspice processes because each leakage
state takes a transient and a DC run, and the clock bias takes 40 jobs. The next table gives their
times on two cores (taskset -c 0,1) in fresh clones. The runs at c7f173f, the first at P = 19 sites
with four-slice arrays, were a `make models` alone, and the others are the characterisation steps of
.ci/run.

.. csv-table::
   :header: "Commit", "Cells", "Data bias (s)", "Clock bias (s)"
   :widths: 14, 46, 14, 14

   "e5ef86d", "circuit placer's layouts, three-slice arrays", "412", "167"
   "31b7155", "slot placer's layouts at 21 sites", "384", "154"
   "c7f173f", "19 sites, four-slice arrays", "559", "372"
   "c4ba3fe", "with split supplies and hidden runs", "629", "326"
   "ab8ab58", "latch bit with its keeper gated by G and its driver nodes held", "343", "137"

At e5ef86d signoff passed logic, liberty, arcs (409 of 409 items) and rebuilt for all seven cells, and
logic, liberty, arcs (160 of 160) and the spec rows at vctrl_clock for the delay cells. In make's
characterisation at e5ef86d no measured output stood more than 0.26% of the supply from its rail
before its edge.
