# Time budget

CI must end within 60 minutes on a machine of two cores. The figures below are the stage times that `make check` printed in two runs of `.ci/run` on clean clones of commit c3b9cbe, each with an empty HOME, on the same eight-core machine. The first run had the whole machine. The second was pinned to two cores with `taskset -c 0,1`. Each run built th22_1 and th23_1 and ended in SIGNOFF OPEN, with only the locked routed, liberty, arcs and goals rows open.

| stage | budget on 2 cores | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| venv | 3 min with the stages below | 21.3 | 19.2 |
| layout | | 4.1 | 2.7 |
| lef | | 1.0 | 1.5 |
| extract | 15 min with characterisation | 2.1 | 2.3 |
| verilog | | 0.2 | 0.1 |
| liberty (function, pins and area) | | 0.6 | 0.5 |
| xor | | 2.4 | 2.4 |
| route, one OpenROAD run a cell | 8 min with the block flow | 9.1 | 17.4 |
| pytest, 580 tests | 3 min | 55.4 | 71.5 |
| `signoff run` | 25 min | 11.3 | 17.0 |
| whole `.ci/run` | 60 min | 108 | 135 |

The routing test runs its cells in parallel, so it is the one stage that the two-core run slows much. Its longest run is th23_1 at 17 s on two cores. pytest runs the same routing test again on the committed LEF views.

## Ten cells

`signoff run` took about 9 s a cell pinned to two cores, so ten cells come to under 2 minutes of its 25. The routing test took up to 17 s a cell there, so ten cells come to about 2 minutes on two cores. The stages that will decide the budget are not built yet. They are characterisation at two corners, the block flow and the energy benches, which stand in signoff/pending with their work orders.

The schematic sizing study, `python -m benches.sizing`, ran 16 transients for the two cells in 40 s on the whole machine at commit fe18781. It is not part of `make check`.
