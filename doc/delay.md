# Delay bench

The delay bench benches/delay.py measures every input-to-Z arc of a cell on the netlist that `signoff extract` writes. The delay of an arc runs from the 50% point of the input that switches Z to Z crossing half rail. The bench runs once for each corner as a command bench of signoff/zunal.toml, and its figure is the slowest arc.

## Testbench

The bench copies the cell's subcircuit from $SIGNOFF_NETLIST into its run folder with the copy function of the hold bench, which also lists zn as a port. The deck includes $SIGNOFF_HEADER, which carries the models and the temperature of the corner. VPB is tied to VPWR and VNB to VGND, Z drives 5 fF, and zn is left unconnected outside the cell.

The inputs are ideal PWL sources with 100 ps rail-to-rail ramps, and they move one at a time, at least 0.5 ns apart. All arcs run in one transient, one after another, and each arc takes three steps.

| step | inputs | length |
|---|---|---|
| store | every input low to store 0, or every data input high with RST low to store 1 | 3 ns after the last edge, and 3 ns after any edge that switches Z |
| side state | the other inputs moved to the arc's side state, in an order that keeps Z at its stored value | 3 ns after the last edge |
| trigger | the trigger input ramps once | a window of 3 ns from the start of the ramp |

At ss_100C_1v60 Z takes about 0.35 ns to go from half rail to within 10% of the new rail, so a delay of up to about 2.5 ns is still measured and checked inside the window. The transient runs 3 ns past the last window.

Before it writes the deck, the bench replays the whole sequence on the gate table in zunal/gates.py, one input at a time. It stops with an error when a store step does not force Z to the stored value, when the way to a side state leaves Z at another value, or when the trigger does not switch Z.

## Arcs

An arc is an input state that holds the stored value of Z, together with a move of one input, the trigger, after which the gate table gives the other value. This covers the input that sets Z, the last input that resets it, and both edges of RST. The side state is the level of every other input. Arcs are taken from the gate table and are not listed by hand.

| cell | rise arcs | fall arcs | arcs |
|---|---|---|---|
| th22_1 | A with B high, B with A high | A or B falling last | 4 |
| th23_1 | each input with exactly one other input high | each input falling last | 9 |
| th34w2_1 | A with one or two of B, C and D high (6), B with A or with C and D (2), C with A or with B and D (2), D with A or with B and C (2) | each input falling last | 16 |
| th22n_1 | A with B high and RST low, B with A high and RST low, RST falling with A and B high | A or B falling last with RST low, RST rising with A and B high, with A alone held and with B alone held | 8 |

## Figure

For each arc ngspice measures the time of the trigger's 50% point and the first crossing of half rail by Z in the expected direction, both inside the arc's window, and the voltage of Z at the start of the trigger ramp and at the end of the window. The bench prints one line per arc in ns, then the slowest of each edge and the slowest of all.

| name | meaning |
|---|---|
| rise_a_b1c0 | Z rises as A rises, with B high and C low |
| fall_a | Z falls as A falls with every other input low |
| rise_rst_a1b1, fall_rst_a1b0 | Z switches on an edge of RST, with the data inputs as named |
| rise_ns, fall_ns | the slowest rise arc and the slowest fall arc |
| delay_ns | the slowest arc |

The side state is left out of the name when every other input is low. Each spec row delay_CELL bounds delay_CELL.delay_ns to at most 1.0 ns at both corners.

The bench exits non-zero with one message that names the cell and every failing arc when a SIGNOFF variable is missing or SIGNOFF_VDD is not a number, when the netlist cannot be read or lacks the cell's subcircuit, its .ends, its ports or the node zn, when ngspice exits non-zero or prints an error, when Z does not cross half rail in the expected direction inside the window, when any measurement is missing or unreadable, when Z is 10% of VDD or more away from its stored rail at the start of the trigger ramp or from the new rail at the end of the window, and when Z crosses half rail before the trigger does.

## Run time

One ngspice process in batch mode, with one thread and a time step of at most 2 ps, runs each corner. The times below are wall times of the bench alone on one core with the headers that signoff wrote.

| cell | simulated (ns) | tt_025C_1v80 (s) | ss_100C_1v60 (s) |
|---|---|---|---|
| th22_1 | 30 | 1.4 | 1.1 |
| th22n_1 | 61.5 | 2.4 | 2.3 |
| th23_1 | 86.5 | 3.7 | 3.8 |
| th34w2_1 | 165 | 9.3 | 10.0 |

## Second simulation

The test test_bench_matches_a_second_simulation of tests/test_delay.py checks the bench against a deck written apart from it, for th23_1's arc fall_a at tt_025C_1v80 on build/extracted/th23_1.spice. In that deck B and C are DC sources at 0 V, Z starts at VDD and zn at 0 V from .ic, A falls once with a 100 ps ramp, and ngspice's own `meas tran ... trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1` gives the delay. Both runs use a header written by the test that includes the tt section's fet models from the combined library. The test requires a ratio between 0.9 and 1.1, and requires fall_a to be more than 1.5 times both rise arcs of A, so that a swapped edge fails the comparison.

| quantity | ns |
|---|---|
| bench, fall_a | 0.5580 |
| second simulation | 0.5644 |
| bench over second simulation | 0.989 |
| bench, rise_a_b1c0 | 0.2886 |
| bench, rise_a_b0c1 | 0.3036 |

The figures are from `.venv/bin/python -m pytest -s tests/test_delay.py` at commit 67b6c5e.

## Results

The figures are from `signoff run signoff/zunal.toml` in the run of `.ci/run` at commit 79af2c9 that doc/budget.md describes, with th23_1 and th34w2_1 sized as doc/sizing.md describes. Each entry gives the slowest arc of the edge.

| cell | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) | limit at ss |
|---|---|---|---|---|---|
| th22_1 | 0.2731 rise_b_a1 | 0.2911 fall_b | 0.4510 rise_b_a1 | 0.4979 fall_b | met |
| th23_1 | 0.3036 rise_a_b0c1 | 0.6303 fall_c | 0.5000 rise_a_b0c1 | 1.030 fall_c | missed |
| th22n_1 | 0.4827 rise_b_a1rst0 | 0.2975 fall_b | 0.8155 rise_b_a1rst0 | 0.5087 fall_b | met |
| th34w2_1 | 0.4251 rise_c_a0b1d1 | 0.6474 fall_a | 0.7432 rise_c_a0b1d1 | 1.065 fall_a | missed |

Every cell meets 1.0 ns at tt_025C_1v80. At ss_100C_1v60 th23_1 and th34w2_1 miss it on the reset through their input-gated pfets in series, and stand on the pending list. Before they were sized, with every device at 0.42 um and th34w2_1 in its former form with a reset path of five pfets, the same bench gave these figures in `signoff run signoff/zunal.toml --only spec` on the working tree of commit c44b225.

| cell | rise tt (ns) | fall tt (ns) | rise ss (ns) | fall ss (ns) |
|---|---|---|---|---|
| th23_1 | 0.3217 rise_c_a1b0 | 0.7534 fall_c | 0.5414 rise_c_a1b0 | 1.354 fall_c |
| th34w2_1 | 0.5027 rise_b_a0c1d1 | 0.7908 fall_c | 0.9008 rise_b_a0c1d1 | 1.449 fall_c |

The fastest arcs are those of th22n_1 in which RST rises, at 0.074 ns at tt and 0.112 ns at ss, since RST gates devices of the output stage directly.
