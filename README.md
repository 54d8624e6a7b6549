# TUMOL

TUMOL (Tunable-Mode Logic) is a library of dual mode logic (DML) cells for the IHP SG13G2 process at 1.2 V. Each cell is a static CMOS gate with one minimum-size precharge device on a global CLK. Type A cells add a PMOS that precharges Y high, Type B cells an NMOS that precharges Y low. With CLK held at its static level a cell is an ordinary static gate, and with CLK running it is a domino-like dynamic gate. The cells serve the 16-bit address-match and priority path of a sensor-node wake-up unit, the block wakeup_match in block/, which is placed and routed with every cell.

## 1. Cells

The library holds the following order 1 cells, drawn by the project's own generator on the kit's CoreSite.

| cell | function | type | kit cell compared |
|---|---|---|---|
| tumol_aoi21a_1, tumol_aoi21b_1 | Y = !(A1&A2 \| B1) | A, B | sg13g2_a21oi_1 |
| tumol_oai21a_1, tumol_oai21b_1 | Y = !((A1\|A2) & B1) | A, B | sg13g2_o21ai_1 |
| tumol_nand4a_1, tumol_nand4b_1 | Y = !(A&B&C&D) | A, B | sg13g2_nand4_1 |
| tumol_nor4a_1, tumol_nor4b_1 | Y = !(A\|B\|C\|D) | A, B | sg13g2_nor4_1 |

Widths, areas and transistor counts are listed in doc/datasheet.rst.

## 2. Requirements

The build needs the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its venv module, GNU make, ngspice, and the `signoff` command, whose `signoff extract` draws the netlists that are characterised. `make` creates a virtual environment in build/venv from requirements.txt the first time, and again whenever requirements.txt changes, and runs every Python step from it. Sign-off needs the `signoff` command with Magic, Netgen, KLayout and ngspice on the path. The block needs Yosys, Icarus Verilog 13 (version 12 leaves the kit's flip-flops at X), OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`. `signoff` judges the library. Only a last line of `SIGNOFF PASS` from it means that the library is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason.

## 3. Use

The two commands below set up the Python environment, build the library and the block, and test them.

    make
    make test

Every target of the Makefile is listed below with what it builds or runs. Targets further down build what they need first.

| target | builds or runs |
|---|---|
| `make` | the targets layout, extract, lib, verilog, precharge and block |
| `make test` | every target below except views, benches, study, grid-plot and clean, `make signoff` among them, and then the hand checks |
| `make layout` | each cell's GDS in build/gds/ and its LEF abstract, with pin antenna areas, in build/lef/ |
| `make extract` | extracted netlists of the cells and of the kit cells that the benches use, by `signoff extract`, in build/extracted/ |
| `make lib` | Liberty of the static mode at typ_1p20V_25C and slow_1p08V_125C, characterised in ngspice, in build/lib/ |
| `make verilog` | Verilog models in build/verilog/tumol.v |
| `make precharge` | precharge arcs of dynamic mode at both corners in build/dynamic/, read only by the block's dynamic-mode timing |
| `make precharge-checks` | one precharge arc of each cell, driven by sg13g2_buf_1 into sg13g2_inv_1 loads, against its table |
| `make side-states` | every side state of every data arc of lib/ in ngspice at the loads 1 and 2.2 fF and the slews 0.6408 and 1.263 ns, the slowest against each table by 5 % or 2 ps, in build/side_check/report.txt |
| `make views` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/ and writes doc/characterisation.rst, for a commit |
| `make benches` | the decks of the proof benches in benches/, for a commit |
| `make netlist` | the block's DML netlist in block/build/wakeup_match.v |
| `make block` | the block placed and routed by OpenROAD-flow-scripts in block/build/flow, its antenna check and the static-mode equivalence of the routed netlist |
| `make equiv` | the static-mode equivalence proof of the generated netlist against the RTL in Yosys |
| `make bench-block` | the RTL against the netlist in Icarus Verilog |
| `make timing` | OpenSTA on the routed block at both corners, in static mode and in both phases of dynamic mode |
| `make critical` | the ngspice decks of the block's critical paths, run by signoff as the bench critical |
| `make kit-block` | the same RTL built from kit cells only, placed, routed and timed as the reference |
| `make power` | block power per mode from the testbench's activity, and the comparison with the kit-only block |
| `make unit` | the unit tests in tests/ |
| `make signoff` | `signoff run signoff/tumol.toml` after the build and the decks |
| `make hand-checks` | each kind of bench figure against a hand sum or a second simulation, in build/hand/report.txt |
| `make study` | the sizing study of the evaluation network's width, outside CI, written to doc/study.rst |
| `make grid-plot` | two arcs swept finely in load against the committed Liberty and that of the kit's grid, outside CI, written to doc/grid/ |
| `make clean` | removes build/ and block/build/ |

`make layout CELLS=tumol_nand4a_1` draws one cell, and `JOBS=4` sets the number of ngspice processes of `make lib`, `make precharge`, `make side-states`, `make study` and `make grid-plot` (by default one for each core). After `make test` the tables of doc/benches.rst are written from the runs with `build/venv/bin/python -m tumol.bench.report --label "the run of commit ..."`.

Every built file is a make target with its true sources as prerequisites, so make redoes only what a change affects. A cell is drawn again when its schematic or a generator source changes, and extracted again when its GDS or the sign-off configuration changes. The Liberty files follow the extracted netlists, the LEF and the characteriser's sources, and the Verilog follows the typical Liberty. The block's netlist follows its generator and the committed typical Liberty, and the flow runs again in a fresh folder when the netlist, the flow set-up, the committed LEF and Liberty or a built GDS changes. A second `make` has nothing to do. The CI budget of doc/ci_budget.rst gives the measured time of each step.

## 4. Layout

| folder | contents |
|---|---|
| cells/ | schematics, written apart from the layout |
| tumol/ | layout generator, characteriser (tumol/characterise/), benches and hand checks (tumol/bench/), Verilog and datasheet writers |
| benches/ | decks of the proof benches versus_kit and chain20, generated by `make benches` |
| lef/ | LEF abstracts, generated from the GDS and copied from build/lef/ by `make views` |
| lib/ | Liberty at typ_1p20V_25C and slow_1p08V_125C, copied from build/lib/ by `make views` |
| verilog/ | Verilog models of every cell, copied from build/verilog/ by `make views` |
| block/ | RTL, netlist generator, flow set-up, SDC, equivalence proof, testbench and timing scripts of wakeup_match |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, own test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, timing tables against the kit, block description, design review table, CI budget |
