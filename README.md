# Erva

Erva is a near-threshold standard-cell library for IHP SG13G2, drawn only with the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos`. It runs from 0.40 V. Every PMOS sits in an NWell tied to its own rail, VNW, instead of VDD, so a sensor-node chip can raise VNW above VDD in standby and cut PMOS leakage. VNW must never be below VDD, at power-up and power-down too, because every PMOS source junction would then be forward-biased. Because the NWell is on its own net, the cells have their own 4.20 um site (`ErvaCore`), rails, taps and fillers, and they are placed in rows of their own, apart from `sg13g2_stdcell`.

The template is fixed in `template.toml` and explained in `doc/template.md`. The review findings of the plan, and what covers each, are in `doc/design_review.rst`.

## Set-up

On a fresh machine of the project's kind, from the repository's root:

```
make          # builds every view into build/
make check    # runs the tests and the sign-off
```

Each installs what it needs (Debian packages and a Python environment in `build/venv`), so nothing else is run first. The environment is made from `python3.11`, because `pyproject.toml` pins the package to Python 3.11, the version it is built and tested with; `make PYTHON=/path/to/python3.11` names another interpreter, and any other version stops the build with one line that says so. `.ci/run` runs `make check` and prints the time of each stage and the open items.

## Sign-off

The project needs the `signoff` command, which is the library's sign-off. `make check` runs `signoff run signoff/erva.toml` (the cells) and `signoff run signoff/pcells.toml` (the PCell sweep). Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, each with its reason, and no release is cut while that list holds a row. The specification's locked part is `signoff/erva.limits.toml`, an equal copy of the locked file, which `signoff run` compares itself.

## Cells

| cell | function | sites | width (um) |
|---|---|---|---|
| INV_X1 | Y = !A | 3 | 1.44 |
| NAND2_X1 | Y = !(A & B) | 4 | 1.92 |
| BUF_X2 | Y = A | 5 | 2.40 |
| DFF_PG | Q = D at the rising CK | 23 | 11.04 |
| TAP_VNW | NWell to VNW, substrate to VSS | 2 | 0.96 |
| FILL | rails and wells | 1 | 0.48 |

Every cell has the ports VDD, VNW and VSS. VNW is labelled on its Metal1 rail and on the NWell. In a row of cells without a tap the two pieces are apart until a TAP_VNW joins them, which signoff is told with `joined = ["VNW"]`.

## Dependencies

| what | used for | comes from |
|---|---|---|
| `signoff` | the sign-off | the machine image |
| IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`) | rules, DRC and LVS decks, models, technology LEF | the machine image |
| Magic | LEF abstracts (`lef write`), and the extraction and parasitics inside signoff | the machine image |
| KLayout and its Python module | the PCells and the layout scripts, the kit's DRC inside signoff | the machine image, and `klayout` from PyPI in `build/venv` |
| Netgen | LVS inside signoff | the machine image |
| ngspice 45 with the kit's OSDI models | characterisation, and the re-simulation inside signoff | the machine image |
| Python 3.11, pytest, liberty-parser | the `erva` package, its tests, and reading and writing Liberty | `build/venv`, from PyPI |
| Icarus Verilog | compiling the Verilog models in the tests | the machine image |
| OpenROAD-flow-scripts, OpenROAD, OpenSTA, Yosys | the routed block | the machine image (`$FLOW_HOME`) |
| make, patch, git, rsync | the build, and the planted faults that signoff applies | Debian packages |

Some packages named in the plan are not used. Parasitics come from Magic inside `signoff` rather than from klayout-pex, because signoff judges the netlist it extracts itself, and the characteriser reads that same netlist (`signoff extract`). OpenROAD-flow-scripts synthesises the block from RTL with Yosys and ABC, places and routes it, and OpenSTA times it.

## Views

| view | file | made by |
|---|---|---|
| layout | `build/gds/CELL.gds` (not committed) | `cells/CELL/CELL.py` |
| LEF | `lef/CELL.lef`, `lef/erva_site.lef` | Magic `lef write` (`python -m erva.lef`) |
| extracted netlist | `build/extracted/CELL.spice` (not committed) | `signoff extract signoff/erva.toml CELL` |
| Liberty | `lib/erva_CORNER.lib` | `python -m erva.char --corner CORNER`, from the extracted netlists |
| Verilog | `verilog/CELL.v` | `python -m erva.verilog CELL`, delays from `lib/erva_typ_0p40V_25C.lib` |

The Liberty corners are listed in `corners.toml`. `make` characterises the three CI corners (typ_0p40V_25C, slow_0p36V_m40C and typ_1p20V_25C), and `make corners` writes the other three (slow_1p08V_125C, fast_0p44V_125C and fast_1p32V_m40C) into `build/lib/`. `make corners` also runs `erva vmin` on every logic cell and flip-flop and `erva retention` on the flip-flops at the skewed corners sf and fs, 0.36 V, -40 C and 125 C, into `build/corners/`. Liberty is characterised with VNW equal to VDD. Delays are taken at 50% and slews from 20% to 80% of the swing. Every input edge has the shape of the output edge of the fourth INV_X1 in a fanout-of-4 chain at that corner (each side stage carrying a fanout of 4 of its own), stretched to the table's slew, and each Liberty carries its own rise and fall shapes as `normalized_driver_waveform` groups (`erva_rise`, `erva_fall`) that every cell names. Leakage is the power from every source at DC, the input drivers included, one `leakage_power` group for each input state, and `cell_leakage_power` is their mean. Internal energy counts the current from VDD and VNW, less leakage and less the load's C V squared where the output rises. Pin capacitance is the charge drawn from the driver up to the input's 50% point, over half the swing, for the rising and the falling input apart. A receiver draws most of its Miller charge after its input has passed the trip point, so this is the load that a driver sees up to its own 50% delay, and it is 0.66 to 0.90 of the charge over the whole swing. signoff's arcs check takes the whole swing and allows a factor of 1.35, so INV_X1's fall, BUF_X2's input and DFF_PG's D stand open in `signoff/pending`.

The Verilog models put the power ports behind `USE_POWER_PINS`. TAP_VNW and FILL have no logic, so their models and Liberty cells hold only the power ports.

## Own checks

| command | gives | gated by |
|---|---|---|
| `python -m erva leakage --liberty lib/*.lib` | every Liberty `leakage_power` entry of the combinational cells against a DC operating point of separate code, within 2%; a sequential cell must be named with `--checked-elsewhere` (DFF_PG, whose entries at typ_0p40V_25C `tests/test_char.py` holds to the flip-flop study's operating points from each held state) | its exit code in `make check`, and the planted fault `liberty_leakage_half` |
| `python -m erva leakage --tables --cells ...` | the leakage of every state with VNW at VDD and reverse-biased (1.20 V at the low supply, 1.50 V at 1.2 V), at typ_0p40V_25C, slow_0p36V_m40C, typ_1p20V_25C and slow_1p08V_125C, written to `doc/leakage.md` | the `leak_*` rows of `signoff/erva.toml`, through `--bench` |
| `python -m erva vmin --cell CELL` | the minimum functional supply, by bisection in 12 steps from 0.02 to 0.60 V. A flip-flop stores 0, 1, 1, 0, 0, 1 in turn, with D moving to the opposite value in the middle of each high phase and Q read at the end of both phases, so a latch fails; its highest clock at the corner's own supply is reported beside Vmin. `--capture PHASE` runs that sequence alone at the corner's supply, and `--race PHASE` runs four captures with D at the setup and hold of the corner's Liberty. A flip-flop run that stalls in ngspice's step control is run again with finer steps or another integration order, four settings in all, before it counts as a tool error | the `vmin_*` rows of `signoff/erva.toml` (at most 0.25 V, stretch 0.15 V), `clock_DFF_PG` (reported against 8.192 kHz), and `capture_DFF_PG` (30 mismatch samples at slow_0p36V_m40C with 1 ms phases, each within 10% of its rail) |
| `python -m erva driven --cell CELL` | a flip-flop's setup and hold with D and CK each driven by an INV_X1 behind an INV_X1 that carries three more INV_X1, and D also by a NAND2_X1 (B at VDD), from ramps of half an INV_X1 fanout-of-4 delay. Each limit is found by pass-or-fail bisection of the ramps' offset in 10 steps over 5 fanout-of-4 delays, and a capture passes when Q ends within 10% of its rail and crosses mid-rail once. The limit is timed pin to pin from D's to CK's 50% point and held against the Liberty read at the slews that STA propagates from the same ramps through the INV_X1 and NAND2_X1 tables; at the ramps, the offset from which STA passes a run is held against the least offset that passes in ngspice | the `driven_setup_DFF_PG` and `driven_hold_DFF_PG` rows (pin to pin) and `driven_setup_sta_DFF_PG` and `driven_hold_sta_DFF_PG` (at the ramps), each at least 0 ns at every CI corner |
| `python -m erva retention --cell CELL` | every stored state of a flip-flop with CK parked low and then high and D held at both values, while VNW rises to 1.20 V over 61 us, stays there 1 s and falls back. Q's drift towards the other rail is judged throughout, and so is an operating point started from the node voltages at the end of the hold | the `retention_DFF_PG` row (at most 10% of VDD at typ_0p40V_25C and slow_0p36V_m40C, with CK at the level the datasheet names), and `retention_DFF_PG_other` for the other level, reported |
| `python -m erva compare` | the same leakage table for sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_2, and at each CI corner their fanout-of-4 delay, energy per transition and leakage-delay product beside ours, written to `doc/compare.md`; `make compare` characterises the kit cells with our characteriser into `doc/compare.json`, outside CI, and runs `erva vmin` on them there (`--vmin`), so `doc/compare.md` sets their Vmin beside ours. `--standby` runs DFF_PG and sg13g2_dfrbpq_1 through the flip-flop study's retention bench for their leakage per stored state and their retention at the study's corners | reported only |
| `python -m erva blockcheck` | the routed block's taps, cell list and output drivers | its exit code in `make block` |
| `python -m erva blocksta` | the routed block's worst path and slack at every Liberty corner, and its antenna violations | its exit code in `make block`: negative slack at slow_0p36V_m40C or any antenna violation fails |
| `python -m erva derate` | OpenSTA's late and early derates at slow_0p36V_m40C from the 30-sample sigma/mean of the block's worst path in signoff's `spec/values.csv`, rounded up to the thousandth, written to `block/wake4/derate.tcl` | the `path_wake4_spread` row (at most the spread the committed derates were made from), and `make block`, which times wake4 with them |
| `make mismatch` | `signoff run signoff/erva_mismatch.toml --only spec`: DFF_PG's Vmin, highest clock, retention, and captures with D at the Liberty's setup and hold (`erva vmin --race`), each over 30 mismatch samples at typ_0p40V_25C and slow_0p36V_m40C, outside CI | its rows, with the limits of the CI rows; a miss stands in `signoff/pending` |
| `python -m erva pathcheck` | the routed block's worst path at every CI corner rebuilt in ngspice from the extracted cells and the block's SPEF, its arrival against OpenSTA's | the `path_wake4_error` row of `signoff/erva.toml` (within 5% either way at every CI corner), through `--bench` |

The leakage rows require reverse bias to cut the leakage of every state with the output at 0 by at least 3 times at the typical corners, and the VNW current at reverse bias to stay under 1 uA at every corner. The cut counts the power through the cell's own VDD and VNW pins. The gate current of an input at 1 is supplied by the driving cell, no well bias acts on it, and it is listed apart. `erva vmin --report build/signoff/erva/report.json` lists the cells above the 0.25 V target after a sign-off run. `make docs` also writes `doc/cells/figures.json` (leakage and Vmin for the datasheets, `python -m erva.cellfigures`).

## The ORFS platform and the routed block

`platform/erva` is an OpenROAD-flow-scripts platform for the Erva cells. It reads the kit's technology LEF where the kit installs it, and our LEF, Liberty and GDS from this repository, and copies no kit file. Every value in its `config.mk` is a default (`?=`), so a design's own `config.mk` wins. Rows use the site `ErvaCore`, `make_tracks.tcl` and `pdn.tcl` are generated from `template.toml` (`python -m erva.platform platform/erva`), `tapcell.tcl` places a TAP_VNW every 28 um in each row (`tapcell -distance 14`, staggered) and at both ends of every row segment, and FILL is the only filler. TAP_VNW is a `CORE WELLTAP` and FILL a `CORE SPACER` in their LEF, so ORFS counts neither as logic. The power grid has VDD and VSS on the cells' Metal1 rails, VNW on Metal1 stripes laid on the cells' VNW rails (one set for each row orientation), and a Metal2 strap of each net every 16.8 um with the block's supply pins. `DONT_BUFFER_PORTS = 1`, so no buffer is put after an output that a level shifter drives.

To use it for another design, build the cells first (`make gds`), then point the design's `config.mk` at the platform:

```
export ERVA_ROOT = /path/to/erva
export PLATFORM = erva
export PLATFORM_DIR = $(ERVA_ROOT)/platform/erva
export DESIGN_NAME = mydesign
export VERILOG_FILES = mydesign.v
export SDC_FILE = mydesign.sdc
```

and run `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=path/to/config.mk`. ORFS synthesises the RTL with Yosys and ABC onto our Liberty. The SDC gives times in ns and loads in pF, as the Liberty does.

| variable | default | what it does |
|---|---|---|
| `ERVA_CORNER` | `slow_0p36V_m40C` | the Liberty corner that synthesis, repair and the flow's timing use; setup binds at 0.36 V and -40 C |
| `ERVA_KEEP_INSTANCES` | empty | instance names (patterns allowed) that keep their cell through the flow |
| `PLACE_DENSITY` | 0.55 | as in ORFS; a design's own value wins |

The flow removes buffers, in the floorplan step and in timing-driven global placement, and the repairs may resize or remove any cell. A cell that a design instantiates on purpose (a buffer that drives an output, later a level shifter or a tie cell) must be named in `ERVA_KEEP_INSTANCES`. The platform's `keep.tcl` runs as `PRE_FLOORPLAN_TCL` and marks those instances dont_touch before the first buffer removal, and the flow stops if a name matches no instance. Yosys removes an instance whose output reaches no port before the floorplan is made, so such a cell also needs `(* keep *)` on its instance in the RTL. A design that sets a `PRE_FLOORPLAN_TCL` of its own must source `$(PLATFORM_DIR)/keep.tcl` from it, and the platform's `tapcell.tcl` stops the flow when a named instance is not kept.

Two scripts of the platform report on a routed design:

| script | run as | reports |
|---|---|---|
| `sta.tcl` | `sta -no_init -exit platform/erva/sta.tcl`, with `ERVA_ROOT`, `DESIGN_NAME`, `CORNER` and `RESULTS` (the folder of `6_final.v`, `.sdc` and `.spef`) set | the worst path and its slack at one Liberty corner |
| `antenna.tcl` | `openroad -no_init -exit platform/erva/antenna.tcl`, with `ODB` and `REPORT` set | OpenROAD's `check_antennas` on the routed database |

The library has no antenna diode cell yet, so the router warns (GRT-0246) and can't repair an antenna violation. A design must check its antennas with `antenna.tcl`.

`block/wake4` is our own routed block: an always-on comparator that raises a wake flag when a 4-bit sensor code reaches a threshold. Its RTL is a single comparison into a register on the 4.096 kHz clock `clk`, which ORFS maps onto INV_X1, NAND2_X1 and DFF_PG, and one instantiated BUF_X2 that drives the output and is kept with `ERVA_KEEP_INSTANCES`. Every one of 30 mismatch samples of the extracted DFF_PG captures at 8.192 kHz at slow_0p36V_m40C (`doc/study/dff_pg.md`), but the clock is 4.096 kHz, because the worst path with its own mismatch derate (`block/wake4/derate.tcl`) takes 128.1 us there, past the 122.1 us period of 8.192 kHz. The derates come from the path's 30-sample spread in signoff's `path_wake4_spread` row, through `python -m erva derate`: late 1 + 3 sigma/mean, early 1 - 3 sigma/mean and never below 0.1. `sta.tcl` applies them at slow_0p36V_m40C, and `make block` prints the hold slack beside. `make block` places and routes it, fails unless global placement ran at the block's own `PLACE_DENSITY`, checks the placed and the routed block with `python -m erva blockcheck`, and runs `sta.tcl` at the three Liberty corners and `antenna.tcl`. `python -m erva blocksta` then prints the worst path and slack at every corner and fails when the slack at slow_0p36V_m40C is negative or when there is any antenna violation. signoff's `path_wake4_error` row rebuilds the worst path in ngspice at each CI corner and holds OpenSTA's arrival within 5% of it. signoff's `routed` check judges the block's GDS by DRC and LVS, comparing every transistor's body, which is where TAP_VNW's well ties are judged.

## The PCells in KLayout

The primitives are the PCell library `ErvaPrimitives` (`MosRow`, `ContactArray`, `WellTapStrip`), written in Python on `klayout.db`. To use them in the KLayout GUI, start KLayout with the registration macro:

```
klayout -e -rm erva/pcells/klayout_library.py
```

The library then shows in the library browser, and its PCells can be placed with Instance. They snap sizes to the 5 nm grid and draw exactly what they are given, so the kit's DRC deck, not the PCell, guards against an illegal size.

## Repository

| path | holds |
|---|---|
| `template.toml` | the template table |
| `erva/` | the Python package: PCells, cell-drawing helpers, LEF writer |
| `cells/CELL/` | schematic (`CELL.spice`, written directly) and layout script (`CELL.py`) of each cell |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, equal to the rebuilt ones |
| `corners.toml` | the Liberty corners |
| `scripts/lef.tcl` | Magic script for the LEF abstracts |
| `platform/erva/`, `block/wake4/` | the ORFS platform with its keep, timing and antenna scripts, and the routed block |
| `signoff/` | sign-off configurations, the locked limits copy, `pending` |
| `doc/` | template, design review |
| `tests/` | pytest; `cases/` for our inputs, `faults/` for planted faults |

`make update` copies freshly built LEF, Liberty and Verilog views into `lef/`, `lib/` and `verilog/` after a change.
