# Time budget

CI must end within 60 minutes on a machine of two cores. The figures below are the stage times that `make check` printed in one run of `.ci/run` on a clean clone of commit 79af2c9 with an empty HOME, pinned to two cores of an eight-core machine with `taskset -c 6,7` while other work ran on the remaining cores. The run built th22_1, th23_1, th22n_1 and th34w2_1 and ended in SIGNOFF OPEN, with only the locked routed, liberty, arcs and goals rows, the two delay rows and the row of the fault th34w2_reset_pfet_narrowed open. No run on the whole machine was made at this commit.

| stage | budget on 2 cores | 2 cores (s) |
|---|---|---|
| venv | 3 min with the stages below | 46.1 |
| layout, th22_1 and th22n_1 from their committed plans | | 6.8 |
| lef | | 3.7 |
| extract | 15 min with characterisation | 3.6 |
| verilog | | 0.2 |
| liberty (function, pins and area) | | 0.8 |
| xor | | 4.1 |
| poly7 | | 0.7 |
| route, one OpenROAD run a cell | 8 min with the block flow | 29.2 |
| pytest, 802 tests | 3 min | 329.5 |
| `signoff run` | 25 min | 205.0 |
| whole `.ci/run` | 60 min | 630 |

The routing test runs the library cells in `make route` alone, from the built LEF views. pytest runs the blocked and unblocked cases of the test and a kit cell, but not the library cells again. pytest is over its budget by about 150 s, and by about 250 s at commit 208ee3a, whose sizing tests run the random pattern sequence, where `.ci/run` took 666 s in the same setting. The composer's tests solve the small cases of tests/cases/compose from scratch, and the hold, delay and sizing tests run ngspice.

Within `signoff run`, the checks run side by side. The spec check, which runs the delay bench and both forms of the hold bench on each cell at both corners, took 115 s, and the faults check, which builds and judges five patched copies, took 88 s. In pytest, the hold, delay and sizing tests run ngspice, and the sizing tests alone took 71 to 83 s in the runs made for commit 23b6536.

## Composer

The composer solves a cell only when its inputs differ from the plan committed beside its CDL, so a clean build of the library draws th22_1 and th22n_1 from their committed plans, and so does the fault th22n_reset_dropped, whose layout source composes th22n_1 from the committed devices. `make plans` solved both cells in 140 s, one after the other, on the eight-core machine with other work running. Before the model took x positions on the grid, two solves of th22_1 at commit 99e9d5e took 367 s and 374 s.

## Ten cells

`signoff run` took about 51 s a cell pinned to two cores, so ten cells come to about 9 minutes of its 25. The routing test took about 7 s a cell, so ten cells come to about a minute and a quarter. pytest used 330 s against its 3 minutes, and its simulating tests run on chosen cells, not on every cell. The stages that will decide the budget are not built yet. They are characterisation at two corners, the block flow and the energy benches, which stand in signoff/pending with their work orders.

The sizing study, `python -m benches.sizing --workers 2`, ran 272 ngspice runs for the four cells in 164 minutes on two workers with the random pattern sequence of commit 23b6536, 97 minutes of it for th34w2_1, whose energy deck runs 320 cycles. With every pattern once in binary order it took 24 minutes on three cores at commit 67b6c5e. It is not part of `make check`.
