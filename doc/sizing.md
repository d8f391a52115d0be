# Transistor sizing

The devices of each cell are sized for the least energy per DATA/NULL cycle among the sizings that meet the delay limit, which bounds the slowest delay from an input to Z at 1.0 ns at ss_100C_1v60 with 5 fF on Z and 100 ps input ramps (doc/delay.md). The slow arcs of th23_1 and th34w2_1 are resets, in which ZN rises through a stack of hvt pfets gated by the inputs, four in series in both cells. The candidates therefore widen the input-gated pfets and the inverter's nfet, which pulls Z down once ZN has risen.

Every composer draws one width across a row, and the channel composer draws no p row wider than 0.585 um (doc/layout.md). th22_1 and th22n_1 meet the limit with every device at 0.42 um and keep that size. The sizing that the study chooses for th23_1 and th34w2_1 widens only the input-gated pfets, which needs a p strip of mixed widths, so neither cell can be drawn at it yet. Both are drawn with every pfet at 0.585 um, the fastest sizing that the composer draws, and they miss the limit by 3% and 6.5%. Each stands in signoff/pending under zunal:spec:delay_CELL until the composer of work order 2b draws its chosen sizing.

| cell | drawn | slowest delay at ss (ns) | energy (fJ) | chosen | its slowest delay at ss (ns) | its energy (fJ) |
|---|---|---|---|---|---|---|
| th22_1 | every device 0.42 um | 0.498 | 18.94 | the same | | |
| th22n_1 | every device 0.42 um | 0.806 | 19.31 | the same | | |
| th23_1 | every pfet 0.585 um | 1.030 | 49.81 | input-gated pfets 0.64 um | 0.956 | 50.61 |
| th34w2_1 | every pfet 0.585 um | 1.065 | 55.60 | input-gated pfets 0.64 um | 0.990 | 56.56 |

The chosen sizings of th23_1 and th34w2_1 keep the other pfets at the drawn 0.585 um, since the study changes only the widened devices of the drawn cell. The delays of the drawn cells are those that `signoff run` measures.

## Method

The study benches/sizing.py runs on each cell's netlist from `signoff extract`, build/extracted/CELL.spice. A candidate changes the widths of its devices in a copy of that netlist. The areas of their diffusions scale with W, their perimeters, which Magic gives without the gate edge, grow by the change in W, and the wiring capacitors stay those of the drawn cell. A candidate other than the drawn one is therefore an estimate that leaves out the wiring its wider strips would add, and the drawn one is its own extraction.

Each candidate runs at both corners, each run in one ngspice process with one thread, in build/sizing/CELL/CANDIDATE/CORNER.

| run | figures |
|---|---|
| energy deck | energy per DATA/NULL cycle at tt_025C_1v80, Z after each wavefront at both corners, and the largest movement of Z with 1 uA driven into ZN for 5 ns in each partial assertion at ss_100C_1v60 |
| benches/delay.py | the slowest rise and the slowest fall of Z at both corners, over every arc |

In the energy deck the inputs are ideal sources with 100 ps ramps, Z drives 5 fF, VPB is tied to VPWR and VNB to VGND, and RST of th22n_1 is held low. Every pattern of the data inputs, including the all-NULL one, is applied as a DATA wavefront that raises the pattern's inputs 0.5 ns apart in pin order, followed by a NULL wavefront that lowers them in the same order. The energy of a pattern is its charge from VPWR plus the charge that each input source delivers from the start of its rising ramp to the start of its falling ramp, times VDD, and the figure is the mean over all patterns.

A candidate meets the limits when Z is within 10% of the rail that the gate table gives after every wavefront at both corners, moves by less than 10% of VDD in every hold, and its slowest rise and fall at ss_100C_1v60 are at most 1.0 ns. The study chooses the one with the least energy among those that meet, and names for drawing the chosen one among the row candidates, or the fastest of them where none meets.

## Candidates

| candidate | widened devices | widths (um) |
|---|---|---|
| pW_nV | the pfets whose gate is a data input at W, and the nfet gated by ZN at V (the inverter's, or the NOR's in th22n_1) | W of 0.42, 0.46, 0.55, 0.64, 0.74 and 0.84, with V of 0.42 and 0.65 |
| row_pW | every pfet at W, as the composers draw a row | 0.42, 0.46, 0.485, 0.55 and 0.585 |

The combined model library bins both devices at L 0.15 um only from W 0.42 um, which is the smallest width of the study.

## Results

The figures are from `.venv/bin/python -m benches.sizing --workers 3` at commit 67b6c5e, whose 272 ngspice runs took 24 minutes on three cores. Energies are at tt_025C_1v80, and the hold column is the largest movement of Z at ss_100C_1v60. A verdict of misses means a slowest delay over 1.0 ns at ss_100C_1v60, and every candidate switched and held in every cell.

th22_1, drawn with every device at 0.42 um by the one composer, from the same study on th22_1 alone at commit 99e9d5e, whose 68 ngspice runs took 321 s on three workers

| candidate | energy (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 18.94 | 12.27 | 6.66 | 0.272 | 0.291 | 0.450 | 0.498 | 0.51 | meets |
| p0.42_n0.65 | 19.42 | 12.76 | 6.66 | 0.283 | 0.274 | 0.469 | 0.456 | 0.50 | meets |
| p0.46_n0.42 | 19.20 | 12.32 | 6.87 | 0.273 | 0.278 | 0.451 | 0.461 | 0.49 | meets |
| p0.46_n0.65 | 19.68 | 12.81 | 6.87 | 0.284 | 0.260 | 0.470 | 0.419 | 0.50 | meets |
| p0.55_n0.42 | 19.77 | 12.43 | 7.34 | 0.275 | 0.257 | 0.455 | 0.413 | 0.48 | meets |
| p0.55_n0.65 | 20.26 | 12.92 | 7.34 | 0.285 | 0.238 | 0.474 | 0.371 | 0.50 | meets |
| p0.64_n0.42 | 20.32 | 12.53 | 7.79 | 0.277 | 0.238 | 0.458 | 0.377 | 0.48 | meets |
| p0.64_n0.65 | 20.80 | 13.02 | 7.79 | 0.287 | 0.219 | 0.477 | 0.335 | 0.50 | meets |
| p0.74_n0.42 | 20.92 | 12.64 | 8.28 | 0.278 | 0.224 | 0.462 | 0.350 | 0.47 | meets |
| p0.74_n0.65 | 21.40 | 13.13 | 8.28 | 0.289 | 0.205 | 0.480 | 0.309 | 0.49 | meets |
| p0.84_n0.42 | 21.52 | 12.75 | 8.76 | 0.280 | 0.213 | 0.465 | 0.331 | 0.47 | meets |
| p0.84_n0.65 | 22.00 | 13.24 | 8.76 | 0.291 | 0.194 | 0.484 | 0.290 | 0.49 | meets |
| row_p0.42 | 18.94 | 12.27 | 6.66 | 0.272 | 0.291 | 0.450 | 0.498 | 0.51 | meets |
| row_p0.46 | 19.35 | 12.47 | 6.87 | 0.260 | 0.280 | 0.417 | 0.466 | 0.48 | meets |
| row_p0.485 | 19.60 | 12.59 | 7.00 | 0.253 | 0.275 | 0.403 | 0.451 | 0.46 | meets |
| row_p0.55 | 20.25 | 12.91 | 7.34 | 0.240 | 0.265 | 0.381 | 0.427 | 0.45 | meets |
| row_p0.585 | 20.58 | 13.07 | 7.51 | 0.233 | 0.258 | 0.368 | 0.413 | 0.44 | meets |

th22n_1, drawn with every device at 0.42 um

| candidate | energy (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 19.31 | 12.50 | 6.81 | 0.478 | 0.293 | 0.806 | 0.501 | 0.50 | meets |
| p0.42_n0.65 | 19.77 | 12.96 | 6.81 | 0.493 | 0.275 | 0.834 | 0.457 | 0.53 | meets |
| p0.46_n0.42 | 19.56 | 12.55 | 7.02 | 0.478 | 0.280 | 0.808 | 0.464 | 0.50 | meets |
| p0.46_n0.65 | 20.03 | 13.01 | 7.02 | 0.494 | 0.262 | 0.836 | 0.420 | 0.53 | meets |
| p0.55_n0.42 | 20.13 | 12.65 | 7.48 | 0.480 | 0.259 | 0.811 | 0.416 | 0.50 | meets |
| p0.55_n0.65 | 20.60 | 13.11 | 7.48 | 0.496 | 0.240 | 0.839 | 0.373 | 0.53 | meets |
| p0.64_n0.42 | 20.67 | 12.74 | 7.93 | 0.482 | 0.240 | 0.814 | 0.380 | 0.50 | meets |
| p0.64_n0.65 | 21.14 | 13.21 | 7.93 | 0.497 | 0.221 | 0.842 | 0.337 | 0.53 | meets |
| p0.74_n0.42 | 21.27 | 12.85 | 8.42 | 0.484 | 0.226 | 0.818 | 0.353 | 0.50 | meets |
| p0.74_n0.65 | 21.73 | 13.31 | 8.42 | 0.499 | 0.206 | 0.845 | 0.310 | 0.53 | meets |
| p0.84_n0.42 | 21.86 | 12.95 | 8.91 | 0.486 | 0.216 | 0.822 | 0.334 | 0.50 | meets |
| p0.84_n0.65 | 22.33 | 13.42 | 8.91 | 0.501 | 0.195 | 0.848 | 0.291 | 0.53 | meets |
| row_p0.42 | 19.31 | 12.50 | 6.81 | 0.478 | 0.293 | 0.806 | 0.501 | 0.50 | meets |
| row_p0.46 | 19.75 | 12.74 | 7.02 | 0.448 | 0.284 | 0.729 | 0.470 | 0.45 | meets |
| row_p0.485 | 20.03 | 12.88 | 7.15 | 0.433 | 0.279 | 0.693 | 0.456 | 0.44 | meets |
| row_p0.55 | 20.74 | 13.25 | 7.48 | 0.403 | 0.269 | 0.632 | 0.434 | 0.42 | meets |
| row_p0.585 | 21.10 | 13.45 | 7.66 | 0.386 | 0.263 | 0.602 | 0.421 | 0.41 | meets |

th23_1, drawn with every pfet at 0.585 um

| candidate | energy (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 47.26 | 32.12 | 15.14 | 0.297 | 0.795 | 0.488 | 1.427 | 0.62 | misses |
| p0.42_n0.65 | 48.09 | 32.96 | 15.14 | 0.304 | 0.770 | 0.500 | 1.357 | 0.53 | misses |
| p0.46_n0.42 | 47.90 | 32.35 | 15.55 | 0.299 | 0.743 | 0.491 | 1.282 | 0.59 | misses |
| p0.46_n0.65 | 48.72 | 33.18 | 15.55 | 0.306 | 0.718 | 0.503 | 1.215 | 0.53 | misses |
| p0.55_n0.42 | 49.29 | 32.84 | 16.45 | 0.302 | 0.661 | 0.498 | 1.089 | 0.56 | misses |
| p0.55_n0.65 | 50.11 | 33.66 | 16.45 | 0.309 | 0.636 | 0.509 | 1.025 | 0.53 | misses |
| p0.64_n0.42 | 50.61 | 33.30 | 17.32 | 0.305 | 0.591 | 0.504 | 0.956 | 0.53 | meets |
| p0.64_n0.65 | 51.42 | 34.11 | 17.32 | 0.312 | 0.566 | 0.515 | 0.895 | 0.53 | meets |
| p0.74_n0.42 | 52.05 | 33.78 | 18.27 | 0.309 | 0.537 | 0.510 | 0.858 | 0.51 | meets |
| p0.74_n0.65 | 52.86 | 34.59 | 18.27 | 0.316 | 0.513 | 0.522 | 0.800 | 0.52 | meets |
| p0.84_n0.42 | 53.47 | 34.25 | 19.22 | 0.312 | 0.498 | 0.516 | 0.789 | 0.51 | meets |
| p0.84_n0.65 | 54.27 | 35.05 | 19.22 | 0.319 | 0.474 | 0.528 | 0.732 | 0.52 | meets |
| row_p0.42 | 45.79 | 30.66 | 15.13 | 0.337 | 0.766 | 0.574 | 1.374 | 0.59 | misses |
| row_p0.46 | 46.79 | 31.25 | 15.54 | 0.326 | 0.723 | 0.544 | 1.247 | 0.57 | misses |
| row_p0.485 | 47.41 | 31.62 | 15.80 | 0.320 | 0.701 | 0.530 | 1.187 | 0.56 | misses |
| row_p0.55 | 49.00 | 32.54 | 16.45 | 0.310 | 0.656 | 0.511 | 1.081 | 0.55 | misses |
| row_p0.585 | 49.81 | 33.02 | 16.79 | 0.304 | 0.630 | 0.500 | 1.030 | 0.55 | misses |

th34w2_1, drawn with every pfet at 0.585 um

| candidate | energy (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | hold ss (mV) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| p0.42_n0.42 | 52.57 | 30.43 | 22.14 | 0.416 | 0.813 | 0.725 | 1.467 | 0.62 | misses |
| p0.42_n0.65 | 53.44 | 31.30 | 22.14 | 0.426 | 0.787 | 0.742 | 1.395 | 0.63 | misses |
| p0.46_n0.42 | 53.32 | 30.63 | 22.69 | 0.419 | 0.761 | 0.729 | 1.320 | 0.62 | misses |
| p0.46_n0.65 | 54.18 | 31.49 | 22.69 | 0.428 | 0.735 | 0.746 | 1.249 | 0.63 | misses |
| p0.55_n0.42 | 54.98 | 31.08 | 23.90 | 0.423 | 0.678 | 0.739 | 1.125 | 0.62 | misses |
| p0.55_n0.65 | 55.82 | 31.92 | 23.90 | 0.433 | 0.652 | 0.757 | 1.057 | 0.63 | misses |
| p0.64_n0.42 | 56.56 | 31.50 | 25.06 | 0.428 | 0.608 | 0.749 | 0.990 | 0.62 | meets |
| p0.64_n0.65 | 57.40 | 32.34 | 25.06 | 0.438 | 0.582 | 0.766 | 0.925 | 0.63 | meets |
| p0.74_n0.42 | 58.30 | 31.96 | 26.34 | 0.433 | 0.554 | 0.760 | 0.891 | 0.62 | meets |
| p0.74_n0.65 | 59.13 | 32.79 | 26.34 | 0.443 | 0.528 | 0.777 | 0.829 | 0.63 | meets |
| p0.84_n0.42 | 60.02 | 32.41 | 27.61 | 0.438 | 0.514 | 0.770 | 0.821 | 0.61 | meets |
| p0.84_n0.65 | 60.84 | 33.24 | 27.61 | 0.448 | 0.489 | 0.787 | 0.760 | 0.63 | meets |
| row_p0.42 | 51.21 | 29.09 | 22.12 | 0.459 | 0.780 | 0.820 | 1.408 | 0.71 | misses |
| row_p0.46 | 52.30 | 29.63 | 22.68 | 0.447 | 0.738 | 0.788 | 1.279 | 0.68 | misses |
| row_p0.485 | 52.98 | 29.96 | 23.02 | 0.441 | 0.717 | 0.774 | 1.220 | 0.67 | misses |
| row_p0.55 | 54.71 | 30.81 | 23.90 | 0.431 | 0.673 | 0.753 | 1.116 | 0.64 | misses |
| row_p0.585 | 55.60 | 31.24 | 24.36 | 0.425 | 0.647 | 0.743 | 1.065 | 0.62 | misses |

On the same drawing, widening every pfet from 0.42 to 0.585 um costs th23_1 4.02 fJ (8.8%) and th34w2_1 4.39 fJ (8.6%) per cycle, 1.66 and 2.24 fJ of it in input charge, and takes 0.34 ns off the slowest fall of each at ss_100C_1v60. In th22_1 and th22n_1, which meet the limit with margin, any widening only adds energy.

A wider inverter nfet shortens the fall by 0.06 to 0.07 ns for about 0.85 fJ, and it lengthens the rise, since its gate loads ZN.

Before this sizing, with every device at 0.42 um, the same study on the drawings of commit c44b225 put th23_1 at 45.62 fJ with a fall of 1.354 ns at ss_100C_1v60, and th34w2_1, in its former form with a reset path of five pfets, at 51.58 fJ with a fall of 1.449 ns. Its choice on those drawings was the input-gated pfets at 0.55 um with the inverter's nfet at 0.65 um for th23_1 (0.977 ns, 48.46 fJ), and the input-gated pfets at 0.64 um for th34w2_1 (0.981 ns, 55.54 fJ).

## Running

`.venv/bin/python -m benches.sizing [--workers N] [--extracted FOLDER] [CELL ...]` runs the study on every library cell, or on the cells named, after `make extract`. It prints a table per cell with the chosen and the drawn candidate, and writes build/sizing/results.json. It exits with an error when a netlist cannot be read or lacks the devices that a candidate widens, when ngspice fails, and when a measurement is missing. The study is not part of CI.
