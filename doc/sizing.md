# Transistor sizing

The devices of each cell are sized for the least energy per DATA/NULL cycle among the sizings that meet the delay limit, which bounds the slowest delay from an input to Z at 1.0 ns at ss_100C_1v60 with 5 fF on Z and 100 ps input ramps (doc/delay.md). The slow arcs of th23_1 and th34w2_1 are resets, in which ZN rises through a stack of hvt pfets gated by the inputs, four in series in both cells. The candidates therefore widen the input-gated pfets and the inverter's nfet, which pulls Z down once ZN has risen.

th22_1 and th22n_1 meet the limit with every device at 0.42 um and keep that size. The sizing that the study chooses for th23_1 and th34w2_1 widens only the input-gated pfets, which needs a p strip of mixed widths. The one composer draws such strips (doc/layout.md), but both cells are still drawn by the channel composer, which draws one width across a row and no p row wider than 0.585 um. Both are drawn with every pfet at 0.585 um, the fastest sizing that the channel composer draws, and they miss the limit by 3% and 6.5%. Each stands in signoff/pending under zunal:spec:delay_CELL until work order 2c draws its chosen sizing on the one composer.

| cell | drawn | slowest delay at ss (ns) | energy (fJ) | chosen | its slowest delay at ss (ns) | its energy (fJ) |
|---|---|---|---|---|---|---|
| th22_1 | every device 0.42 um | 0.498 | 19.05 | the same | | |
| th22n_1 | every device 0.42 um | 0.816 | 19.60 | the same | | |
| th23_1 | every pfet 0.585 um | 1.030 | 49.71 | input-gated pfets 0.64 um | 0.956 | 50.52 |
| th34w2_1 | every pfet 0.585 um | 1.065 | 57.33 | input-gated pfets 0.64 um | 0.990 | 58.30 |

The chosen sizings of th23_1 and th34w2_1 keep the other pfets at the drawn 0.585 um, since the study changes only the widened devices of the drawn cell. The delays of the drawn cells are those that `signoff run` measures.

## Method

The study benches/sizing.py runs on each cell's netlist from `signoff extract`, build/extracted/CELL.spice. A candidate changes the widths of its devices in a copy of that netlist. The areas of their diffusions scale with W, their perimeters, which Magic gives without the gate edge, grow by the change in W, and the wiring capacitors stay those of the drawn cell. A candidate other than the drawn one is therefore an estimate that leaves out the wiring its wider strips would add, and the drawn one is its own extraction.

Each candidate runs at both corners, each run in one ngspice process with one thread, in build/sizing/CELL/CANDIDATE/CORNER.

| run | figures |
|---|---|
| energy deck | energy per DATA/NULL cycle at tt_025C_1v80 with its standard error, Z after each wavefront at both corners, and the largest movement of Z with 1 uA driven into ZN for 5 ns in each partial assertion at ss_100C_1v60 |
| benches/delay.py | the slowest rise and the slowest fall of Z at both corners, over every arc |

In the energy deck the inputs are ideal sources with 100 ps ramps, Z drives 5 fF, VPB is tied to VPWR and VNB to VGND, and RST of th22n_1 is held low. The deck runs a sequence of DATA/NULL cycles in one transient. A cycle applies one pattern of the data inputs as a DATA wavefront that raises the pattern's inputs 0.5 ns apart in pin order, followed by a NULL wavefront that lowers them in the same order. The sequence contains every pattern, the all-NULL one included, 20 times, in an order shuffled by Python's random.Random with seed 1. It is therefore exactly uniform over the patterns and the same in every run, and every candidate of a cell runs the same sequence at both corners. th22_1 and th22n_1 run 80 cycles, th23_1 160 and th34w2_1 320.

The order matters because an internal stack node keeps its charge from one cycle to the next. In th34w2_1 the node between the nfets of B, C and D and those of A and Z is charged by B, C or D and emptied only by A or Z, so the charge that a cycle draws depends on the cycles before it. The holds follow the sequence in the same transient.

The energy of a cycle is its charge from VPWR plus the charge that each input source delivers from the start of its rising ramp to the start of its falling ramp, times VDD. The figure is the mean over the cycles, and its standard error is the standard deviation of the cycles' energies divided by the square root of their count. Most of that error is the spread between patterns, which does not move the mean, since every pattern appears equally often.

A candidate meets the limits when Z is within 10% of the rail that the gate table gives after every wavefront at both corners, moves by less than 10% of VDD in every hold, and its slowest rise and fall at ss_100C_1v60 are at most 1.0 ns. The study chooses the one with the least energy among those that meet, and names for drawing the chosen one among the row candidates, or the fastest of them where none meets.

## Candidates

| candidate | widened devices | widths (um) |
|---|---|---|
| pW_nV | the pfets whose gate is a data input at W, and the nfet gated by ZN at V (the inverter's, or the NOR's in th22n_1) | W of 0.42, 0.46, 0.55, 0.64, 0.74 and 0.84, with V of 0.42 and 0.65 |
| row_pW | every pfet at W, as the composers draw a row | 0.42, 0.46, 0.485, 0.55 and 0.585 |

The combined model library bins both devices at L 0.15 um only from W 0.42 um, which is the smallest width of the study.

## Results

The figures are from `.venv/bin/python -m benches.sizing --workers 2`, run on commit e61b123 with the sequence deck of benches/sizing.py in the working tree before it was committed. The working tree also held uncommitted changes to the composer, the cell plans and other files that the study does not read. The netlists are those that build/extracted held from the last `make extract` before the run, byte for byte the ones that `.ci/run` extracted at commit 79af2c9. The 272 ngspice runs took 164 minutes on two workers, 97 minutes of it for th34w2_1. Energies are at tt_025C_1v80, and the hold column is the largest movement of Z at ss_100C_1v60. A verdict of misses means a slowest delay over 1.0 ns at ss_100C_1v60, and every candidate switched after every wavefront of the sequence and held in every cell.

th22_1, drawn with every device at 0.42 um by the one composer

| candidate | energy (fJ) | standard error (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 19.05 | 2.78 | 12.39 | 6.66 | 0.273 | 0.291 | 0.451 | 0.498 | 0.51 | meets |
| p0.42_n0.65 | 19.54 | 2.88 | 12.88 | 6.66 | 0.284 | 0.274 | 0.470 | 0.456 | 0.52 | meets |
| p0.46_n0.42 | 19.31 | 2.81 | 12.43 | 6.87 | 0.274 | 0.278 | 0.453 | 0.461 | 0.50 | meets |
| p0.46_n0.65 | 19.80 | 2.90 | 12.93 | 6.87 | 0.285 | 0.260 | 0.472 | 0.419 | 0.52 | meets |
| p0.55_n0.42 | 19.88 | 2.86 | 12.54 | 7.34 | 0.276 | 0.257 | 0.456 | 0.413 | 0.50 | meets |
| p0.55_n0.65 | 20.37 | 2.96 | 13.03 | 7.34 | 0.286 | 0.239 | 0.475 | 0.372 | 0.52 | meets |
| p0.64_n0.42 | 20.43 | 2.92 | 12.64 | 7.78 | 0.277 | 0.238 | 0.459 | 0.377 | 0.50 | meets |
| p0.64_n0.65 | 20.92 | 3.01 | 13.13 | 7.78 | 0.288 | 0.220 | 0.478 | 0.335 | 0.51 | meets |
| p0.74_n0.42 | 21.02 | 2.97 | 12.75 | 8.27 | 0.279 | 0.224 | 0.463 | 0.350 | 0.49 | meets |
| p0.74_n0.65 | 21.52 | 3.07 | 13.24 | 8.27 | 0.290 | 0.205 | 0.482 | 0.309 | 0.51 | meets |
| p0.84_n0.42 | 21.62 | 3.03 | 12.86 | 8.76 | 0.281 | 0.213 | 0.467 | 0.331 | 0.49 | meets |
| p0.84_n0.65 | 22.11 | 3.13 | 13.35 | 8.76 | 0.292 | 0.194 | 0.485 | 0.290 | 0.51 | meets |
| row_p0.42 | 19.05 | 2.78 | 12.39 | 6.66 | 0.273 | 0.291 | 0.451 | 0.498 | 0.51 | meets |
| row_p0.46 | 19.46 | 2.84 | 12.58 | 6.87 | 0.260 | 0.281 | 0.419 | 0.466 | 0.49 | meets |
| row_p0.485 | 19.71 | 2.87 | 12.71 | 7.00 | 0.254 | 0.276 | 0.404 | 0.451 | 0.48 | meets |
| row_p0.55 | 20.36 | 2.96 | 13.02 | 7.34 | 0.241 | 0.265 | 0.382 | 0.427 | 0.46 | meets |
| row_p0.585 | 20.69 | 3.00 | 13.18 | 7.51 | 0.234 | 0.258 | 0.368 | 0.414 | 0.45 | meets |

th22n_1, drawn with every device at 0.42 um

| candidate | energy (fJ) | standard error (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 19.60 | 2.88 | 12.89 | 6.71 | 0.483 | 0.297 | 0.816 | 0.509 | 0.52 | meets |
| p0.42_n0.65 | 20.07 | 2.97 | 13.36 | 6.71 | 0.498 | 0.279 | 0.844 | 0.464 | 0.55 | meets |
| p0.46_n0.42 | 19.86 | 2.90 | 12.94 | 6.92 | 0.484 | 0.284 | 0.817 | 0.471 | 0.52 | meets |
| p0.46_n0.65 | 20.33 | 2.99 | 13.41 | 6.92 | 0.499 | 0.265 | 0.845 | 0.427 | 0.55 | meets |
| p0.55_n0.42 | 20.43 | 2.96 | 13.05 | 7.39 | 0.485 | 0.263 | 0.821 | 0.423 | 0.52 | meets |
| p0.55_n0.65 | 20.90 | 3.05 | 13.51 | 7.39 | 0.501 | 0.243 | 0.848 | 0.378 | 0.55 | meets |
| p0.64_n0.42 | 20.98 | 3.01 | 13.15 | 7.83 | 0.487 | 0.244 | 0.824 | 0.386 | 0.52 | meets |
| p0.64_n0.65 | 21.45 | 3.10 | 13.61 | 7.83 | 0.502 | 0.224 | 0.851 | 0.341 | 0.55 | meets |
| p0.74_n0.42 | 21.58 | 3.07 | 13.25 | 8.33 | 0.489 | 0.229 | 0.828 | 0.359 | 0.52 | meets |
| p0.74_n0.65 | 22.04 | 3.16 | 13.72 | 8.32 | 0.504 | 0.209 | 0.855 | 0.314 | 0.55 | meets |
| p0.84_n0.42 | 22.17 | 3.13 | 13.36 | 8.81 | 0.491 | 0.218 | 0.832 | 0.339 | 0.52 | meets |
| p0.84_n0.65 | 22.64 | 3.22 | 13.83 | 8.81 | 0.506 | 0.198 | 0.858 | 0.295 | 0.55 | meets |
| row_p0.42 | 19.60 | 2.88 | 12.89 | 6.71 | 0.483 | 0.297 | 0.816 | 0.509 | 0.52 | meets |
| row_p0.46 | 20.05 | 2.94 | 13.13 | 6.92 | 0.453 | 0.288 | 0.738 | 0.478 | 0.47 | meets |
| row_p0.485 | 20.33 | 2.98 | 13.28 | 7.05 | 0.438 | 0.283 | 0.701 | 0.463 | 0.45 | meets |
| row_p0.55 | 21.04 | 3.08 | 13.65 | 7.39 | 0.407 | 0.273 | 0.639 | 0.440 | 0.43 | meets |
| row_p0.585 | 21.41 | 3.13 | 13.85 | 7.56 | 0.391 | 0.267 | 0.609 | 0.427 | 0.42 | meets |

th23_1, drawn with every pfet at 0.585 um

| candidate | energy (fJ) | standard error (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 47.16 | 3.12 | 32.02 | 15.15 | 0.297 | 0.795 | 0.488 | 1.427 | 0.61 | misses |
| p0.42_n0.65 | 47.99 | 3.18 | 32.85 | 15.14 | 0.304 | 0.770 | 0.500 | 1.357 | 0.53 | misses |
| p0.46_n0.42 | 47.80 | 3.15 | 32.25 | 15.55 | 0.299 | 0.743 | 0.491 | 1.282 | 0.59 | misses |
| p0.46_n0.65 | 48.63 | 3.22 | 33.07 | 15.55 | 0.306 | 0.718 | 0.503 | 1.215 | 0.53 | misses |
| p0.55_n0.42 | 49.20 | 3.23 | 32.73 | 16.46 | 0.302 | 0.661 | 0.498 | 1.089 | 0.56 | misses |
| p0.55_n0.65 | 50.01 | 3.29 | 33.55 | 16.46 | 0.309 | 0.636 | 0.509 | 1.025 | 0.53 | misses |
| p0.64_n0.42 | 50.52 | 3.30 | 33.19 | 17.33 | 0.305 | 0.591 | 0.504 | 0.956 | 0.53 | meets |
| p0.64_n0.65 | 51.33 | 3.37 | 34.00 | 17.33 | 0.312 | 0.566 | 0.515 | 0.895 | 0.53 | meets |
| p0.74_n0.42 | 51.96 | 3.38 | 33.68 | 18.28 | 0.309 | 0.537 | 0.510 | 0.858 | 0.51 | meets |
| p0.74_n0.65 | 52.76 | 3.45 | 34.48 | 18.28 | 0.316 | 0.513 | 0.522 | 0.800 | 0.52 | meets |
| p0.84_n0.42 | 53.37 | 3.46 | 34.14 | 19.23 | 0.312 | 0.498 | 0.516 | 0.789 | 0.51 | meets |
| p0.84_n0.65 | 54.17 | 3.52 | 34.95 | 19.22 | 0.319 | 0.474 | 0.528 | 0.732 | 0.52 | meets |
| row_p0.42 | 45.69 | 3.00 | 30.55 | 15.14 | 0.337 | 0.766 | 0.574 | 1.374 | 0.59 | misses |
| row_p0.46 | 46.70 | 3.07 | 31.15 | 15.55 | 0.326 | 0.723 | 0.544 | 1.247 | 0.57 | misses |
| row_p0.485 | 47.31 | 3.11 | 31.51 | 15.80 | 0.320 | 0.701 | 0.530 | 1.187 | 0.56 | misses |
| row_p0.55 | 48.90 | 3.21 | 32.44 | 16.46 | 0.310 | 0.656 | 0.511 | 1.081 | 0.55 | misses |
| row_p0.585 | 49.71 | 3.26 | 32.91 | 16.80 | 0.304 | 0.630 | 0.500 | 1.030 | 0.55 | misses |

th34w2_1, drawn with every pfet at 0.585 um

| candidate | energy (fJ) | standard error (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 54.29 | 2.15 | 32.09 | 22.19 | 0.416 | 0.813 | 0.725 | 1.467 | 0.62 | misses |
| p0.42_n0.65 | 55.15 | 2.19 | 32.96 | 22.19 | 0.426 | 0.787 | 0.742 | 1.395 | 0.63 | misses |
| p0.46_n0.42 | 55.04 | 2.17 | 32.30 | 22.74 | 0.419 | 0.761 | 0.729 | 1.320 | 0.62 | misses |
| p0.46_n0.65 | 55.89 | 2.22 | 33.15 | 22.74 | 0.428 | 0.735 | 0.746 | 1.249 | 0.63 | misses |
| p0.55_n0.42 | 56.71 | 2.23 | 32.75 | 23.96 | 0.423 | 0.678 | 0.739 | 1.125 | 0.62 | misses |
| p0.55_n0.65 | 57.55 | 2.27 | 33.59 | 23.95 | 0.433 | 0.652 | 0.757 | 1.057 | 0.63 | misses |
| p0.64_n0.42 | 58.30 | 2.28 | 33.18 | 25.12 | 0.428 | 0.608 | 0.749 | 0.990 | 0.62 | meets |
| p0.64_n0.65 | 59.13 | 2.32 | 34.02 | 25.12 | 0.438 | 0.582 | 0.766 | 0.925 | 0.63 | meets |
| p0.74_n0.42 | 60.05 | 2.34 | 33.65 | 26.40 | 0.433 | 0.554 | 0.760 | 0.891 | 0.62 | meets |
| p0.74_n0.65 | 60.87 | 2.38 | 34.48 | 26.39 | 0.443 | 0.528 | 0.777 | 0.829 | 0.63 | meets |
| p0.84_n0.42 | 61.78 | 2.39 | 34.11 | 27.67 | 0.438 | 0.514 | 0.770 | 0.821 | 0.61 | meets |
| p0.84_n0.65 | 62.59 | 2.44 | 34.93 | 27.66 | 0.448 | 0.489 | 0.787 | 0.760 | 0.63 | meets |
| row_p0.42 | 52.93 | 2.07 | 30.75 | 22.17 | 0.459 | 0.780 | 0.820 | 1.408 | 0.71 | misses |
| row_p0.46 | 54.02 | 2.12 | 31.30 | 22.73 | 0.447 | 0.738 | 0.788 | 1.279 | 0.68 | misses |
| row_p0.485 | 54.70 | 2.14 | 31.63 | 23.07 | 0.441 | 0.717 | 0.774 | 1.220 | 0.67 | misses |
| row_p0.55 | 56.44 | 2.21 | 32.49 | 23.95 | 0.431 | 0.673 | 0.753 | 1.116 | 0.64 | misses |
| row_p0.585 | 57.33 | 2.25 | 32.92 | 24.41 | 0.425 | 0.647 | 0.743 | 1.065 | 0.62 | misses |

The study before this one applied every pattern once in binary order. The table compares its figures with those of the random sequence.

| cell | candidate | role | binary order (fJ) | at commit | random sequence (fJ) | standard error (fJ) | change |
|---|---|---|---|---|---|---|---|
| th22_1 | p0.42_n0.42 | drawn and chosen | 18.94 | 99e9d5e | 19.05 | 2.78 | +0.6% |
| th22n_1 | p0.42_n0.42 | drawn and chosen | 19.31 | 67b6c5e | 19.60 | 2.88 | +1.5% |
| th23_1 | row_p0.585 | drawn | 49.81 | 67b6c5e | 49.71 | 3.26 | -0.2% |
| th23_1 | p0.64_n0.42 | chosen | 50.61 | 67b6c5e | 50.52 | 3.30 | -0.2% |
| th34w2_1 | row_p0.585 | drawn | 55.60 | 67b6c5e | 57.33 | 2.25 | +3.1% |
| th34w2_1 | p0.64_n0.42 | chosen | 56.56 | 67b6c5e | 58.30 | 2.28 | +3.1% |

The random sequence changes no choice, and the chosen and the drawn candidate of every cell are those of the binary-order study. Among the candidates that meet the limit, the chosen one stays below the next sizing by 0.26 fJ in th22_1 and th22n_1, 0.81 fJ in th23_1 and 0.83 fJ in th34w2_1. These are differences on the same sequence, which are far more certain than the standard error of either figure. The order raises th34w2_1 most, by 2.9% to 3.4% across its candidates, and lowers th23_1 by 0.2%. The netlists of these two cells are those of the binary-order run, as their unchanged delays show. Those of th22_1 and th22n_1 have changed since their binary-order runs, as their delays show, so part of their change is not the order. On the netlists of this study, the binary-order deck of commit c9b4bba gives 18.88 fJ for th22_1 and 19.44 fJ for th22n_1, so the order alone raises them by 0.9% and 0.8%.

On the same drawing, widening every pfet from 0.42 to 0.585 um costs th23_1 4.02 fJ (8.8%) and th34w2_1 4.41 fJ (8.3%) per cycle, 1.66 and 2.24 fJ of it in input charge, and takes 0.34 ns off the slowest fall of each at ss_100C_1v60. In th22_1 and th22n_1, which meet the limit with margin, any widening only adds energy.

In th23_1 and th34w2_1 a wider inverter nfet shortens the fall by 0.06 to 0.07 ns for about 0.8 fJ, and it lengthens the rise, since its gate loads ZN.

Before this sizing, with every device at 0.42 um, the binary-order study on the drawings of commit c44b225 put th23_1 at 45.62 fJ with a fall of 1.354 ns at ss_100C_1v60, and th34w2_1, in its former form with a reset path of five pfets, at 51.58 fJ with a fall of 1.449 ns. Its choice on those drawings was the input-gated pfets at 0.55 um with the inverter's nfet at 0.65 um for th23_1 (0.977 ns, 48.46 fJ), and the input-gated pfets at 0.64 um for th34w2_1 (0.981 ns, 55.54 fJ).

## Running

`.venv/bin/python -m benches.sizing [--workers N] [--extracted FOLDER] [CELL ...]` runs the study on every library cell, or on the cells named, after `make extract`. It prints a table per cell with the chosen and the drawn candidate, and writes build/sizing/results.json. It exits with an error when a netlist cannot be read or lacks the devices that a candidate widens, when ngspice fails, and when a measurement is missing or cannot be read. The study is not part of CI.
