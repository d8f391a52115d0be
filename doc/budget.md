# Time budget

CI must end within 60 minutes on a machine of two cores. The figures below are the stage times that `make check` printed in one run of `.ci/run` on a clean clone of commit e895f18 with an empty HOME, pinned to two cores of an eight-core machine with `taskset -c 6,7`. The run built th22_1, th23_1, th22n_1 and th34w2_1 and ended in SIGNOFF OPEN, with only the locked routed, liberty, arcs and goals rows and the two delay rows of signoff/pending open. No run on the whole machine was made at this commit.

| stage | budget on 2 cores | 2 cores (s) |
|---|---|---|
| venv | 3 min with the stages below | 16.0 |
| layout | | 3.3 |
| lef | | 1.6 |
| extract | 15 min with characterisation | 2.2 |
| verilog | | 0.1 |
| liberty (function, pins and area) | | 0.4 |
| xor | | 2.6 |
| route, one OpenROAD run a cell | 8 min with the block flow | 13.3 |
| pytest, 769 tests | 3 min | 129.0 |
| `signoff run` | 25 min | 90.8 |
| whole `.ci/run` | 60 min | 259 |

The routing test runs the library cells in `make route` alone, from the built LEF views. pytest runs the blocked and unblocked cases of the test and a kit cell, but not the library cells again.

Within `signoff run`, the checks run side by side. The spec check, which runs the delay bench and both forms of the hold bench on each cell at both corners, took 66 s, and the faults check, which builds and judges four patched copies, took 23 s. In pytest, the hold, delay and sizing tests take about 100 s, most of it in ngspice runs that each load the models.

## Ten cells

`signoff run` took about 23 s a cell pinned to two cores, so ten cells come to about 4 minutes of its 25. The routing test took about 3 s a cell, so ten cells come to under a minute. pytest used 129 s of its 3 minutes, and its simulating tests run on chosen cells, not on every cell. The stages that will decide the budget are not built yet. They are characterisation at two corners, the block flow and the energy benches, which stand in signoff/pending with their work orders.

The sizing study, `python -m benches.sizing`, ran 272 ngspice runs for the four cells in 24 minutes on three cores at commit 67b6c5e. It is not part of `make check`.
