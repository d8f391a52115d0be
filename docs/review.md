# Design review findings

The design review of the architecture raised twelve findings. The table gives, for each one, the test or run that covers it in the repository now and the work order that covers the rest. A finding is marked covered only where that test or run checks the whole of its fix.

| id | finding | test or run now | status |
|---|---|---|---|
| R1 | labels on the wrong datatypes, and no body labels | tests/test_magic_xor.py checks the label and pin layers of the writers (test_gds_layers_of_sample, test_mag_text_of_sample), compares texts layer by layer and position (test_text_on_other_layer_or_place_differs), and runs Magic against gdstk on every drawn cell (test_cell_matches_magic, also `make xor`). The lef and lvs checks of `signoff run` find VPB and VNB among each cell's ports. | covered |
| R2 | CI over 60 minutes on 2 cores | Each stage of the Makefile prints its wall time, and docs/budget.md gives the stage times of `.ci/run` on the whole machine and pinned to two cores for the cells of work order 1. | open for the stages not built yet (plan:budget:two_cores in signoff/pending), work order 8 for `make compare` |
| R3 | wrong sense on the reset arcs | tests/test_gates.py (test_reset_has_priority) and tests/test_liberty.py (test_reset_row_covers_every_data_state) check the reset rows of th22n_1 and th22d_1 in the gate table and the statetable. No arc is written yet. | work order 3 for the arcs, work orders 2 and 7 for the reset cells |
| R4 | not every cell in the block | none | work order 4, with the later cells in work orders 6 and 7 |
| R5 | a free-running ring in the block | none | work order 7 for the th22d_1 loop, work order 8 for block energy over whole cycles |
| R6 | committed Verilog never compared | `make verilog` writes build/verilog, and the rebuilt check of `signoff run` compares verilog/*.v with it. tests/test_verilog.py checks the committed and the generated UDP against the gate table for every input state and both stored values. | covered for the UDP, work order 3 for the specify delays from the committed Liberty |
| R7 | characterisation cost | none | work order 3 |
| R8 | energy without input energy | tests/test_sizing.py (test_input_charge_is_cv_on_rising_ramps) checks that the sizing bench counts each input's charge on its rising ramps. | work order 5 for benches/energy.py, the 0 V source bench and the datasheets |
| R9 | no fast loop for one cell | Every Makefile target that works on cells takes CELLS, and the liberty stage writes one fragment a cell and corner under build/char and merges those of every library cell, which tests/test_liberty.py checks. `signoff run` has no option that narrows it to one cell, so the loop uses `--only`. | work order 3 for characterising one cell into its fragments and for timing the loop on two cores |
| R10 | a missing hold path goes unnoticed | tests/test_gates.py (test_removed_hold_device_fails_the_pull_down) finds a removed hold device in a CDL, and tests/test_sizing.py (test_missing_hold_device_is_caught) finds it in simulation of the schematic with a disturbance current on ZN. benches/hold.py drives 1 uA into ZN against its stored value in every partial-assertion hold of the extracted netlist at both corners, as the spec rows hold_th22_1 and hold_th23_1 of `signoff run`, and the fault th23_hold_removed, which removes th23_1's four Z-gated devices from its CDL and layout, is caught by spec:hold_th23_1. | covered for th22_1 and th23_1, work order 2 for the rows of th34w2_1 and th22n_1 with their cells |
| R11 | first cells could never be signed off | signoff/pending carries zunal:liberty, zunal:arcs and zunal:routed. | work order 3 for Liberty, work order 4 for the routed block |
| R12 | specify delays ignored in simulation | The UDP testbench of zunal/verilog.py runs with zero-delay cells and ends on a fixed sequence, which tests/test_verilog.py runs for every cell. | work order 4 for the block testbench with a fixed count of wavefronts and a watchdog |

## Cases from the second review

A second reading of the plan raised the cases below. Each is checked by the shortest simulation that shows it, or carried as a rule of the part that is not built yet.

| case | finding | status |
|---|---|---|
| 1 | A loop of two registers cannot move its DATA token. With one register holding DATA and the other NULL, each waits for the other to change first, and letting either move first loses the token. A loop that holds one token needs three registers, one reset to DATA and two to NULL, with an acknowledge between neighbours and one of them gated by the environment, and its testbench counts the passes of the token. | not built yet, work order 7; the rule stands in the plan:cell:th22d_1 row of signoff/pending |
