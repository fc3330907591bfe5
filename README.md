# marrow-slice

marrow-slice is a SKY130 standard-cell library in single-rail pass-transistor logic (SPL), and the 8-bit registered carry-select adder slice that is tiled from it. Every cell is drawn on the sky130_fd_sc_hd row (2.72 um high, site unithd), so it can be placed beside hd cells in either orientation and routed by OpenROAD.

An SPL cell contains an nMOS pass network mapped from the binary decision diagram of its function, a restoring inverter on the network's output node, and a long-channel restore pMOS from VPWR back to that node. The restore pMOS is 0.42 um wide and 0.5 um long, so that every pass chain can pull the node low against it. Pass devices that pass a high are nfet_01v8_lvt, and every pull-up is pfet_01v8. The restoring inverter's pull-down is a wide nfet_01v8_lvt, drawn in one piece, so that it trips low and the rise does not wait on the creeping pass node. Every cell labels its pass node N.

Every cell draws an hvtp band along VPWR (y = 2.34 to 2.72 um), because every hd cell carries hvtp there and a gap would leave hvtp notches against hd cells in the next row. pMOS gates stay 0.18 um below the band, and the layout procedures refuse a cell that breaks this.

## Cells

| cell | function | paired hd cell | sites | area um2 (hd) | devices (hd) | state |
|---|---|---|---|---|---|---|
| ma_spl_mux2_1 | X = S ? A1 : A0 | mux2_1 | 14 | 17.52 (11.26) | 9, 11 drawn (12) | drawn, LVS and DRC clean, characterised at the three corners, restore and diffusion benches pass, routed in the block |
| ma_spl_maj3_1 | X = MAJ(A, B, C) | maj3_1 | 25 | 31.28 (10.01) | 15, 22 drawn (14) | drawn, LVS and DRC clean, characterised at the three corners, restore and diffusion benches pass, routed in the block; its slowest arc at ss_n40C_1v60 is open |
| ma_spl_xor3_1 | X = A ^ B ^ C | xor3_1 | 34 | 42.54 (23.77) | 17, 25 drawn (22) | drawn, LVS and DRC clean, characterised at the three corners, routed in the block; its cold rise over mismatch and one arc of the diffusion bench are open |

ma_spl_mux2_1 has two nfet_01v8_lvt fingers of 0.5 um in each pass device, an nfet_01v8_lvt pull-down of 1.5 um against a pfet_01v8 of 0.42 um in the restoring inverter, and an output inverter of 0.65 um each.

ma_spl_maj3_1 maps the carry's decision diagram (order A, B, C) onto six nfet_01v8_lvt pass devices, with its leaves on VPWR and VGND, so only C reaches a source. The two C devices are two fingers of 0.5 um, the two root devices three, and the two rail devices one. Its restoring pull-down is one unfolded nfet_01v8_lvt of 2.0 um against a restoring pMOS 0.2 um long, which sets the trip point low, and its output pMOS is two fingers of 0.5 um, because the pass node charges through two devices in series and its cold rise must hold over mismatch. The pass strip is one diffusion of 12 fingers.

ma_spl_xor3_1 maps the decision diagram of A ^ B ^ C (order A, B, C) onto six nfet_01v8_lvt pass devices. Its leaves are C and its complement CB from a local inverter, so every path from C is two devices deep and C is its only diffusion input. Every pass device is two fingers of 0.5 um, and one strip of 12 fingers holds them all, with N at both ends and in the middle. The A and B inverters are 0.65 um, and the C inverter's pMOS is two fingers of 0.63 um, because the rise that follows CB waits on it. Its restoring pull-down is one unfolded nfet_01v8_lvt of 4.0 um against a 0.2 um long restoring pMOS, which sets the trip point low, and the output stage is that of ma_spl_maj3_1. Inside the cell, N, CB, C, B and BB run on met1 above the strip.

All three cells are sized by the sweep in `sizing/` for the smallest area that meets every row, and keep two output stages. `doc/sizing.rst` gives every point tried, with its figures and the command that ran it. A one-stage cell misses the sf rows at ss -40 C, and every smaller two-stage point misses the cold rise over one of two sets of 30 seeds. The three cells stay larger than their hd twins (stretch rows `area_mux2`, `area_maj3` and `area_xor3`), so an area-driven mapper will not pick them.

The other cells, the adder slice and the studies are listed in `signoff/pending` until they are built. Each characterised cell has a datasheet in `doc/datasheets/`.

### ma_spl_mux2_1 at the locked corners

These figures come from `make test` on the extracted cell (`spec/values.csv` of the sign-off run). The trip point and low level are at the corner's own VDD, and the margin is the least of 1.60, 1.80 and 1.95 V. The rise and fall are A1 to X with A1 driven by nand2_1 and 5 fF on X, each edge from its own operating point. The last column divides the cell's slowest arc by mux2_1's, both taken over every side state of every pin with each pin behind buf_1 and 5 fF on X, in one deck a corner (bench `pair_mux2`).

| corner | trip point (V) | low level (V) | least margin (V) | rise / fall (ps) | slowest arc over mux2_1's |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.681 | 0.087 | 0.575 | 114 / 229 | 0.78 |
| ss_100C_1v60 | 0.655 | 0.091 | 0.564 | 266 / 376 | 0.71 |
| ss_n40C_1v60 | 0.649 | 0.043 | 0.605 | 512 / 373 | 0.996 |

At the datasheet's point (150 ps input transition, 6 fF), the characterised delays compare with mux2_1's in the kit's Liberty as follows (`make lib`, `doc/datasheets/ma_spl_mux2_1.md`). Diffusion inputs are driven by buf_1, and their transition is the pin's own in the arc.

| corner | A1 to X rise / fall (ps) | mux2_1 (ps) | S to X rise / fall (ps) | mux2_1 (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 118 / 261 | 173 / 349 | 265 / 324 | 258 / 365 |
| ss_100C_1v60 | 278 / 371 | 302 / 728 | 458 / 480 | 453 / 772 |
| ss_n40C_1v60 | 531 / 402 | 307 / 832 | 752 / 526 | 481 / 872 |

Over 30 mismatch samples at ss_n40C_1v60 the rise spreads from 405 to 626 ps (sigma 55 ps), against the 811 ps bound of row `restore_mux2_node_rise_mismatch`. Rises are slowest cold, and slower still at fs -40 C, which the next section bounds.

### ma_spl_maj3_1 at the locked corners

These figures come from the same run. The rise and fall are C to X with C driven by nand2_1 and 5 fF on X, the slower of the two pass paths (A high and B low, then A low and B high). The last two columns compare the slowest arc of each cell over every side state of every pin, each pin behind buf_1 and 5 fF on X (bench `pair_maj3`).

| corner | trip point (V) | low level (V) | least margin (V) | rise / fall (ps) | slowest arc (ps) | over maj3_1's |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.641 | 0.101 | 0.526 | 107 / 355 | 417 | 1.07 |
| ss_100C_1v60 | 0.616 | 0.106 | 0.510 | 303 / 584 | 661 | 0.97 |
| ss_n40C_1v60 | 0.620 | 0.050 | 0.570 | 631 / 565 | 980 | 1.26 |

Over 30 mismatch samples at ss_n40C_1v60 the C rise spreads from 531 to 756 ps (sigma 58 ps), against the 893 ps bound of row `restore_maj3_node_rise_mismatch`. Behind buf_1, B to X rising at ss_n40C_1v60 exceeds 893 ps, maj3_1's slowest arc in the kit's Liberty, and stands in `signoff/pending` (review row M3). In the Liberty files at 50 ps and 5 fF the slowest arcs are 416, 646 and 868 ps at the three corners (B to X), against maj3_1's 364, 790 and 893 ps.

### ma_spl_xor3_1 at the locked corners

These figures come from the same run. The rise and fall are C to X with C driven by nand2_1 and 5 fF on X, the slowest of the four pass paths: A and B both high or both low, where N follows C, and one high, where N follows CB. The last two columns compare the slowest arc of each cell over every side state of every pin, each pin behind buf_1 and 5 fF on X (bench `pair_xor3`).

| corner | trip point (V) | low level (V) | least margin (V) | rise / fall (ps) | slowest arc (ps) | over xor3_1's |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.606 | 0.108 | 0.491 | 218 / 511 | 527 | 1.28 |
| ss_100C_1v60 | 0.576 | 0.114 | 0.459 | 472 / 848 | 864 | 1.24 |
| ss_n40C_1v60 | 0.595 | 0.054 | 0.541 | 805 / 852 | 942 | 1.06 |

Over 30 mismatch samples at ss_n40C_1v60 the rise spreads from 772 to 986 ps (sigma 54 ps), and two samples exceed the 981 ps bound of row `restore_xor3_node_rise_mismatch`, which stands in `signoff/pending` (review rows S4 and S5). The slowest rise follows CB, which the C inverter raises before N climbs through two pass devices. In the Liberty files at 50 ps and 5 fF, xor3_1's slowest arcs are 405, 820 and 981 ps (A to X falling).

With ma_spl_maj3_1 this cell forms a full adder of 32 devices (47 drawn) on 73.82 um2, against 28 devices and 20.02 um2 for sky130_fd_sc_hd__fa_1 and 22 devices in "A New Low-Power Circuit Technology based on Pass-Transistor Logic" (section 3.1).

### Beside the paired hd cells at 20 fF

The pair benches load X with 5 fF and with 20 fF, and switch every pin under every side state that makes X follow it. Rows `pair_mux2_slowest_20f`, `pair_maj3_slowest_20f` and `pair_xor3_slowest_20f` hold the slowest arc at 20 fF to the paired cell's slowest arc in the kit's ss_n40C_1v60 Liberty at 50 ps and 20 fF, which is 935 ps for mux2_1 (S to X falling), 1024 ps for maj3_1 (B to X falling) and 1113 ps for xor3_1 (A to X falling). ma_spl_maj3_1 misses it at ss_n40C_1v60 and stands in `signoff/pending`. These figures come from the sign-off run of `make test`. In the same decks mux2_1's slowest arc is S to X falling with A0 high and A1 low, and maj3_1's is C to X falling with A low and B high, at every corner and load.

| cell | corner | slowest arc at 20 fF (ps) | arc | paired cell (ps) | ratio |
|---|---|---|---|---|---|
| ma_spl_mux2_1 | tt_025C_1v80 | 334 | S to X rising, A0 high, A1 low | 426 | 0.78 |
| ma_spl_mux2_1 | ss_100C_1v60 | 576 | S to X rising, A0 high, A1 low | 729 | 0.79 |
| ma_spl_mux2_1 | ss_n40C_1v60 | 908 | S to X rising, A0 high, A1 low | 793 | 1.15 |
| ma_spl_maj3_1 | tt_025C_1v80 | 485 | B to X falling, A high, C low | 476 | 1.02 |
| ma_spl_maj3_1 | ss_100C_1v60 | 761 | B to X falling, A high, C low | 809 | 0.94 |
| ma_spl_maj3_1 | ss_n40C_1v60 | 1146 | B to X rising, A high, C low | 896 | 1.28 |
| ma_spl_xor3_1 | tt_025C_1v80 | 602 | B to X falling, A high, C high | 500 | 1.20 |
| ma_spl_xor3_1 | ss_100C_1v60 | 975 | B to X falling, A high, C high | 825 | 1.18 |
| ma_spl_xor3_1 | ss_n40C_1v60 | 1105 | B to X rising, A low, C high | 1000 | 1.11 |

`benches/pair/run.tcl` takes the arcs from the cell description, so a change of a cell's pins or function needs no edit of the bench. Each arc and edge is a short transient of its own, with the cell and its pair side by side behind their own buf_1 on every pin.

### Cross corners

The specification locks no skewed corner, but an SPL rise is slower at fs than at ss, because a narrow nfet_01v8_lvt near threshold carries less current there and the faster pMOS raises the restoring inverter's trip point. `benches/cross` therefore runs every arc and side state at fs and sf beside the locked ss corner of the same temperature, at 0.5, 6 and 50 fF, with the paired hd cell in the same decks, and rows `cross_CELL_fs` and `cross_CELL_sf` hold the largest ratio to 1. The paired cell runs faster at both skews, and rows `cross_CELL_twin` hold its slowest arc to at most 0.99 times its value at ss, so decks that ran the locked models fail. `doc/characterisation.rst` describes the bench. These are the figures of the sign-off run in `make test`:

| cell | corner | fs, largest ratio | arc that sets it | sf, largest ratio | paired cell's slowest arc, fs / sf |
|---|---|---|---|---|---|
| ma_spl_mux2_1 | ss_100C_1v60 | 0.986 | A1 to X rising, A0 high, S high, 0.5 fF | 0.849 | 0.74 / 0.85 |
| ma_spl_mux2_1 | ss_n40C_1v60 | 1.186 | A1 to X rising, A0 low, S high, 6 fF | 0.935 | 0.65 / 0.98 |
| ma_spl_maj3_1 | ss_100C_1v60 | 0.969 | C to X rising, A low, B high, 6 fF | 0.856 | 0.69 / 0.85 |
| ma_spl_maj3_1 | ss_n40C_1v60 | 1.138 | C to X rising, A high, B low, 6 fF | 0.955 | 0.65 / 0.99 |
| ma_spl_xor3_1 | ss_100C_1v60 | 1.041 | C to X rising, A low, B low, 0.5 fF | 0.812 | 0.76 / 0.85 |
| ma_spl_xor3_1 | ss_n40C_1v60 | 1.086 | C to X rising, A high, B high, 6 fF | 0.901 | 0.69 / 0.94 |

Both fs rows miss at ss_n40C_1v60 and stand in `signoff/pending`. Until they hold, each cell's `cell.tcl` records its ratios rounded up, the Liberty file of that corner gives the larger as a late derate in a comment on the cell (1.19 for ma_spl_mux2_1 and 1.14 for ma_spl_maj3_1), and so does the datasheet. When you time a block at ss_n40C_1v60, apply it with `set_timing_derate -late -cell_delay` to every instance of the cell, as `block/timing.tcl` does. `make crosscheck` fails when a recorded ratio differs from the bench's figure (`tools/derate_check.tcl`).

## Setting up and building

You need the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`, with `PDK=sky130A`), OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), and these tools on your PATH: Magic, xschem, Netgen, ngspice, KLayout, Icarus Verilog, Yosys, OpenROAD, tclsh 8.6 with tcllib, GNU make, patch, GNU time (`/usr/bin/time`, which the characteriser reads CPU time from), and `signoff`, the sign-off command of this project. xschem needs a `~/.xschem` folder, which `.ci/run` creates.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds every view from source into `build/`, characterises the cells, then copies the CDL, LEF, Liberty, Verilog and datasheets over the committed ones |
| `make test` | runs the unit tests, rebuilds every view into `build/`, checks the devices of every netlist, characterises the cells, routes the block, runs `signoff run signoff/marrow.toml`, and compares the figures that sign-off does not simulate again with second simulations and the Liberty tables (`make crosscheck`) |

`make lib` alone characterises the cells and writes the Liberty files, Verilog models and datasheets into `build/`. It splits each cell's runs at each corner into pieces by pin and starts one single-threaded ngspice process per piece, largest first, at most `JOBS` at a time (default: the number of cores). `make capacitance CELL=ma_spl_mux2_1 PIN=S` measures one pin's capacitance again, and the next `make lib` reassembles the Liberty files. `doc/characterisation.rst` gives the tables, thresholds and the rules for diffusion inputs.

`make stepcheck`, after a sign-off run, runs each bench with a transient again at a 1 ps step at its row figure nearest the limit, and fails when a figure moves by more than that distance. `make benchcost` prints the ngspice time of every bench over its corners and samples. Neither is part of `make test`.

`make test` never writes the committed views, so sign-off compares them with the rebuilt ones. After you change a schematic or a layout, run `make` and commit the views it updates.

The extraction in `make` holds each layout to the netlist just written into `build/cdl`, so a device changed in both the schematic and the layout builds before the views are copied. `signoff run signoff/marrow.toml` holds the layout to the committed `cdl/`.

## Routed block

`block/marrow_block.v` holds a registered 8-bit two-way select and a registered chain of full adders. Nineteen sky130_fd_sc_hd__dfxtp_1 flip-flops hold A, B, the select and two carry-ins. Eight ma_spl_mux2_1 choose between A and B. Eight ma_spl_maj3_1 form the carries of A plus B, in two nibbles that each start from their own carry-in, as the halves of a carry-select adder do, and eight ma_spl_xor3_1 form the sums from the same carry-ins, so that each bit is a full adder of the two cells. Twenty-four more flip-flops register the results, all on one clock of 4 ns. `make block` places and routes it with OpenROAD-flow-scripts on the sky130hd platform in `build/block/`, reading the committed LEF and Liberty files and the GDS that `make cells` draws. The flow times all three locked corners, each with the kit's hd Liberty of that corner beside ours, and its only seed is fixed (`OR_SEED = 1`). The kit's tap cell stands in columns 14 um apart.

`block/timing.tcl` then writes `build/block/timing.rpt`, which holds the worst slack at each corner and the slowest path through each input pin of the row cells. `make crosscheck` recomputes every row-cell stage of those paths from the Liberty tables (`tools/stage_check.tcl`, within 1 ps), so a table read in the wrong sense or edge shows there.

The signoff `routed` check holds the block to the cells as now drawn, and to Magic and KLayout DRC and to LVS of its GDS. The timing repair that this flow runs at global route ignores `MATCH_CELL_FOOTPRINT`, and it swapped two ma_spl_maj3_1 for sky130_fd_sc_hd__maj3_2, so `block/config.mk` keeps the kit's mux2, maj3 and xor3 cells out of the block. These figures come from `make block` on eight cores, which took 2 min 18 s in `make test`:

| corner | worst setup slack (ns) | worst hold slack (ns) | slowest path through a row cell, slack (ns) |
|---|---|---|---|
| tt_025C_1v80 | 1.750 | 0.509 | 1.750 |
| ss_100C_1v60 | 0.188 | 1.070 | 0.188 |
| ss_n40C_1v60 | -0.461 | 1.068 | -0.461 |

The block misses its 4 ns clock at ss_n40C_1v60 by 0.461 ns, on the upper nibble's sum path from ci_reg_1 through carry_4, carry_5 and carry_6 to sum_7 and s_reg_7, and this stands in `signoff/pending`. With the cross-corner derate on every ma_ cell (`derated` lines of `build/block/timing.rpt`), the worst setup slack is 0.151 ns at ss_100C_1v60, where ma_spl_xor3_1 takes a derate of 1.05, and -0.885 ns at ss_n40C_1v60. One derate for every arc of a cell is pessimistic, because the carry path also runs B to X, which fs slows less than C to X.

The same sum path is the worst at every corner. The flow places 290 fill cells, and the cells cover 2300 um2 of the core (61 %). The select flip-flop drives all eight S pins, so S to X is the slowest mux arc at every corner. Placement buffers drive A0 and A1 of the select cells with edges below their first index at every corner, and a carry drives the next C with an edge below its first index at tt and ss_100C_1v60, so OpenSTA extrapolates there (K1 in `doc/design_review.rst`). Timing repair swaps the symmetric pins of the sum cells, so a carry may arrive on A instead of C.

## Sign-off

Sign-off is `signoff run signoff/marrow.toml`. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. The specification's limits are in `signoff/marrow.limits.toml`, which is locked and must not be edited.

## Where things are

| folder | contents |
|---|---|
| `cells/CELL/` | the xschem schematic and symbol (the only source of truth) and `cell.tcl`, the cell's pins, function, diffusion inputs and recorded cross-corner ratios |
| `layout/` | Magic Tcl procedures (`procs.tcl`), one drawing script per cell, and the build driver |
| `template/` | the row template, and the script that measures it again on sky130_fd_sc_hd__inv_1 |
| `cdl/`, `lef/` | generated netlists and abstracts, committed |
| `char/` | the characteriser, the Liberty assembler, and the Verilog, datasheet and layout picture generators |
| `lib/`, `verilog/`, `doc/datasheets/` | generated Liberty files of the three corners, Verilog models and datasheets, committed |
| `block/` | the routed block's netlist, constraints, flow configuration and timing report script |
| `tools/` | the device check of every CDL netlist, the second simulations that check the restore benches' trip point, low level and edges, the datasheet's output levels and one cross-corner ratio, the recorded cross-corner ratios against the bench, the block's row-cell stages against the Liberty tables, a point-by-point comparison of two Liberty files (`tools/lib_compare.tcl`), the benches at a 1 ps step against the sign-off run (`tools/step_check.tcl`, `make stepcheck`) and the ngspice time of each bench (`tools/bench_cost.tcl`, `make benchcost`) |
| `benches/` | ngspice decks and scripts that sign-off runs at every corner: `restore/` (trip point, fight level, rise and fall behind nand2_1), `pair/` (each cell beside its paired hd cell, every side state of every pin behind buf_1 at 5 and 20 fF), `diffusion/` (arcs behind buf_1 against the Liberty tables), `cross/` (every arc at fs and sf against the ss corners), the select arc behind a held input, and `arcs.tcl`, the short-transient deck of a cell beside its twin that `pair/` and `cross/` share |
| `sizing/` | the sizing sweep: the netlist of a point, its site estimate, the points tried, their results, the one-stage decks, and the table generator |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the characterisation rules, the recorded sizing and the datasheets |
