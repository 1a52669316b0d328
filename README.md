# tapbank

tapbank is a library of pitch-matched slice cells for the fine-time capture front end of a
time-to-digital converter on IHP SG13G2. It follows the vernier TDC of Hwang, Chen and Tsao (A
High-Resolution and Fast-Conversion Time-to-Digital Converter). Every cell is drawn by the project's
own Python generator from a schematic netlist, a rule table recomputed from the kit's rule values and
a slice spec measured on the kit's standard cells.

## 1 Set-up and use

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT` and
OpenROAD-flow-scripts' flow folder under `FLOW_HOME`.

| Command | What it does |
|---------|--------------|
| `make` | builds every cell and view into build/, characterises the cells into Liberty and Verilog, places and routes the pin-row block, and builds the block tdc_bank16 with OpenROAD-flow-scripts |
| `make test` | builds, runs the unit tests, then `signoff run` once on each of the two configurations |

`make` first creates the project's Python environment in .venv from requirements.txt, with
its pinned ortools and klayout. The project needs the installed `signoff` command, which is the sign-off of the
library. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason.

signoff/tapbank.toml judges every cell with VCTRL at the data line's lock point vctrl_data.
signoff/tapbank_clock.toml judges the models of the delay cells once more at the clock line's lock
point vctrl_clock, from their second Liberty files.

## 2 Cells

The first release holds four central cells, all drawn. Three tap-column arrays, each a tdc_cap, n
slices of one cell and a tdc_cap, are built from them so that the kit's latch-up rules are judged
across a column.

| Cell | Function | State |
|------|----------|-------|
| tdc_cap | slice end cap and tap cell, with the well and substrate ties | drawn, signed off in its drawn and model checks |
| tdc_dly_1 | current-starved delay stage with its tap buffer | drawn by the generator, signed off in its drawn and model checks at both biases and its range and lock rows |
| tdc_dff_1 | sampling D flip-flop bit | drawn by the generator, signed off in its drawn and model checks |
| tdc_latrd_1 | latch bit with a three-state read driver onto a Metal2 bitline | drawn by the generator, signed off in its drawn and model checks |
| tdc_array_dly, tdc_array_dff, tdc_array_latrd | a cap, n slices and a cap, n from the slice spec | composed from the built cells, signed off in their drawn and model checks, the delay array at both biases |

## 3 Other targets

The remaining targets are for work on the library.

| Target | What it does |
|--------|--------------|
| `make cells` | GDS into build/gds/, LEF into build/lef/ and each transistor cell's generator report into build/generator/ |
| `make arrays` | the tap-column arrays' GDS and LEF, and their schematics into build/arrays/ |
| `make benches` | writes the decks of the range, lock, tap-spread, vernier, aperture and latch-write rows into build/benches/, the lines with a cap after every n stages, and the bitline deck with the routed wire of tdc_bank16's longest bitline, which needs the block's run |
| `make pinrow` | places and routes the pin-row block with OpenROAD on one thread into build/pinrow/, fails on any pin without access, unrouted net or router violation, and writes the block's GDS |
| `make block` | maps the periphery with Yosys, builds tdc_bank16 with OpenROAD-flow-scripts into build/tdc_bank16/, fails on any router fault, slice off its place or part of the rows missing, and writes the block's GDS |
| `make bank` | rewrites the bank's netlist, slice places and floorplan in block/tdc_bank16/ from the slice spec |
| `make lines` | cuts the data line, the replica and their loads from the bank's GDS and extracts them with the kit's Magic rules into build/lines/, for the routed line's bench |
| `make kit-block` | builds the same bank from kit cells alone with the same flow into build/tdc_bank16_kit/ and prints its area, utilisation, wire length and tap-to-tap delays; not part of `make` |
| `make models` | extracts every cell with `signoff extract`, characterises it in ngspice at the limits file's corners, and writes Liberty into build/lib/ and Verilog models into build/verilog/, with the delay cells' Liberty at vctrl_clock beside it |
| `make lef` | copies the built LEF over the committed views in lef/, after a layout change |
| `make views` | copies the built Liberty and Verilog over the committed views in lib/ and verilog/ |
| `make rules` | recomputes rules/rule_table.toml from the kit's KLayout rule values and its maximal rule deck |
| `make widths` | lays each x1 slice cell out from 12 sites up and writes its narrowest width to spec/slice_widths.toml |
| `make spec` | measures the kit again and rewrites spec/slice_spec.toml, at the slice pitch P that spec/slice_widths.toml gives |
| `make lock` | finds the lock points of the data and clock lines on the extracted tdc_dly_1 and writes them into the corners of signoff/tapbank.limits.toml |
| `make unit` | builds, then runs the unit tests alone, which read make's GDS, LEF and generator reports |

Sign-off compares the committed LEF, Liberty and Verilog with the ones just built, so a layout or
circuit change is committed together with its views.

## 4 Layout of the project

| Path | Content |
|------|---------|
| cells/ | schematic netlists, one .spice a cell |
| rules/ | the rule list, the rule table and the script that recomputes it |
| spec/ | the slice spec, the slice cells' narrowest widths and the scripts that write them |
| tapbank/ | the Python package: drawing layer, netlist reader, slot placer, routing grid, router, drawing of placed cells, cell generators, loaders, the line bench writer, the characteriser and the Liberty, Verilog and SDF writers |
| tapbank/block/ | the blocks' Python: the bank's source writer, the routed-block checks shared with the pin row, the census of the bank's netlist, the place and track checks, the hit-against-stop sweep, the line extraction and its bench, the kit-cell bank, the pin-row netlist writer and the GDS writer of a routed block |
| lef/ | committed LEF views |
| lib/, verilog/ | committed Liberty, one file a corner and bias, and Verilog models with specify blocks |
| block/tdc_bank16/ | the block's netlist, periphery RTL, constraints, flow configuration and hook scripts |
| block/tdc_bank16_kit/ | the kit-cell bank's netlist and flow configuration |
| block/report_access.tcl | the router pin and net report that both blocks write |
| block/pinrow/ | the pin-row block's OpenROAD script |
| signoff/ | the two sign-off configurations, the limits and the pending list |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/faults/ for planted faults and their builds |
| doc/ | the design review table, the layout generator's description, the delay stage's timing, the pin access report, the characterisation's method and the block's description |
