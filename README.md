# obthr12

obthr12 is a SKY130 standard-cell library of threshold gates for dual-rail, delay-insensitive logic. The cells follow the naming of the ATN_OPT threshold library (g12 is OR2, g13 is OR3, g22 and g33 are C-elements), sit on a 12-track row of their own (4.08 um high, site `obthr12_site` of 0.46 um), and are sized for least energy at 1.8 V. Netlists mapped with ATN_OPT's GENLIB can be placed and routed with OpenROAD on that site.

Every view is rebuilt from two hand-made sources per cell, the Magic layout in `mag/` and the CDL schematic in `cdl/`, by Tcl that drives Magic, netgen, ngspice and OpenROAD in batch. Generated views are written under `build/` and copied into the committed folders only by `make views`.

## 1. Status

Every cell of the specification is drawn: the central four, the double-drive C-element g22x2, the gates g23x1 and g24w2x1, the inverter, the buffer and the tie, with the tap and the fillers. The nine logic cells and the tie are characterised at tt and ss. The table below lists each cell as it stands, with the areas that `signoff run` reports (figure `CELL.area_um2`).

| Cell | Function | Sites | Area (um2) | Devices |
|---|---|---|---|---|
| g22x1 | 2-input C-element, weak static feedback | 9 | 16.891 | 10 |
| g33x1 | 3-input C-element, weak static feedback | 11 | 20.645 | 12 |
| g12x1 | OR2 (NOR2 and inverter) | 4 | 7.507 | 6 |
| g13x1 | OR3 (NOR3 and inverter) | 5 | 9.384 | 8 |
| g22x2 | 2-input C-element, double drive | 10 | 18.768 | 12 |
| g23x1 | 2-of-3 gate with hysteresis | 13 | 24.398 | 14 |
| g24w2x1 | 2-of-4 gate with hysteresis, input a weighted 2 | 16 | 30.029 | 16 |
| invx1 | inverter | 3 | 5.630 | 2 |
| bufx2 | buffer, double drive | 4 | 7.507 | 6 |
| tiehl | tie, HI and LO | 3 | 5.630 | 4 |
| tap | n-well to VPWR, p-well to VGND | 1 | 1.877 | 0 |
| fill1, fill2 | rails and wells | 1, 2 | 1.877, 3.754 | 0 |

The cells route in a real block. A 4-bit dual-rail equality comparator that uses every cell, built from four copies of the relaxed XOR that ATN_OPT prints in its delay run, is placed and routed by OpenROAD on the library's rows and passes the routed check of `signoff run`. The XOR block is also routed on its own and judged by `signoff/xor_dr.toml`. Its extracted layout, driven through DATA, NULL and DATA for all four dual-rail codes with both orders of arrival and of departure, gives at tt, ss and ff the codes that Icarus gives for the same vectors. Four more netlists written for the flow, of 1 to 160 cells and one with submodules, are routed by `make cases` and judged by `signoff/blocks.toml`. Both configurations end OPEN only on the lvs item of the tap cell, which signoff's analog kind cannot match (a `tool:` row of `signoff/pending`).

The GENLIB file `genlib/obthr12.genlib`, for mapping with ATN_OPT or ABC, takes each cell's area from its LEF and its delays from the tt Liberty, and `make check-genlib` recomputes every figure from those files (section 3.5 of `doc/library.rst`).

Each cell has a one-page datasheet, `doc/cells/CELL.rst`, generated from the cell table, the LEF, the tt and ss Liberty and the energy record. Each logic cell is set beside the sky130_fd_sc_hd cell that a user would place instead, in energy per DATA-NULL-DATA cycle, delay and area (section 6.1 of `doc/library.rst`). Five of the seven cells with a kit peer draw less energy than it at 5 fF and 20 fF, at tt and ss. The C-elements g22x1 and g22x2 draw up to 1.05 and 1.16 times the energy of maj3_1 with its output fed back, and stand in `signoff/pending`.

The dual-rail blocks that ATN_OPT expands each two-input gate into, robust and eager, are stated once in `tcl/blocks.tcl` and written to `block/dr/`. `make check-blocks` runs each in Icarus over every code and order of arrival and departure, `benches/blocks.sp` measures their energy and latency at tt and ss, and `make check-robust` checks that every signal of a network keeps a path of robust blocks to an output (sections 7.6 to 7.8 of `doc/library.rst`).

The template, the cells, their characterisation and the blocks are described in `doc/library.rst`. Every item that is not met or not built yet stands in `signoff/pending` with its reason, and no release is cut while that list holds a row.

## 2. Commands

The library has two commands, both run from the repository root.

| Command | What it does |
|---|---|
| `make` | builds every view under `build/`: GDS and LEF from Magic, the tt and ss Liberty from ngspice, Verilog models and black boxes, the GENLIB for ATN_OPT and ABC, the hold, flip and energy benches (with the kit peers' netlists from `signoff extract`) and the bench of the robust and eager blocks, the XOR netlist, the robust and eager blocks of AND2, OR2 and XOR2 (`block/dr/`), the routed comparator and XOR block, the XOR bench's expected codes from Icarus, the flow's routed cases and the datasheets |
| `make check` | builds, runs `signoff run` on each configuration in `signoff/`, runs the Icarus and load checks of the comparator, the Icarus check of the robust and eager blocks (`make check-blocks`), the robust-path check (`make check-robust`) and the GENLIB check (`make check-genlib`), times the routed blocks in OpenSTA (`make sta`), prints `signoff/pending` and runs the tests (pytest) |

A netlist of library cells of your own is placed, routed and streamed into `build/block/TOP/` by

```
make block TOP=my_block NETLIST="my_block.v"
```

where `TOP` is the top module, which must have ports. The flow stops with the file and line of a syntax error or of a cell that the library does not hold. A BLIF netlist in ATN_OPT's form is first turned into Verilog and CDL by `tclsh tcl/block/blif2v.tcl FILE.blif TOP OUTDIR`.

Section 3 of `doc/library.rst`, "Using obthr12", gives the files and commands for OpenROAD, OpenSTA, Yosys, Icarus and ngspice.

`make views` copies the freshly built LEF, Liberty, Verilog, GENLIB, benches, block netlists and datasheets into `lef/`, `lib/`, `verilog/`, `genlib/`, `benches/`, `block/`, `block/dr/` and `doc/cells/`. `make datasheets` draws each cell's layout with KLayout and its delay against load as SVG into `build/datasheets/`. `make pictures` draws the routed comparator with KLayout into `build/pictures/`. `make corners` characterises ff, sf and fs into `build/lib/` only, one ngspice process a corner side by side, and `make record` writes the energy figures of the last `signoff run signoff/obthr12.toml` into `doc/cells/dnd.csv`. `make sizes` runs the device-size test of every CDL at the five corners. `.ci/run` installs what the checks use and calls `make check`.

The cells come from the `cells` list of `signoff/obthr12.toml`. `make` stops before building anything when that list cannot be read, when `$PDK_ROOT/sky130A` is missing (PDK_ROOT defaults to `/opt/pdk`), or when a listed cell has no layout or schematic. A view whose tool logs an error is not written, so a failed build never leaves a file that a later `make` or `make views` takes as good.

## 3. Tools

The flow needs the tools below on the PATH, with the kit under `$PDK_ROOT` (sky130A).

| Tool | Used for |
|---|---|
| Magic | layout, GDS and LEF |
| netgen | LVS, through `signoff` |
| ngspice | device-size test, characterisation and benches |
| OpenROAD | placement and routing of the blocks |
| OpenSTA (`sta`) | timing and power of the routed blocks |
| Icarus Verilog, Yosys | block simulation, black-box linking and Liberty reading; `yosys-abc` reads the GENLIB |
| KLayout | DRC, through `signoff`, and pictures |
| tclsh with tcllib | the project's own scripts |
| `signoff` | the project's sign-off |

`signoff` is the machine's sign-off command. The project configures it in `signoff/obthr12.toml`, whose included `signoff/obthr12.limits.toml` is a copy of the specification's locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Python and pytest serve only as the test harness. `make check` makes a virtual environment under `build/venv` from the system interpreter and installs pytest there from PyPI.
