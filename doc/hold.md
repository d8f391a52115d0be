# Hold bench

The hold bench benches/hold.py checks that a cell keeps Z in every partial-assertion state when its internal node ZN is disturbed. It runs on the netlist that `signoff extract` writes, once for each corner, as a command bench of signoff/zunal.toml, in two forms. In the transient form a current source drives 1 uA into ZN against its stored value for 5 ns in each hold, and the bench reports how far Z moves. In the static form, `--static`, the bench finds the operating point of each hold with 10 nA driven into ZN against its stored value, and reports how far Z is from its stored rail.

A floating ZN keeps its charge through a logic step, because an off nfet_01v8 of 0.42 um leaks only about 2 pA at ss_100C_1v60. The logic check therefore passes a cell with no hold path. With 1 uA on ZN, Z moves by less than a millivolt in a cell that holds, and by most of the rail in th23_1 without its hold devices.

## Testbench

The bench copies the cell's subcircuit from $SIGNOFF_NETLIST into its run folder and adds ZN to its ports, since Magic keeps the node, which it names zn, inside the subcircuit. The deck includes $SIGNOFF_HEADER, which carries the models and the temperature of the corner, and the copy. VPB is tied to VPWR and VNB to VGND, and Z drives 5 fF.

The inputs are ideal sources with 100 ps ramps, and they move one at a time, 0.5 ns apart, in pin order. Each hold first stores its value, then moves the inputs to the partial assertion, and then drives ZN.

| step | inputs | length |
|---|---|---|
| store 1 | every data input high, RST low | 1.5 ns after the last edge |
| store 0 | every input low | 1.5 ns after the last edge |
| partial assertion | the state under test | 1.5 ns after the last edge |
| disturbance | unchanged, 1 uA into ZN when Z stores 1 and out of ZN when Z stores 0 | 5 ns, with 100 ps ramps |
| release | unchanged | 1.5 ns |
| return | every input low | 1.5 ns after the last edge |

The partial-assertion states are the input states, with RST low where the cell has RST, that are neither the set nor the reset condition of the gate table in zunal/gates.py. Every state is held from both stored values.

| cell | partial assertions | holds |
|---|---|---|
| th22_1 | one input high | 4 |
| th23_1 | one input high | 6 |
| th34w2_1 | A alone, or one or two of B, C and D | 14 |
| th22n_1 | A or B alone, with RST low | 4 |

Before it writes the deck, the bench replays the sequence on the gate table. It stops when a store step does not force Z to the stored value, or when the way from it to a hold passes through a set or reset.

One ngspice process runs each corner, in batch mode with one thread and a time step of at most 2 ps. A th23_1 run takes about 13 s.

## Figure

For each hold the bench measures Z when the current starts and its highest and lowest value from then until the current has ramped off. The movement is the larger distance of the two from the start. The bench prints one line per hold, named after the state and the stored value, such as `dz_pct_a1b0c0_from1`, and the figure `dz_pct`, the largest movement over all holds as a percentage of the corner's VDD.

| spec row | figure | bound |
|---|---|---|
| hold_th22_1 | hold_th22_1.dz_pct | at most 10% at both corners |
| hold_th23_1 | hold_th23_1.dz_pct | at most 10% at both corners |
| hold_th22n_1 | hold_th22n_1.dz_pct | at most 10% at both corners |
| hold_th34w2_1 | hold_th34w2_1.dz_pct | at most 10% at both corners |

The bench exits with an error, and so gives no figure, when a SIGNOFF variable is missing, when the netlist cannot be read or lacks the cell's subcircuit, its .ends, the cell's ports or the node zn, when a line of the subcircuit cannot be read, when ngspice exits non-zero or prints an error, when a measurement is missing, and when Z is more than 10% of VDD away from its stored value as the current starts.

## Static form

The transient form moves ZN by 5 fC in each hold, so it misses a floating ZN whose capacitance is large. Where devices that are on join other nodes to ZN, Z moves little in 5 ns, and in th23_1 without its hold devices two of the six holds moved Z by only 0.02% and 0.3%. Under a steady current a floating ZN goes past the other rail whatever its capacitance, while a held one stays within a millivolt.

The static deck contains one instance of the cell for each hold, each the copy with ZN as a port, and the holds are those of the transient form. Each instance has its own ideal DC sources on the inputs at the state under test, VPB tied to VPWR and VNB to VGND, and 5 fF on Z. A DC source drives 10 nA into ZN when Z stores 1 and out of ZN when Z stores 0, and a `.nodeset` puts the instance's ZN and Z at their stored values. One `op` in one ngspice process, in batch mode with one thread, solves every instance. A corner takes about 2 s.

A partial-assertion state has two operating points in a cell that holds, and the node-set picks the stored one. Without the node-set, a good th23_1 settled 4 of its 6 holds at ss_100C_1v60 with Z at the other rail, in test_static_good_th23_without_the_node_set_settles_wrong of tests/test_hold.py, run by `.venv/bin/python -m pytest -s tests/test_hold.py` at commit 67b6c5e.

The deck gives every node 1 Tohm to ground with ngspice's rshunt option, which draws at most 1.8 pA against the 10 nA. Without it, the Newton iteration from the node-set did not converge for th34w2_1 at tt_025C_1v80 in the state with D alone high and Z stored 0, where off devices leave internal nodes floating. ngspice then falls back to gmin stepping, source stepping and a transient from zero, none of which keeps the node-set, and still exits 0. In `signoff run signoff/zunal.toml --only spec,faults` on commit c44b225 with the static form but no shunt, the bench failed that corner on ngspice's note of gmin stepping, and the values ngspice printed had all seven holds stored 0 at Z high.

For each hold the bench prints the distance of Z from its stored rail as a percentage of VDD, such as `dz_pct_a1b0c0_from1`, and the distance of ZN from its stored rail in millivolts, such as `dzn_mv_a1b0c0_from1`. The figure `dz_pct` is the largest distance of Z over all holds.

| spec row | figure | bound |
|---|---|---|
| hold_static_th22_1 | hold_static_th22_1.dz_pct | at most 10% at both corners |
| hold_static_th23_1 | hold_static_th23_1.dz_pct | at most 10% at both corners |
| hold_static_th22n_1 | hold_static_th22n_1.dz_pct | at most 10% at both corners |
| hold_static_th34w2_1 | hold_static_th34w2_1.dz_pct | at most 10% at both corners |

The static form exits with an error, and so gives no figure, when a SIGNOFF variable is missing, when the netlist fails as in the transient form, when ngspice exits non-zero or prints an error, when a value is missing or is not a number, and when ngspice reports a singular matrix or any of its fallbacks, since the operating point did not then converge from the node-set.

## Results

The figures are from `signoff run signoff/zunal.toml` in the run of `.ci/run` at commit 79af2c9 that doc/budget.md describes, with th23_1 and th34w2_1 sized as doc/sizing.md describes. In the transient form each figure is the largest movement of Z. In the static form Z stays within 1.3e-6% of VDD of its stored rail and ZN within 0.5 mV of its own, and the table gives each cell's dz_pct and the largest distance of ZN from its stored rail.

| cell | transient, tt_025C_1v80 (%) | transient, ss_100C_1v60 (%) | static Z, tt (%) | static Z, ss (%) | static ZN, tt (mV) | static ZN, ss (mV) |
|---|---|---|---|---|---|---|
| th22_1 | 0.0157 | 0.0320 | 5.17e-7 | 9.16e-7 | 0.209 | 0.313 |
| th23_1 | 0.0185 | 0.0342 | 4.11e-7 | 8.96e-7 | 0.262 | 0.362 |
| th22n_1 | 0.0148 | 0.0323 | 3.91e-7 | 1.23e-6 | 0.209 | 0.313 |
| th34w2_1 | 0.0208 | 0.0387 | 4.11e-7 | 8.97e-7 | 0.299 | 0.412 |

The fault th23_hold_removed removes the four devices of th23_1 that Z gates, from its CDL and its layout, and must fail hold_th23_1. In the same run its copy failed the row with 88.9% at tt_025C_1v80 and 48.7% at ss_100C_1v60. The movement of each hold is below.

| hold | tt_025C_1v80 (%) | ss_100C_1v60 (%) |
|---|---|---|
| C from 0 | 0.01 | 0.05 |
| B from 0 | 1.4 | 6.8 |
| A from 0 | 0.24 | 1.6 |
| C from 1 | 88.9 | 48.7 |
| B from 1 | 10.5 | 8.5 |
| A from 1 | 0.07 | 0.13 |

The current moves 5 fC in each hold. Where devices that are on join other nodes to a floating ZN, its capacitance rises and Z moves much less, so the transient form catches this fault in one or two of its six holds.

The fault th23_hold_removed_static applies the same patch and must fail hold_static_th23_1. In the same run its copy failed the row with Z at the other rail, 100%, in all six holds at both corners. ZN went past the other rail, 1.89 V to 1.93 V from its stored rail at ss_100C_1v60 and 2.17 V to 2.25 V at tt_025C_1v80. The test test_static_th23_without_hold_devices_loses_every_hold of tests/test_hold.py shows the same at ss_100C_1v60 on the extracted netlist with the four devices deleted.

## Hand calculation

The test test_zn_slew_matches_the_hand_calculation of tests/test_hold.py compares the bench with I = C dV/dt once, on th23_1's extracted netlist in build/extracted with its four Z-gated devices deleted. In the state A=0 B=1 C=0 from Z high, every device with a diffusion on ZN is off, so ZN is joined to no other node. The bench runs the hold at tt_025C_1v80 with a header of its own that takes the tt section of the combined model library. It measures ZN's slew between 10% and 30% of VDD, 0.18 V to 0.54 V, where Z stays high.

| term | source | fF |
|---|---|---|
| wiring | the 15 capacitors of the extracted netlist on zn, whose far nodes a source, a rail or an on device holds, except the 3 aF to s, which floats and is counted the same | 1.960 |
| nfet junctions | ad, pd and w of the three nfet diffusions on zn, at 0.36 V of reverse bias | 0.658 |
| pfet junction | ad, pd and w of the pfet diffusion on zn, at 1.44 V of reverse bias | 0.168 |
| overlaps of the network | (cgdo + cf) w of the same four devices, whose gates the sources hold | 0.340 |
| inverter overlaps | 2 (cgdo + cf) w of both inverter devices | 0.267 |
| inverter pfet channel | Cox w (l - 2 dlc), inverted, with its channel tied to VPWR | 0.532 |
| inverter nfet channel | Cox w (l - 2 dlc) in series with the depletion capacitance of NDEP at twice the Fermi potential | 0.061 |
| total | | 3.985 |

The junctions follow BSIM4 with permod = 1: area times cjs, perimeter less the gate edge times cjsws, and the gate edge times cjswgs, each scaled by (1 + V/pb) to the power -mj of its own grading, at the middle of the window. The model parameters are those of the bins that ngspice picks for W 0.42 um and L 0.15 um at tt, nshort_model.48 and phighvt_model.48, printed by its showmod command.

| parameter | nfet_01v8 | pfet_01v8_hvt |
|---|---|---|
| cjs (F/m2) | 1.35e-3 | 7.461e-4 |
| cjsws (F/m) | 3.674e-11 | 9.278e-11 |
| cjswgs (F/m) | 2.382e-10 | 2.479e-10 |
| mjs, mjsws, mjswgs | 0.44, 0.0009, 0.8 | 0.346, 0.269, 0.704 |
| pbs, pbsws, pbswgs (V) | 0.729, 0.2, 0.956 | 0.659, 0.742, 1.393 |
| cgdo (F/m) | 2.449e-10 | 5.932e-11 |
| cf (F/m) | 1.41e-12 | 1.2e-11 |
| toxe (nm), epsrox | 4.148, 3.9 | 4.23, 3.9 |
| dlc (nm) | 9.88 | -2.56 |
| ndep (cm-3) | 1.7e17 | |

The depletion term takes silicon's permittivity as 11.7 times that of free space, kT/q as 25.69 mV at 25 C, and an intrinsic density of 1e10 cm-3. The nfet gate sits near its threshold in the window, so this term is the roughest of the estimate.

| quantity | value |
|---|---|
| predicted slew, 1 uA / 3.985 fF | 0.2509 V/ns |
| measured slew | 0.2464 V/ns |
| measured over predicted | 0.982 |
| test bound | 0.7 to 1.4 |

The wiring alone would predict 0.510 V/ns, a ratio of 0.48, so the device terms are needed for agreement. The figures are from `.venv/bin/python -m pytest -s tests/test_hold.py` at commit ec803dd, with every device of th23_1 at 0.42 um. On the drawing of commit 67b6c5e, with every pfet at 0.585 um, the same test gives 4.690 fF, a predicted slew of 0.2132 V/ns against 0.2106 V/ns measured, and a ratio of 0.988.
