# Time budget

CI must end within 60 minutes on a machine of two cores. The figures below are the stage times that `make check` printed in one run of `.ci/run` on a clean clone of commit 2f48f2a with an empty HOME, pinned to two cores of an eight-core machine with `taskset -c 6,7`. The run built th22_1, th23_1, th22n_1 and th34w2_1 and ended in SIGNOFF OPEN, with only the locked routed, liberty, arcs and goals rows open. No run on the whole machine was made at this commit.

| stage | budget on 2 cores | 2 cores (s) |
|---|---|---|
| venv | 3 min with the stages below | 24.3 |
| layout | | 6.1 |
| lef | | 2.5 |
| extract | 15 min with characterisation | 2.9 |
| verilog | | 0.1 |
| liberty (function, pins and area) | | 0.5 |
| xor | | 3.6 |
| route, one OpenROAD run a cell | 8 min with the block flow | 19.2 |
| pytest, 683 tests | 3 min | 138.6 |
| `signoff run` | 25 min | 96.7 |
| whole `.ci/run` | 60 min | 295 |

The routing test runs the library cells in `make route` alone, from the built LEF views. pytest runs the blocked and unblocked cases of the test and a kit cell, but not the library cells again.

Within `signoff run`, the checks run side by side. The spec check, which runs the hold bench on each cell at both corners, took 61 s, and the faults check, which builds and judges three patched copies, took 33 s. In pytest, the hold bench tests take about 50 s, most of it in four ngspice runs that each load the models.

## Ten cells

`signoff run` took about 24 s a cell pinned to two cores, so ten cells come to about 4 minutes of its 25. The routing test took about 5 s a cell, so ten cells come to under a minute. The stages that will decide the budget are not built yet. They are characterisation at two corners, the block flow and the energy benches, which stand in signoff/pending with their work orders.

The schematic sizing study, `python -m benches.sizing`, ran 16 transients for th22_1 and th23_1 in 40 s on the whole machine at commit fe18781. It is not part of `make check`.
