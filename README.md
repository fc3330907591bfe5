# marrow-slice

marrow-slice is a SKY130 standard-cell library in single-rail pass-transistor logic (SPL), and the 8-bit registered carry-select adder slice that is tiled from it. Every cell is drawn on the sky130_fd_sc_hd row (2.72 um high, site unithd), so it can be placed beside hd cells in either orientation and routed by OpenROAD.

An SPL cell contains an nMOS pass network mapped from the binary decision diagram of its function, a restoring inverter on the network's output node, and a long-channel restore pMOS from VPWR back to that node. The restore pMOS is 0.42 um wide and 0.5 um long, so that every pass chain can pull the node low against it. Pass devices that pass a high are nfet_01v8_lvt, and every pull-up is pfet_01v8.

## Cells

| cell | function | paired hd cell | sites | area um2 (hd) | devices (hd) | state |
|---|---|---|---|---|---|---|
| ma_spl_mux2_1 | X = S ? A1 : A0 | mux2_1 | 9 | 11.26 (11.26) | 9 (12) | drawn, LVS and DRC clean, not characterised |

The other cells, the adder slice and the studies are listed in `signoff/pending` until they are built.

## Setting up and building

You need the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`, with `PDK=sky130A`), and these tools on your PATH: Magic, xschem, Netgen, ngspice, KLayout, tclsh 8.6 with tcllib, GNU make, patch, and `signoff`, the sign-off command of this project. xschem needs a `~/.xschem` folder, which `.ci/run` creates.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds every view from source into `build/`, then copies the CDL and LEF over the committed ones in `cdl/` and `lef/` |
| `make test` | runs the unit tests, rebuilds every view into `build/`, checks the devices of every netlist, and runs `signoff run signoff/marrow.toml` |

`make test` never writes the committed views, so sign-off compares them with the rebuilt ones. After you change a schematic or a layout, run `make` and commit the views it updates.

## Sign-off

Sign-off is `signoff run signoff/marrow.toml`. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. The specification's limits are in `signoff/marrow.limits.toml`, which is locked and must not be edited.

## Where things are

| folder | contents |
|---|---|
| `cells/CELL/` | the xschem schematic and symbol (the only source of truth) and `cell.tcl`, the cell's pins, function and diffusion inputs |
| `layout/` | Magic Tcl procedures (`procs.tcl`), one drawing script per cell, and the build driver |
| `template/` | the row template, and the script that measures it again on sky130_fd_sc_hd__inv_1 |
| `cdl/`, `lef/` | generated netlists and abstracts, committed |
| `tools/` | the device check of every CDL netlist |
| `benches/` | ngspice decks that sign-off runs at every corner |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the characterisation rules |
