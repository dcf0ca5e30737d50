# The timed path of L12

Gate L12 of the GuardbandWatch specification (sections 7 and 12; issue 7, item 3): three hd or4_2
in a row (input port -> U1.A, U1.X -> U2.A, U2.X -> U3.A, U3.X -> output port; B, C, D of each
tied low), timed by OpenSTA on the written library with POCV against a direct transistor-level
Monte Carlo of the same path. Per output edge two verdicts, mean arrival and mean + 3 sigma
arrival, each |OpenSTA - direct| / direct within 10 % (limits.tsv L12); the path sigma of both
sides is in each verdict's measured text. Item names: `path or4_2x3 A>X rise mean`,
`path or4_2x3 A>X rise mean+3sigma`, and the same for `fall`.

| file | what |
|---|---|
| `path.h`, `path.cpp` | the netlist and SDC, one OpenSTA session and its report parser, the direct results' reader, the pure comparison `judgeL12`, `figuresOf`, `checkL12` |
| `time_path.tcl`, `time_path.ok` | the OpenSTA script and its expected log (the quantile-3 session on `tests/cases/path/gbw_test_or4_2.lib`) |
| `direct.h`, `direct.cpp` | the direct Monte Carlo: generator, sample set, decks, `.meas` reading, the run |
| `chain.h`, `chain.cpp` | the paths as chains of stages (cell, related pin, output pin, side inputs per output edge of the stage): `readPortChain`, `--side`, which edge is which |
| `main.cpp` | the program `gbw-path` (`direct`, `sta`, `check`; `--path`, `--side`) |

## The second path: `--path read_port`
The GuardbandWatch specification, section 12: inv_8 A>Y -> nor4_2 A>Y (B, C, D low) -> mux2_1
A0>X (S low) -> xor2_1 A>X (B low), hd, tt, the same SDC. A path is a chain of stages (`chain.h`):
cell, related pin, output pin, and the side inputs for each OUTPUT edge of that stage, since a
library's A0>X timing group of mux2_1 may name A1 low for its cell_rise and A1 high for its
cell_fall (the worst vector of each edge). They are given as
`--side "mux2_1 rise A1=0 S=0" --side "mux2_1 fall A1=1 S=0"` (every side input of the stage, each
once; any order, kept in pin order); without them the stated defaults hold: nor4_2 B=0 C=0 D=0,
mux2_1 A1=0 S=0 for both edges, xor2_1 B=0, inv_8 none. `--path or4_chain` (the default) is the
first path, its decks, netlist, results and items as before (its code path is unchanged: a chain
of one cell writes the same deck text, byte for byte on a 4-sample stand-in run); `--side` and
`--path read_port --cell` are refused.

Edges: inv_8 and nor4_2 are negative unate, mux2_1 A0>X and xor2_1 A>X (B low) positive, so
`output rise = input rise; U1 inv_8 A>Y fall, U2 nor4_2 A>Y rise (B=0 C=0 D=0), U3 mux2_1 A0>X rise
(A1=0 S=0), U4 xor2_1 A>X rise (B=0)` and output fall = input fall with every stage the other way.
The items are `path read_port rise mean` .. `path read_port fall mean+3sigma` (the edge is the
path's OUTPUT edge); each verdict's measured text ends with that edge's chain as above, and
`gbw-path sta` prints it beside each arrival.

Direct side: each stage's cell converted from the kit's CDL, its own devices' columns
`U<k>.<device>` (inv_8 16, nor4_2 16, mux2_1 12, xor2_1 10: 54 per sample, drawn as for the first
path), the deck of an input edge tying each stage's side inputs to the vector of the output edge that
stage has. Every vector is checked with the independent check's own Boolean evaluator on the
shipped `function` (names exactly the side inputs, sensitizes the related pin, output enabled, sense
equal to the stage's, a shipped group of that sense); the thresholds and derate of every stage must be
the first's. `path_direct.tsv` of a chain: `run cell` the cells' full names joined by `,`, `run path`
`read_port A>Y,A>Y,A0>X,A>X`, `run stages 4`, and `run side_inputs` (`U1 inv_8 rise none fall none;
U2 nor4_2 rise B=0 C=0 D=0 fall ...`), which the gate compares with OpenSTA's setup: results of
other cells, arcs or side inputs, or without side inputs, fail.

OpenSTA side: the netlist ties each side input to `1'b0`/`1'b1`; when a stage's vector differs
between the edges the path gives it, one netlist per path output edge: each quantile runs two
sessions (`q0/out_rise`, `q0/out_fall`, ...) and takes the rise report and report_arrival's rise
values from the first, the fall ones from the second. The report parser checks every pin's edge
(each stage's output edge from the senses), so a report through another arc (xor2_1's
negative_unate group, B high) fails.

Tests (`tests/path/test_read_port.cpp`): the chain's edges and `--side`; the deck on the kit (every
instance's subcircuit and columns, the side ties of each input edge with A1 split per edge, the
stage edges of every `.meas`, the load on the last output only); the vectors refused by the shipped
function; netlist, SDC, expected pins; OpenSTA on `tests/path/cases/gbw_test_read_port.lib`
(made-up, written by `make_read_port_lib.py`: every table a plane in slew and load, so each stage's
delay, the arrival and the root-sum-square path sigma at quantile 0 and 3 are formulas in the test,
within 1.5 to 10 ns x 1e-6); the per-edge sessions; a stage edge changed, a garbled or missing
report; L12 just past 10 % each side, results of another path, side inputs or seed, 399 samples.

## OpenSTA
`sta -no_init -no_splash -exit time_path.tcl` in a session folder, twice (`q0/`, `q3/` of the run
folder): `set sta_pocv_mode normal` and `set sta_pocv_quantile` 0 or 3 before the first timing
command, then `read_liberty` (the written library, nothing else), `read_verilog` (the netlist
written by `renderPathNetlist`, B, C, D as `1'b0`), `link_design`, `read_sdc` (written from
`src/signoff/sta/sdc.h`: `vclk` 5 ns virtual, input and output delay 0, input transition 0.08 ns,
load 0.02 pF). The script prints, between markers, `report_checks -from path_in -rise_to path_out`
and `-fall_to` (`-path_delay max -format full -fields {cap slew input_pin} -digits 6`) and
`report_arrival path_out -report_variance -digits 6`. The C++ parser reads every line of each
report (unknown lines, numbers outside their column, pins out of order, a wrong endpoint edge or
arithmetic that does not hold fail), checks the input slew and the load shown against the SDC, and
checks that each report_checks arrival is report_arrival's late mean + quantile x sigma. OpenSTA's
mean is the quantile-0 arrival, its mean + 3 sigma the quantile-3 arrival, its path sigma their
difference / 3 (OpenSTA adds the stages' sigmas as a root sum of squares).

## The direct run
`gbw-path direct --samples 400 --jobs 2 --run-dir DIR --out DIR/path_direct.tsv` (kit through
`$PDK_ROOT`; defaults: hd, or4_2, tt, seed 20261212, 10 samples per deck, largest step 0.5 ps,
reltol 1e-5). It converts the kit's CDL with the independent check's converter, reads the shipped
Liberty's thresholds, derate and pg pins with the independent check's scanner, chooses the side
inputs from the shipped `function` (or4_2: B=0 C=0 D=0), writes the device copies taking `mmz`,
draws the sample set (SplitMix64, Box-Muller; columns `U<k>.<device>`, 36 for or4_2 x 3) to
`DIR/samples.tsv`, runs a pilot at z = 0 (the nominal path and each edge's stop time), then one
`ngspice -b` deck per batch and input edge, each sample a copy of the whole path with its own
subcircuit per instance. `DIR/path_samples.tsv` holds every sample's arrival at each stage.

`path_direct.tsv`: comment lines (kit files, ramp, decks, per-stage means and sigmas, cost), then
`run` rows (`cell`, `path`, `stages`, `corner`, `input_transition_ns`, `load_pf`, `samples`,
`seed`, `sample_set`), then `edge n mean_ns sigma_ns mean_plus_3sigma_ns nominal_ns` with a `rise`
and a `fall` row (output edges). The gate refuses results of another cell, stage count, corner,
transition, load or seed, and fewer than 400 samples.

`gbw-path check --liberty LIB --direct DIR/path_direct.tsv --run-dir DIR2` prints the four
verdicts and exits 0 only when all pass; `gbw-path sta --liberty LIB --run-dir DIR2` prints
OpenSTA's arrivals.

## Trial run (2026-12-17, machine shared with other runs)
Direct: `gbw-path direct --samples 400 --jobs 2 --run-dir trial400 --out trial400/path_direct.tsv`,
started 19:35:42Z: 1255 s CPU (1224 s user + 31 s system by /usr/bin/time), 634 s wall, 82 decks
(2 pilot, 80 of 10 samples). Sample set fnv1a64:b34e597b909995be.

OpenSTA on a run-time copy (not committed) of the committed library
`results/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib` (A->X only, 100 samples) with input pin
capacitances added from a nominal ngspice run of this trial (the method of docs/pincap.md; A rise 1.025 fF, fall 0.952 fF; the
shipped A is 1.506 / 1.344 fF):

| output edge | | mean (ns) | sigma (ps) | mean + 3 sigma (ns) |
|---|---|---|---|---|
| rise | OpenSTA | 0.285898 | 9.367 | 0.314000 |
| rise | direct | 0.290944 | 9.094 | 0.318225 |
| rise | error | -1.73 % | | -1.33 % |
| fall | OpenSTA | 1.572104 | 17.126 | 1.623482 |
| fall | direct | 1.576413 | 18.841 | 1.632936 |
| fall | error | -0.27 % | | -0.58 % |

All four pass. With the shipped pin capacitances instead (compared only): +0.60, +0.94, +0.43,
+0.13 %; with none (the committed library as it is): -6.81, -6.25, -1.99, -2.29 %.

Every ocv_sigma value doubled: OpenSTA's mean + 3 sigma moves from 0.314000 to 0.342102 ns (rise,
+7.50 % against the direct value) and from 1.623482 to 1.674859 ns (fall, +2.57 %); the means do
not move. L12 alone does not catch it: the path sigma is 3.3 % (rise) and 1.1 % (fall) of the
arrival, so doubling it stays within 10 %. L1 and L3 (sigma against the independent Monte Carlo)
must catch it.

Time step: against 0.125 ps and reltol 1e-6 on the nominal path and 4 samples, every stage arrival
of both edges was within 0.006 ps.

## Trial runs of the read-port path (2026-12-17, machine shared with other runs)
Direct, the defaults (mux2_1 A1=0 S=0 for both edges): `gbw-path direct --path read_port --samples
400 --jobs 2 --run-dir DIR --out DIR/path_direct.tsv` under `nice -n 5`, started 23:33:36Z, seed
20261212 (fixed), 400 samples, 54 columns; 1259 s CPU (1224 s user + 35 s system by
/usr/bin/time), 1089 s wall, 82 decks (2 pilot, 80 of 10 samples). Sample set
fnv1a64:04a7ad970a169721.

| output edge | mean (ns) | sigma (ps) | mean + 3 sigma (ns) | nominal (ns) |
|---|---|---|---|---|
| rise (input rise; inv fall, nor rise, mux rise, xor rise) | 0.607316 | 9.959 | 0.637193 | 0.606662 |
| fall (input fall; inv rise, nor fall, mux fall, xor fall) | 0.417033 | 7.666 | 0.440030 | 0.416878 |

Stage arrivals (means, ns): rise U1 0.0219, U2 0.1514, U3 0.2792, U4 0.6073; fall U1 0.0371,
U2 0.0598, U3 0.2333, U4 0.4170. Two 2-sample runs (samples 0 and 1), A1=1 and A1=0 for both mux edges, gave the mux
stage (U3 - U2, mean of the two samples) 123.7 ps rise and 198.0 ps fall with A1=1 against 126.2
and 176.6 ps with A1=0: A1 high is the slower vector of the mux's fall at this slew and load.

The same run with `--side "mux2_1 fall A1=1 S=0"` (started 23:52:34Z, same seed and sample set,
1066 s CPU by /usr/bin/time, 609 s wall): output rise unchanged to every digit (0.607316 ns, 9.959
ps: its decks are the same); output fall 0.436698 ns, sigma 7.345 ps, mean + 3 sigma 0.458732 ns
(nominal 0.436551 ns), 4.7 % slower than with A1 low. Which A1 the written library names for the
fall table therefore moves the direct side by about half of L12's limit: the direct run must be
given the library's vectors (`--side` from the mux2_1 run's `side_inputs_rise:A0>X` and
`side_inputs_fall:A0>X`), and the gate refuses results whose `side_inputs` differ from OpenSTA's
setup.

OpenSTA, for development only, on a run-time copy (not committed) of the shipped hd tt Liberty
restricted to the four cells (no ocv_sigma tables, so quantile 3 equals quantile 0; shipped input
pin capacitances): output rise 0.776060 ns (+27.8 % against the direct mean), fall 0.589101 ns
(+41.3 %); per stage (ps, OpenSTA / direct) rise 25.5 / 21.9, 222.0 / 129.5, 163.3 / 127.8,
365.3 / 328.1; fall 52.5 / 37.1, 28.0 / 22.8, 280.9 / 173.4, 227.7 / 183.7. `gbw-path check` fails
its four verdicts there, as the shipped tables are not the written library L12 gates; each report
parsed with every pin's edge as the path gives it (the xor's positive_unate group with B low).
