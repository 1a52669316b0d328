tapbank design review
=====================

1 Reviews
---------

Design review of the tapbank plan, section 1, reports ten findings DR-1 to DR-10, and each one changed
tapbank architecture in sections 2 to 12 without easing a requirement. A second review then raised four
cases from a reading of the plan and its specification, with nothing simulated, and section 3 works each
one through with the plan's own numbers. Sections named below are those of tapbank architecture, and
only the first issue (project skeleton, slice spec, rule table, tdc_cap and sign-off in CI) is being
built now, so most of the tests below stand with issues still to come.

2 Findings of the first review
------------------------------

The ten findings are listed below with the test or run that answers each one.

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Test or run, and where it stands"
   :widths: 6, 30, 7, 31, 26

   "DR-1", "The logic check drives a logic-input VCTRL to 0 V so that Z never falls, and a lock point
   searched on each build drifts 10 to 20 mV, moving the starved edge up to 10% against a 5% arcs
   limit.", "high", "VCTRL is a bias read only from vctrl_data and vctrl_clock, with a Liberty direction,
   no arc and no part in the Verilog function, and a spec row holds the line delay at the stored bias
   within 2% (section 5).", "signoff logic and arcs run tdc_dly_1 and tdc_array_dly with VCTRL held at
   vctrl_data as a bias, and the Liberty gives VCTRL a direction, a capacitance and no arc (tapbank
   characterisation); the lock-point rows pass in signoff spec"
   "DR-2", "With a tap column every four slices at P = 23 sites, the middle diffusion lies 21.8 um from a
   tie, past the 20 um of LU.a and LU.b, and nothing sees it before the routed block.", "high", "The spec
   derives n, the most slices between cap columns, from P, and an array cell of a cap, n slices and a cap
   lets drc judge the distance on every run (sections 2 and 10).", "spec n computed from P, with n + 1
   tested past the limit (tests/test_spec.py); the arrays tdc_array_dly, tdc_array_dff and
   tdc_array_latrd, each a cap, n slices and a cap, pass signoff drc, whose default deck runs LU.b and
   whose maximal deck LU.a"
   "DR-3", "One delay for both lines makes Δt_r = 0 in the vernier model, so three offsets in four decode
   wrongly and t_x = 230 ps gives k = 8 where 9 is right.", "high", "The delay cells are characterised at
   both biases, a second configuration judges the clock-bias tables, and the sampler is annotated from
   both through SDF with edges taken from the annotated delays (section 9).", "make models writes the
   delay cells' Liberty at vctrl_clock as well, and signoff/tapbank_clock.toml passes logic, liberty,
   arcs and the spec rows on it at tt and ss; a test holds the SDF of tdc_dly_1 from the clock Liberty
   slower than from the data Liberty; the Icarus sampler sweep in make test comes with the vernier
   model issue"
   "DR-4", "make test ran signoff on a checkout with no GDS, and by the plan's own factor of four CI took
   94 minutes on 2 cores.", "high", "make builds every view, make test depends on it and runs signoff
   once, the 2-core plan is 45 minutes, and a fault's build remakes only the cells its patch touches
   (section 12).", "make test depends on make; 2-core times in each closing note"
   "DR-5", "With OpenROAD routing the line and about 6.5 fF on Z, a cap crossing adds 0.17 fF and a 4 um
   detour 0.7 fF, moving single taps by 2 to 8 ps where no bench looks.", "medium", "The line abuts on
   Metal3 track T2 and each tap reaches its flop on Metal2 track TD, every hop carries the same wire, and
   the tap bench runs on the routed line (section 10, and case 4 below).", "tap bench on the extracted
   routed line, with issue 6 (the block tdc_bank16)"
   "DR-6", "At 0.45 V the starving NMOS carries 8.9 uA at tt 25 C and 11.5 uA at 125 C, so a stage that
   just meets 1.15 Δt_c cold falls below Δt_c hot and the clock line cannot lock.", "high", "Both range
   rows run at -40 C and 125 C at every corner, the later ff corner included (section 5).", "range_fast
   and range_slow run at -40 C and 125 C at tt and ss on the extracted line, and a study at ff shows
   the slow end fastest hot, 292.0 ps at 125 C against 608.0 ps at -40 C (tapbank delay stage timing,
   section 4); at P = 19 sites the same study gives 268.6 ps at 125 C, under the 287.5 ps limit, which
   stands on the pending list until ff becomes a sign-off corner (section 8)"
   "DR-7", "Two kit inverters already take 101 to 108 ps at ss with this load, and a starved stage took
   130 to 153 ps at ss with VCTRL at 0.93 V where the plan wanted 85 ps.", "high", "The stage delay comes
   from a corner sweep of the drawn stage, provisionally Δt_d = 200 ps and Δt_c = 250 ps at T_REF = 2 ns
   with a range ratio of 1.69, and is locked after the first characterisation (section 5).", "the range
   sweep of the extracted line kept Δt_d = 200 ps and Δt_c = 250 ps once the stage was resized, with
   the fast end at 170.4 ps at ss and the lock rows within 2% at tt and ss (tapbank delay stage timing,
   sections 3 to 5)"
   "DR-8", "At the kit's 2% stage sigma, tap 16 of the data line alone reaches about 7.6 ps against a
   6.25 ps quarter step, before the clock line and the flop's aperture add to it.", "high", "The budget
   sqrt(i (σ_d² + σ_c²) + σ_ap²) is held to a quarter of the step measured in the same run, Monte Carlo
   runs on both lines and through the flop, the x2 and x4 stages scale every device, and a miss stays
   pending with its figure (sections 4 and 8).", "Monte Carlo rows at samples = 30, with issue 7
   (specification benches and the vernier model test)"
   "DR-9", "A halved-spacing build whose routing model grows about 1.85 times stops at the work limit
   with FEASIBLE and writes no GDS, which counts as no catch.", "medium", "Placement proves its width,
   routing is a feasibility model, the work limit is four times the largest use on every cell and fault
   variant, the D and CLK swap solves nothing again, and ortools is pinned (section 6).", "ortools pinned
   in requirements.txt; tests/test_place.py proves the placer's least width and fails a work limit too
   small, and tests/test_route.py fails a routing work limit too small; the limits of tapbank layout
   generator section 7 are measured on the cases, tdc_dly_1 and its halved-spacing variant, and the
   fault run of signoff builds that variant with make cells, where a build that fails counts as no
   catch; the swapped-D-and-CLK fault patches the flop's netlist and swaps two labels of its built
   GDS, so nothing is laid out again, and signoff logic catches it"
   "DR-10", "The x4 starving devices alone need about 14 um of row, and the platform track script sets
   Metal2 at 0.42 um and Metal3 at 0.48 um, which puts T1 and BL off the router's grid.", "medium", "The
   x2 and x4 stages take a whole multiple of P with fill slices beside them, and the block sets its own
   tracks at the technology LEF's pitches, on which every site and row edge lies (section
   2).", "tests/test_spec.py compares the spec's tracks with block/tdc_bank16/make_tracks.tcl"

3 Findings of the generator review
----------------------------------

The review of the revised layout generator, design review section 3.1, reports five findings GR-1 to
GR-5. The first four are answered by the chaining placer, the routing grid and the router, with the
tests below. For GR-5 the slice spec computes the farthest diffusion of a 4P cell between two caps
and the band around its middle that must hold no Activ. At P = 21 sites that was 20.22 um and a
0.445 um band. At P = 19 sites it is 18.31 um, inside the 20 um of LU.a and LU.b, so the band is
zero and tdc_dly_4 needs none (tests/test_spec.py holds both against the closed-form distance).

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Test or run, and where it stands"
   :widths: 6, 30, 7, 31, 26

   "GR-1", "Contact columns at odd multiples of 0.255 um never meet the 0.48 um Metal2 tracks, so a wire
   beside BL falls 0.205 um from it against M2.b = 0.21 um.", "high", "Each cell's columns pass through
   the Metal2 track it owns, and TD, BL and the Via2 landings on T1 and T2 are fixed shapes whose near
   nodes carry only their own net.", "tests/test_grid.py: the owned track is a column, T2 is a row,
   Metal2 within M2.b of a track shape carries its net only, and the Metal3 landings keep M3.b;
   signoff drc and abutment pass on the drawn tdc_dly_1, whose TD wire is drawn at the Metal2 width to
   the edge"
   "GR-2", "An unhinted model covered 91 to 93 of the flop's 96 Metal2 nodes, leaving no router pin an
   access point.", "high", "Every router pin takes an access node whose Metal2 and jog to a block track
   no other net touches, and the Metal2 nodes are capped at PathFinder's count where it settled or a
   repair found a routing.", "tests/test_grid.py checks that every access option reserves the Metal2 above it and a jog
   clear of other nets' fixed Metal2; tests/test_route.py checks the routed jog and the cap on the latch
   and flop cases, and from make's generator reports on every router pin of tdc_dff_1 and
   tdc_latrd_1; the pin-row block, routed by OpenROAD in every make, reaches every router pin of the
   central cells and their arrays with no violation (tapbank pin access)"
   "GR-3", "A column 0.135 um from the right edge at P = 21 sites comes within 0.07 um of a mirrored
   neighbour's Metal2.", "medium", "Columns within half a Metal2 space plus half a via pad of an edge are
   dropped.", "tests/test_grid.py: no column within the edge margin; tests/test_draw.py abuts the drawn
   tdc_dly_1 with itself in all 16 pairs of flips and finds every metal space kept, and signoff abutment
   judges it beside tdc_cap and the kit's neighbours"
   "GR-4", "The Metal2 row pitch needs M2.c1, which only the kit's maximal deck states.", "medium", "The
   rule script reads M2.c1 and M3.c1 from the maximal deck's rule text, and the generator fails on a
   rule the table lacks.", "tests/test_rules.py reads both from the deck and fails a deck without them;
   tests/test_grid.py fails the generator on a table without M2.c1"

The review of the width search and the rule-weighing PathFinder, design review section 3.2, reports
five more findings GR-6 to GR-10, listed below.

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Test or run, and where it stands"
   :widths: 6, 30, 7, 31, 26

   "GR-6", "A search that stops on a model ending UNKNOWN never reaches the placement that routes, and
   one that steps past it lets a time-out choose the layout.", "high", "The routing model runs only
   where PathFinder, weighing every rule, settled within its fixed rounds, a try that does not settle
   moves the search on by count, and a routing model on a settled hint must end OPTIMAL.",
   "tests/test_route.py: a case unsettled at its least width routes one slot wider, unsettled tries
   carry no routing work, and an unsettled negotiation is refused by the routing model; tg_flop routes
   on its second try with a routing model of 1.40 deterministic seconds, and on that placement a
   PathFinder that gives the reservations no weight still breaks rules after the 103 rounds in which
   the weighed one settled"
   "GR-7", "The pairs objective under the cut limit fails at the least width of a 26-transistor flop
   with a reset.", "high", "Every placement model of the search is a feasibility model, with pairs only
   as a floor proved without the cut limit.", "answered by the slot model of tapbank layout generator section 2,
   whose placement models at a fixed width end OPTIMAL or INFEASIBLE within a 35-second limit on every
   case, cell and fault variant, with a TD or BL pin's run to its track in the cut; pdff_draft routes at
   18 slots and tg_flop at 16 on the first try, and test_flop_with_reset_sweeps_from_the_row_bound_with_every_model_decided
   holds dff_reset's sweep free of UNKNOWN, though it has no placement in a cell at the slice pitch, so
   it stays a listed miss"
   "GR-8", "The CI budget did not close. Each transistor cell was to be laid out by make, by its unit
   test, by two determinism processes and by the fault's build, and the unit tests alone took 26
   minutes on two cores.", "high", "make lays each cell out once and writes the generator's report
   beside its GDS. The unit tests read that report and make's GDS, one test builds every cell once more
   under hash seed 2, each generator case is laid out once a session side by side, and each search has
   a budget.", "tests/test_report.py fails a report with a field removed or a value garbled, naming the
   file, and a second build whose GDS differs in one byte. tests/test_draw.py compares the second
   build with make's, and tests/test_route.py compares every case with the serial record. In .ci/run on
   a fresh clone of the commit that brought them, with two cores and an empty HOME, make test took 525
   s, of which pytest took 477 s, against 981 s and 946 s before. With tdc_dff_1 and tdc_latrd_1 laid
   out as well it took 1004 s, which stands on the pending list"
   "GR-9", "P was provisional when the limits file was to be locked, and a one-site change of P moves every
   cap column and relays tdc_dly_1.", "medium", "P is set by the width search on the flop and latch,
   with the second-release x1 netlists tried at P as generator cases, and the lock points are measured
   at P.", "spec/slice_widths.py lays each x1 slice cell out from 12 sites up with the spec of each
   pitch. With the slot placer tdc_dff_1 first routes at 19 sites, tdc_dly_1 at 16 and tdc_latrd_1 at
   13, so the spec script takes P = 19; the lock rows pass at P, and pdff_draft, which routes at 2P and
   not at P, is a listed miss"
   "GR-10", "INFEASIBLE was read as a proof that the cell does not fit.", "low", "INFEASIBLE speaks of one
   model, and only a spent search fails the build, naming every width and outcome.", "tests/test_route.py
   checks the message of a spent search, word for word, and the message of a case too large for the
   cell"

The review of the slot placer, the slice pitch once more, the block and the budget, design review
section 3.3, reports five findings GR-11 to GR-15. GR-11 to GR-13 concern the block and the budget and
are answered with the block. GR-14 and GR-15 are answered by setting the slice pitch once more, with
the runs below.

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix", "Test or run, and where it stands"
   :widths: 6, 30, 7, 31, 26

   "GR-11", "A hit clocked the register that samples the hit's own line, so the hit time cancelled and
   every hit gave the same code.", "high", "The hit runs in the data line and the stop input clocks the
   register through the sample clock buffer, and a sweep of the hit against the stop on the routed
   netlist checks one tap a Δt_d.", "tapbank.block.routed fails a bank whose flops are not clocked from
   stop; tests/test_block.py sweeps the hit against the stop on the routed netlist with the line's SDF
   from the Liberty at tt (code 0 to 16, one tap each 210.0 ps), and the planted patch
   tests/faults/stop_from_hit.patch, applied to a copy of the bank's netlist, leaves the code at 0 and
   fails the sweep (tapbank block tdc_bank16, section 6)"
   "GR-12", "Bitlines and VCTRL were marked special, so 32 pins would be left unwired.", "high", "Only
   nets whose every terminal is joined by abutment are special. Bitlines, lock taps and periphery nets
   are routed by OpenROAD. VCTRL, on which the detailed router stops with DRT-0206, is drawn by the
   placement script from its pin to both delay rows.", "signoff's routed check passes on tdc_bank16
   with 2342 devices matching in LVS, and tapbank.block.routed fails any net of two terms or more that
   is neither special nor routed"
   "GR-13", "The CI budget did not close, with the block, the extracted lines and the second
   configuration not counted.", "high", "The plan holds a budget table with a bound for each step to
   come, the kit-cell block runs outside CI, and a step over its bound is a pending row with its
   figure.", "on a fresh clone of c1ca267 with two cores, make block took 159 s and signoff's routed
   check alone 26 s, against the bound of 600 s for both; .ci/run took 51 min 2 s, of which make test
   1952 s, which stands on the pending list as budget:make-test"
   "GR-14", "The study's route of tdc_dff_1 at 19 sites came from a model that left D's run to its TD
   track out of the cut. With the run counted the model had placements only at the full cut limit, so
   P = 19 and n = 4 were not shown.", "medium", "P is set by the project's own narrowest-width run of
   the slot placer, and the cells are drawn and signed off at that width.", "make widths found
   tdc_dff_1 narrowest at 19 sites, where it has no placement under the tight limit at 13 to 15 slots
   and routes at 15 under the full limit on its first try, tdc_dly_1 at 16 and tdc_latrd_1 at 13. make
   spec took P = 19 and n = 4, tests/test_array.py holds every committed slice LEF at P and every array
   at two caps and n P, and signoff/tapbank.toml passes every check on the cells and arrays drawn at
   that pitch, with the pin-row block routed and its LVS matching 440 devices"
   "GR-15", "The covered-pin fault's patch, the pin-row block's netlist and script, the line benches
   and a fault patch's comment carried P = 21 or n = 3, so after a new P the patch would not apply and
   the benches would cap the line at the old columns.", "medium", "make writes the pin-row netlist and
   the line benches from the slice spec, the pin-row script takes its row width from the delay array's
   LEF, signoff takes the arrays' ports from their LEF, the characteriser takes n from the spec, and the
   covered-pin fault covers CLK's Metal1 as OpenROAD reads it from the LEF.", "tests/test_benches.py
   checks both decks and the pin-row netlist at several n and against make's files. At P = 19 sites
   every patch applies and signoff's faults check catches all six faults, the covered-pin fault with
   OpenROAD finding no access point for dff_0/CLK, and the range and lock rows pass at tt and ss on the
   written benches"

4 Cases of the second review
----------------------------

Each case below was worked through with the plan's numbers, and all four hold. Its rule goes into the
description of the part named, and the case stays on the pending list until that part is built. Cases
1, 3 and 4 are built in tdc_bank16 (tapbank block tdc_bank16).

.. csv-table::
   :header: "Case", "Failing case", "Holds for the plan", "Rule adopted", "Pending"
   :widths: 5, 28, 30, 27, 10

   "1", "A loop closed on the block's line ends sees 16 stages of 200 ps, 3.2 ns or 1.6 periods of 2.0
   ns, and settles at 125 or 250 ps a stage with taps 25% too wide, while every bench forces
   vctrl_data.", "Holds. A loop on the two ends locks only where 16 stages span whole periods, 16 x 125
   ps or 16 x 250 ps, and 250 ps lies inside the 174 to 287.5 ps that the range rows demand.", "The block
   carries a ten-stage replica line on the same VCTRL with the same stage loads, whose input and buffered
   end are the loop's lock pins (issue 6, the block tdc_bank16).", "built; the row replica_lock gives
   1983.0 and 1986.7 ps from lock_1 to lock_11 at tt and ss on the routed replica"
   "2", "Doubling W and L in tdc_dly_4 keeps its drive but quadruples its gate load, so the unstarved
   pair takes about 250 ps at ss against 174 ps, and a line at 400 and 500 ps passes a 25 ps sigma
   limit.", "Holds at first order. Half the load four times over gives 2.5 times the 100 ps of a kit
   pair, above 200 / 1.15 = 174 ps, the range rows run only on tdc_dly_1, and a quarter of a 100 ps step
   is twice the 12.5 ps needed.", "tdc_dly_2 and tdc_dly_4 scale width at the x1 channel lengths and meet
   the range, lock and step rows, and sigma is held to a quarter of the smaller of measured and specified
   Δt_r (the second-release cells and the sigma rows of issue 7).", "pending, brief:x2-x4-scaling"
   "3", "Z of stage 16 drives the line pin as well as its TP buffer, so a parent's 100 um of Metal3 and a
   buffer input move tap 16 by a large part of a 200 ps stage, and an open pin makes it early.", "Holds.
   At 0.18 fF per um of Metal3 and 2.3 fF for a sg13g2_buf_1 input the parent adds about 20 fF, three
   times the normal 6.5 fF, and the extracted block has no parent load to show it.", "A dummy 17th stage
   follows tap 16 and the line's output pin comes from its TP buffer, so every tap stage drives a stage
   input and the same wire (issue 6, the block tdc_bank16).", "built; tap 16 meets its flop like every
   other tap, and only the line-end stage's TP drives the pin"
   "4", "A stub of cap width c in every stage's T2 segment turns hops of w and w + c into w + c and w +
   2c, so every n-th hop stays heavier and neither the lock nor the sigma row sees
   it.", "Holds. The stub is in every copy of the cell, so the difference stays c. With tdc_cap three sites
   wide, c is 1.44 um, about 0.26 fF or 4% of 6.5 fF, and the narrow-cap option fails too, since 1% of 6.5 fF is 0.36 um of Metal3, under one 0.48 um
   site.", "The block script adds a Metal3 stub of the cap's width only to hops that cross no cap, and a
   row of the routed line holds the mean hop delays within 2 ps, 1% of Δt_d, of each other (issue
   6).", "built; the row hop_equality gives 0.633% at tt, and 1.403% with no stubs drawn"

5 Repairs of the first release
------------------------------

Two faults of the latch bit were found after the first release's sign-off. Each is listed below with
its fix and the rows that now judge it.

.. csv-table::
   :header: "No.", "Fault", "Fix", "Rows"
   :widths: 6, 40, 34, 20

   "FR-1", "A 1 from tdc_dff_1 never overwrote a stored 0 below 125 C, since the static keeper held n1 under the trip point.", "G switches the keeper off during the write.", "latch_write, six corners"
   "FR-2", "A stored 1 never flipped the bitline keeper at tt -40 C or ss up to 25 C.", "The pull-up pair is doubled, and the driver's inner nodes are held while RE is low.", "bitline_read, six corners, routed wire"
