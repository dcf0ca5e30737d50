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
| `main.cpp` | the program `gbw-path` (`direct`, `sta`, `check`) |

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
