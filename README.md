# zunal

zunal is a library of NULL convention logic threshold gates with hysteresis for the SkyWater SKY130 process (sky130A). A threshold gate asserts its output Z once enough of its inputs are asserted, deasserts it only when every input is deasserted, and holds Z in every other input state. Each cell is a static gate with an internal node ZN and an output inverter, and its set and hold networks share transistors. In th22n_1 a NOR of ZN and the reset input RST takes the place of the inverter.

The cells are drawn to the sky130_fd_sc_hd template. They are 2.72 um high on the unithd site, carry the VPWR and VGND rails in met1 on their top and bottom edges, and have every signal pin on li1. No cell contains a well or substrate tap, so the cells are placed in the rows of a sky130_fd_sc_hd block beside the kit's own cells and rely on its tap cell sky130_fd_sc_hd__tapvpwrvgnd_1.

## Cells

| cell | inputs | Z is asserted when | Z is deasserted when | use |
|---|---|---|---|---|
| th22_1 | A B | A B | all inputs are low | C-element, registers and completion |
| th23_1 | A B C | A B + A C + B C | all inputs are low | carry gate of the NCL full adder |
| th22n_1 | A B RST | A B, with RST low | A and B are low, or RST is high | register bit that resets to NULL |
| th34w2_1 | A B C D | A B + A C + A D + B C D | all inputs are low | sum gate of the NCL full adder |

| cell | width (sites) | area (um2) | devices, shared form | devices, unshared form |
|---|---|---|---|---|
| th22_1 | 8 | 10.01 | 12 | 12 |
| th23_1 | 14 | 17.52 | 18 | 22 |
| th22n_1 | 9 | 11.26 | 14 | 14 |
| th34w2_1 | 19 | 23.77 | 22 | 30 |

RST has priority over A and B. While RST is high, Z is low whatever the inputs and the stored value. When RST falls with A and B high, Z rises, and otherwise Z stays low. The reset devices are the nfet MN1, which pulls Z low, and the pfet MP1, which opens the pull-up of Z.

doc/layout.md describes how the cells are drawn and routed, and doc/sizing.md how their transistors were sized against the delay limit. doc/delay.md describes the bench that measures the slowest delay of each cell, doc/hold.md the two benches that bound how far Z moves in every partial assertion, doc/design_review.rst keeps the findings of the design review with the test or run that covers each, and doc/budget.md gives the stage times of CI.

| port | direction | use |
|---|---|---|
| A, B, C, D | input | threshold inputs, A with weight 2 in th34w2_1 |
| RST | input | reset of th22n_1, active high |
| Z | output | gate output |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | n-well and substrate, tied by the kit's tap cells |

## Views

Each cell's folder cells/CELL/ contains the hand-written CDL schematic and the Python source of its layout. Every other view is generated. The LEF, Verilog and Liberty views are also committed, and `make views` copies them from build/ after a change.

Every stage that draws or writes a view of a cell (gds, mag, lef, verilog and liberty) first reads the cell's CDL and checks it against the gate table in zunal/gates.py. A fault stops the stage with a non-zero exit and one message that names the file, the line and the reason, and the stage removes any view of that cell left in its output folder by an earlier run.

| view | built | committed |
|---|---|---|
| layout | build/gds/CELL.gds, build/mag/CELL.mag | none |
| extracted netlist | build/extracted/CELL.spice | none |
| LEF | build/lef/CELL.lef | lef/CELL.lef |
| Verilog | build/verilog/CELL.v | verilog/CELL.v |
| Liberty fragment | build/char/CELL/CORNER/CELL.lib | none |
| Liberty | build/lib/zunal__CORNER.lib | lib/zunal__CORNER.lib |
| template table | templates/sky130_fd_sc_hd.toml | the same file |
| composer's plan | build/plans/CELL.json | cells/CELL/CELL.plan.json |

The corners are tt_025C_1v80 and ss_100C_1v60.

## Setting up

    make
    make check

`make` creates .venv with Python 3.11, installs the project and its test dependencies into it, and builds the library into build/. If `python3.11` is not on the path, name an interpreter with `make PYTHON=/path/to/python3.11`. `make check` runs what CI runs.

$PDK_ROOT must name the folder that contains sky130A, and $FLOW_HOME the flow folder of OpenROAD-flow-scripts, whose sky130hd platform the routing test uses. The following tools must be on the path.

| tool | use |
|---|---|
| Magic | extraction, DRC, and the GDS that the XOR test compares |
| Netgen | LVS |
| KLayout | DRC, the XOR test and the poly.7 check |
| ngspice | simulation of the extracted netlists |
| Icarus Verilog | the Verilog model tests |
| Yosys and OpenSTA | reading the Liberty files |
| OpenROAD | reading the LEF files in the tests, and the routing test |
| signoff | the sign-off |

Every recipe runs with HOME set to build/home, so Magic, KLayout and the other tools never write into the user's home folder.

## Targets

Every target that works on cells takes CELLS, for example `make layout CELLS=th22_1`. Without it a target works on every cell of the library. Each stage prints its wall time.

| target | does |
|---|---|
| library | layout, lef, extract, verilog and liberty; the default |
| template | regenerates templates/sky130_fd_sc_hd.toml from the kit |
| plans | copies the plan of each cell of CELLS that zunal/compose.py draws from build/plans beside its CDL |
| layout | writes build/gds and build/mag |
| lef | writes build/lef |
| extract | writes build/extracted/CELL.spice with `signoff extract` |
| verilog | writes build/verilog |
| liberty | writes the Liberty fragments of CELLS and merges those of every library cell into build/lib/zunal__CORNER.lib for both corners |
| xor | compares the GDS that Magic writes from each .mag with the gdstk GDS |
| poly7 | measures the p diffusion's extension past every hvt pfet gate in the built GDS, which the DRC of `signoff run` does not check, failing below poly.7 |
| route | places each cell in both row orientations between kit cells and routes it with OpenROAD, failing on any violation |
| test | runs pytest over every drawn cell |
| signoff | runs `signoff run signoff/zunal.toml` |
| check | library, xor, poly7, route, test and signoff over every cell whatever CELLS says, failing when any of them fails |
| views | copies the built LEF, Verilog and Liberty into lef/, verilog/ and lib/ |
| clean | removes build/ |

The template table is rebuilt only by `make template`, and a test regenerates it and compares it with the committed file. The `signoff` stage always judges every cell of signoff/zunal.toml.

The liberty stage writes one fragment for each cell of CELLS and each corner, and then merges the fragments of every cell in LIBRARY_CELLS, in order of name, into build/lib/zunal__CORNER.lib. It builds the LEF of each library cell that CELLS leaves out, since the area comes from the LEF, and writes any fragment that is missing. The merge fails on a fragment that it cannot read, that is garbled, whose area differs from the LEF, or whose pins or statetable differ from the gate table, and it then removes the merged file. `make views` copies the Liberty files whenever each holds every library cell.

## Sign-off

`signoff run signoff/zunal.toml` judges the library, configured in signoff/zunal.toml on top of the locked limits in signoff/zunal.limits.toml. Only the last line SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN, SIGNOFF PARTIAL and SIGNOFF FAIL do not. The reports are written to build/signoff/zunal/.

signoff/pending lists what is not met yet, one row each with its reason, and CI prints it at the end of every run. The file is locked together with the limits, so rows are removed or narrowed as work is finished, and the only rows that can be added record a fault of `signoff` itself.

While a cell is being drawn, `signoff run signoff/zunal.toml --only drc,lvs,lef` judges the drawn checks alone. Such a run ends in SIGNOFF PARTIAL at best.

The logic check runs the vectors of each [[cell]] entry, which `python -m zunal.vectors CELL` writes. They move one input a step and visit every input state from both stored values, so every partial assertion is held from Z high and from Z low, and on a reset cell RST is released with the data inputs in every state. A test checks the vectors of every library cell against the gate table.

The spec check runs three benches on each cell's extracted netlist at both corners.

| spec row | bench | bound |
|---|---|---|
| delay_CELL | benches/delay.py, the slowest delay from the 50% point of the input that sets or resets Z, or of an edge of RST, to Z at half rail, with 5 fF on Z and 100 ps ramps | 1.0 ns |
| hold_CELL | benches/hold.py, the largest movement of Z while 1 uA is driven into ZN against its stored value for 5 ns in each partial assertion | 10% of VDD |
| hold_static_CELL | benches/hold.py --static, the distance of Z from its stored value at the operating point of each partial assertion with 10 nA driven into ZN, from a node-set at the stored value | 10% of VDD |

The faults check plants the faults of tests/faults/ in a copy of the project.

| fault | patch | must fail |
|---|---|---|
| th23_hold_removed | removes the four Z-gated devices of th23_1 | spec:hold_th23_1 |
| th23_hold_removed_static | the same patch | spec:hold_static_th23_1 |
| th34w2_weight_swapped | exchanges A and B at the devices of th34w2_1 | logic |
| th22n_reset_dropped | removes the RST nfet of th22n_1 | logic |
