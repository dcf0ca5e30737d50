# Performance record

All figures are of hd `sky130_fd_sc_hd__or4_2`, arc A→X, corner tt, 7×7 grid, both input edges
(98 grid-point copies of 12 transistors), on this project's development machine (8 cores, AMD
EPYC, 24 GiB), whose speed varied by up to 3× within a day (same deck: 26 s, then 81 s of
analysis, 2026-12-17). Figures measured side by side in one run are compared; figures from
different runs are not.

## Cost per sample: the benchmark
Run: `build/bin/gbw bench --run-dir <scratch folder> --workers 4 --repeats 3`, 2026-12-17 15:33 UTC,
sample 0 of seed 20261217, the grouping rule at its default of at most 16 groups. Each repetition
runs (a), (b) and (c) in turn on the same sample; (a) and (b) keep their decks loaded for all
repetitions (their loads are not in the per-sample figures), (c) loads the kit in each of its
processes by design. The machine was shared with another characterization during the run (load
average about 6 of 8 cores).

| figure | what runs per sample | CPU s per sample, repetitions 1 / 2 / 3 | median |
|---|---|---|---|
| (a) | the spine's single deck: 98 copies, largest step 2 ps, reltol 1e-4, fast ramps in 32 pieces, run to 5.55 ns | 57.25 / 36.21 / 52.98 | 52.98 |
| (b) | 16 group decks (`docs/grouping.md`), 1.5 to 8 ps, reltol 1e-4, each ending at its last stop-level crossing | 5.57 / 5.58 / 5.72 | 5.58 |
| (c) | 98 `ngspice -b` processes, one per grid point and edge, each loading the kit, `alter` in a `.control` block, `.meas`, each at its group's settings | 567.7 / 602.8 / 636.1 | 602.8 |

Ratios of the medians: (b)/(a) = 0.105, so the group decks are 9.5 times cheaper per sample than
the single deck; per repetition (b)/(a) was 0.097, 0.154 and 0.108 (the single deck's own time
varied from 36 to 57 s between repetitions while the group decks stayed within 3 %). (c)/(b) = 108.
Every delay and transition of (a) was within 0.028 ps of (b)'s; (c)'s were within 0.104 ps of
(b)'s (its `.meas` interpolates linearly between time points, the bench's measurement by a cubic).

An earlier run of the same command with at most 10 groups (2026-12-17 14:51 UTC, same sample,
machine shared) gave medians of 39.86 s for (a) and 6.68 s for (b), a ratio of 0.168 (6.0 times
cheaper); 16 groups lowered the group decks' estimated cost (time points × copies) from 61 815 to
49 715 and 24 groups to 44 331, for one more deck load (about 6 s) per extra group and worker.

The draw application, one `alter` of `delvto` per device and grid-point copy (12 devices of
or4_2, `m=2` unfolded, × 98 copies = 1176 `alter` commands per sample over the 16 group decks),
took 0.013 s per sample in `mainjob.ci_run` of the CI run below (its `performance:` line) and
0.015 s in the CI run of about 17:07 UTC; it is not in the figures above.

## The CI run
Run: `.ci/run` on a clean clone of the tree of this record with an empty `HOME`, 2026-12-17,
started 18:54 UTC, on this machine while no other run used it: 394 tests, all passed; wall time
1027 s (17.1 min), CPU 4014 s user + 172 s system (69.8 CPU-minutes), `apt-get update` and the
build included.

| test or part | figure |
|---|---|
| `mainjob.ci_run` (`gbw run --samples 100 --workers 8 --run-dir build/run/ci`, seed 20261217) | 285 s wall |
| its characterization | 119 s wall: plan 46.5 s; 18 worker tasks over 16 group decks, 8 at a time; 18 deck loads (6.33 s each, one per worker); 4.16 s of transient per sample over all group decks |
| its sign-off (L9, L4, Yosys, L10 on the simulated netlist, the independent check, L5, F8sense): 218 verdicts, all passed | about 165 s wall, almost all the independent check (48 `ngspice -b` decks: 12 points x 2 edges x 2 batches of 50 samples, 8 at a time, at the settings of "The independent check" below) |
| `mainjob.convergence_runs` (A1: 16 group decks, nominal and sample 0, own settings and reference) | 24 s wall; 392 values, largest difference 0.028 ps (group 15, sample 0, copy r3_6, delay; limit 0.05 ps) |
| the fault harness, s wall each | control 157, control_tests 62, F1 15, F2 17, F2_mean 17, F6 20, F8 18, F12 16, template_swap 16, F13 251 (a characterization of the CI run's 100 samples by the patched copy, 4 workers), F11 26, spread_x2 25, cdl_sa 5 |

Earlier clean-clone runs of the same day, before issue 6 (one arc, the former independent
settings): 298 tests in 10.6 min and 46.1 + 2.2 CPU-minutes on the idle machine (started about
17:07 UTC; `mainjob.ci_run` 266 s), and 13.9 min, 47.4 + 2.3 CPU-minutes while two other
measurements used about 4 more cores (about 16:46 UTC).

## The independent check
Since issue 6 the check shares nothing with the bench: its own CDL conversion, its own side inputs
and thresholds from the shipped Liberty, and its own settings, each at most half the bench's per
point and input edge (largest step: the output transition of its own pilot over 50, between 0.1 and
0.75 ps; reltol 5e-6; the bench's group decks behind the check points of hd or4_2 A→X at tt use 1.5
to 8 ps and reltol 1e-4). One deck per point, input edge and batch of 50 samples, as before.

CPU seconds (user + system) of the whole check on hd or4_2 A→X at tt, 100 samples of seed
20261217, `--jobs 3 --batch 50`, on this machine while it was shared with other runs (load average
2 to 4 of 8), 2026-12-17:

| run (UTC start) | program | CPU s | wall s |
|---|---|---|---|
| 17:54:59 | before issue 6 (2 ps at most, reltol 1e-5, the bench's netlist) | 623.5 | 219 |
| 18:02:01 | since issue 6 | 875.4 | 305 |
| 18:16:38 | since issue 6 | 863.0 | 300 |
| 18:21:37 | before issue 6 | 466.5 | 165 |
| 18:25:43 | since issue 6 | 979.2 | 342 |
| 18:31 | since issue 6, inside `gbw check --workers 3` (figures of the whole sign-off of that run folder: L9, L4, Yosys, L10, the check, L5, F8sense; 218 verdicts, all passed) | 966.9 | 339 |

The finer settings cost 1.4 to 1.85 times the former CPU time (pairs run one after the other on a
shared machine). The largest change of a value against the former program was 0.031 ps (g0_6
`cell_rise` mean), of a sigma 0.0012 ps (g6_0 `rise_transition`); the two converters agree device
by device on every cell of section 2 (`ConverterCompare.EveryCellOfSection2BothLibraries`). The
check costs more than the bench's whole Monte Carlo of the arc (about 415 CPU s in
`gbw characterize --samples 100 --workers 3`, started 2026-12-17 17:50 UTC: 4.13 s of transient per
sample and 16 deck loads of 5.3 s, 243 s wall).

## The whole or4_2 at tt (issue 7)
Run: `gbw run --samples 100 --workers 3 --run-dir <scratch folder> --report <scratch folder>/report.tsv`
(the four arcs A, B, C, D -> X in one deck set, seed 20261217), started 2026-12-17 20:21 UTC on
this machine while two other runs shared it (load average 2 to 3 of 8): 47 min wall, 7982 s user
+ 150 s system of CPU for characterization and sign-off together. Its characterization: 392 copies
over 32 group decks, plan 182 s wall, 32 worker tasks, 3 at a time, 32 deck loads of 7.6 s (one
per worker), 20.7 s of transient per sample over all group decks (4.1 s for the one arc of issue
6), 961 s wall. Its sign-off: 658 verdicts, all passed (L9 186, L3 324, L2 60, L1 48, L4 32,
F8sense 4, L5, L10 and Yosys 1 each), almost all of the time in the four independent checks (one per
arc, about 970 CPU s each at the settings above).

The gates added by issue 7, run on that run folder with `gbw check --workers 6 --independent
<run folder>/signoff/independent` after their results were made by the project's programs run on
their own: `gbw-independent --pin-cap ... --jobs 3 --batch 50` (100 samples, four pins,
both edges: 106 s wall; 194.6 s of CPU in an earlier run of 19:33 UTC) and `gbw-path direct
--samples 400 --jobs 4` (1588.7 s of CPU of the ngspice runs, 432 s wall, 2026-12-17 21:03 UTC):
677 verdicts, all passed, L11 16 and L12 4 of them.

The clean-clone `.ci/run` of this tree (started 2026-12-17 21:31 UTC, 477 tests) ran while another
four-arc CI run of a work branch shared the machine (load average about 10 on 8 cores; that run was
lowered to the least scheduling priority at 21:42): its `mainjob.ci_run` took 2141 s wall
(characterization, the four independent checks, the pin-capacitance check, the 400-sample direct
path run and every gate: 677 verdicts, all passed). The whole `.ci/run`: 477 tests, all passed,
3071 s wall (51.2 min), 12920 s user + 392 s system of CPU (222 CPU-minutes), so at least 111
minutes on 2 cores; on an idle machine it was not measured.

## The hd read-port set at tt (issue 8)
The main job of the committed `results/sky130_fd_sc_hd__tt_025C_1v80.lib`, on this machine (8
cores), 2026-12-18, shared with other runs of the session (load average 5 to 12):
- Monte Carlo: `gbw characterize --cell <cell> --samples 100 --workers 6 --run-dir <run>/<cell>`
  per cell, one after another, 00:29 to 01:13 UTC (44 min wall). Per cell (wall; transient CPU per
  sample over all its group decks; arcs): nor4_2 278 s, 10.8 s, 4; inv_8 153 s, 2.4 s, 1;
  a211oi_1 180 s, 5.6 s, 4; mux2_1 872 s, 36.7 s, 4; xor2_1 645 s, 24.6 s, 4; or4_2 507 s, 20.2 s,
  4. Per arc and sample: 1.4 (a211oi_1) to 9.2 s (mux2_1), 5.0 s on or4_2. Every cell in 32 group
  decks, one deck load per worker (4.1 to 7.3 s each).
- Sign-off and library: `gbw library --cells nor4_2,inv_8,a211oi_1,mux2_1,xor2_1,or4_2 --workers 6
  --run-dir <run>`, started 00:45 UTC while the Monte Carlo of the later cells still ran (it
  resumed each cell's run folder, simulating no sample again): 3680 s wall, 17453 s user + 518 s
  system of CPU (about 300 CPU-minutes; its parts were not timed one by one): the 21 independent
  checks of L1-L3, 6 pin-capacitance checks, the worst-vector check of mux2_1 and a211oi_1, or4_2's 400-sample
  direct path run, L4, L9, L10 and Yosys per cell, the library's gates.
- Together about 100 minutes of wall time on 8 cores for the six cells at one corner.

The clean-clone `.ci/run` of issue 8's tree (commit 44c6410, started 2026-12-18 01:49 UTC, empty
`HOME`, 577 tests, all passed; two tests on the list of unmet figures, label `listed_miss`, ran
and failed as listed) took 42.9 minutes wall on 8 cores, its ctest 2348 s, `mainjob.ci_run` 1048 s
(the machine was shared for its first 10 minutes by a 2-worker sign-off at the least priority). Its
CPU was not measured.

The clean-clone `.ci/run` of the next commit (05bfe89, which adds L5's per-arc medians to the
library's report and their tests; started 2026-12-18 02:32 UTC on the otherwise idle machine, empty
`HOME`): 584 tests, all passed, the two `listed_miss` tests failing as listed; 2449 s wall (40.8
minutes) on 8 cores, 10780 s user + 402 s system of CPU (186 CPU-minutes, `/usr/bin/time` of
`.ci/run`): at least 93 minutes on 2 cores.

## What it means for CI on 2 cores (S6)
Per arc and corner characterized from scratch in CI, CPU seconds: plan about 170 and Monte Carlo
about 615 (498 of transient, 117 of deck loads; the less loaded CI run of about 17:07 UTC), the
independent check with the rest of the sign-off about 970 (the `gbw check --workers 3` run of
18:31 UTC above), A1 about 205: about 1960 s, 33 CPU-minutes, 16 minutes on 2 cores. The CI set of
section 13 (S5) is hd or4_2 A→X at tt and ss, hdll xor2_1 A→X (two `when` groups) at tt and hd
ebufn_2 TE_B→Z (two three-state groups) at tt: six timing groups, about 6 × 16 = 98 minutes on
2 cores, before the build (about 5), the other tests (about 5) and the fault harness (about 15 with
F13's characterization): about 125 minutes against the 60 of S6. This projection stands on
`unmet.tsv`. The CI as it runs today (one arc) used 70 CPU-minutes, at least 35 minutes on 2 cores.
Not measured on a 2-core machine.
