# Transistor sizing of th22_1 and th23_1

The schematics of th22_1 and th23_1 are drawn at the sizing that draws the least energy per DATA/NULL cycle at tt_025C_1v80 among four candidates, of those that switch at both corners and hold at ss_100C_1v60. Every device is 0.42 um wide in both cells. The study runs on the hand-written CDL at schematic level, so diffusion and wiring capacitance are absent, and the energies and delays are lower than those of the extracted cells.

## Method

The bench benches/sizing.py simulates each cell with each candidate at both corners in ngspice, one process and one thread per run, with the models of the combined library. The runs are in build/sizing/CELL/CANDIDATE/CORNER. VPB is tied to VPWR and VNB to VGND at the sources, so the charge drawn through the body counts with the supply.

The inputs are 100 ps ramps from ideal sources and Z drives 5 fF. Every input pattern, including the all-NULL one, is applied as a DATA wavefront that raises the pattern's inputs 0.5 ns apart in pin order, followed by a NULL wavefront that lowers them in the same order. The energy of a pattern is its charge from VPWR plus the charge that each input source delivers from the start of its rising ramp to the start of its falling ramp, times VDD. The figure is the mean over all patterns.

| check | rule |
|---|---|
| switching | Z is within 10% of the rail that the gate table gives, just before the next wavefront, at both corners |
| holding | in every partial-assertion state, from both stored values, 1 uA is driven into ZN against its stored value for 5 ns at ss_100C_1v60, and Z moves by less than 10% of the rail |
| delay | from the 50% point of the input that switches Z to the 50% point of Z, the slowest pattern |

The combined models bin nfet_01v8 and pfet_01v8_hvt at L = 0.15 um only from W = 0.42 um, so 0.42 um is the smallest width the study can simulate, although a standard cell may draw an nfet of 0.36 um.

## Candidates

| candidate | network nfet W (um) | network pfet W (um) | inverter nfet W (um) | inverter pfet W (um) |
|---|---|---|---|---|
| minimum | 0.42 | 0.42 | 0.42 | 0.42 |
| inverter_p_0.84 | 0.42 | 0.42 | 0.42 | 0.84 |
| kit_inverter | 0.42 | 0.42 | 0.65 | 1.00 |
| network_p_0.84 | 0.42 | 0.84 | 0.42 | 0.42 |

The kit_inverter candidate has the output stage of sky130_fd_sc_hd__maj3_1.

## Results

Energies are at tt_025C_1v80. The hold column is the largest movement of Z at ss_100C_1v60. Every candidate switched and held in both cells.

th22_1

| candidate | energy (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ps) | fall tt (ps) | rise ss (ps) | fall ss (ps) | hold (mV) |
|---|---|---|---|---|---|---|---|---|
| minimum | 12.63 | 8.09 | 4.54 | 203.6 | 188.9 | 328.4 | 311.3 | 0.39 |
| inverter_p_0.84 | 13.18 | 8.64 | 4.54 | 140.9 | 216.8 | 214.7 | 360.2 | 0.40 |
| kit_inverter | 13.77 | 9.23 | 4.53 | 139.0 | 216.3 | 214.4 | 351.3 | 0.35 |
| network_p_0.84 | 15.79 | 9.16 | 6.63 | 227.3 | 153.6 | 368.0 | 233.8 | 0.33 |

th23_1

| candidate | energy (fJ) | from VPWR (fJ) | from inputs (fJ) | rise tt (ps) | fall tt (ps) | rise ss (ps) | fall ss (ps) | hold (mV) |
|---|---|---|---|---|---|---|---|---|
| minimum | 28.89 | 19.53 | 9.36 | 232.1 | 422.8 | 377.9 | 728.9 | 0.83 |
| inverter_p_0.84 | 29.72 | 20.35 | 9.38 | 167.4 | 470.6 | 259.0 | 813.2 | 0.81 |
| kit_inverter | 30.80 | 21.42 | 9.38 | 164.4 | 481.9 | 256.7 | 821.2 | 0.54 |
| network_p_0.84 | 37.19 | 23.76 | 13.42 | 272.6 | 298.8 | 454.8 | 459.8 | 0.69 |

The minimum sizing is chosen for both cells. A wider inverter pfet shortens the rise by 28 to 31% for 3 to 4% more energy and lengthens the fall, because the larger gate loads ZN while the series pull-up charges it. Wider pull-up pfets shorten the fall by 19 to 29% but cost 25 to 29% more energy, most of it in input charge. The hold figures are more than a hundred times below the limit, as expected of a static hold path, and the test suite shows that removing the two nfets of th22_1 gated by Z makes both stored-1 holds fail.

## Running

`python -m benches.sizing` runs both cells, prints the tables above and writes build/sizing/results.json. It exits with an error when the committed CDL is not drawn at the chosen candidate. The tables are from a run at commit fe18781 on the whole machine, whose 16 runs took 40 s of wall time. That commit redrew th22_1's pull-down as A(B + Z) + BZ, and its figures are the same as for the earlier form, since the study carries no diffusion or wiring capacitance.
