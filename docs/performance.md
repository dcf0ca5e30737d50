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

The draw application (`alter` of 1176 threshold shifts per sample) took 0.015 s per sample over
all group decks in the CI run below; it is not in the figures above.

## The CI run
Run: `.ci/run` on a clean clone with an empty `HOME`, 2026-12-17 about 16:46 UTC (the tree of this
record), on this machine while two independent-check measurements used about 4 more cores (load
average up to 12 on 8 cores). 298 tests, all passed; wall time 13.9 min, CPU 47.4 min user +
2.3 min system. The same tree, committed and cloned, ran `.ci/run` again at about 17:07 UTC on
the otherwise idle machine: 298 tests passed in 10.6 min, 46.1 + 2.2 CPU-minutes (`mainjob.ci_run`
266 s: plan 62 s, 4.84 s of transient per sample, characterization 144 s; A1 runs 26 s, largest
difference 0.028 ps). An earlier clean-clone run the same day (295 tests, before the independent check
was split by edge) took 14.0 min and 53.5 + 2.6 CPU-minutes.

`mainjob.ci_run` (`gbw run --samples 100 --workers 8 --run-dir build/run/ci`, seed 20261217):
370 s. Figures from its output and its workers' `timing.tsv`:

| part | figure |
|---|---|
| plan: pilot of the single deck and the step search of 16 groups | 78 s wall; 17 deck loads (249 s) and 80 s of runs |
| Monte Carlo: 18 worker tasks over 16 group decks, 8 at a time | 18 deck loads (8.4 s each; every worker's session counted one load), 6.55 s of transient per sample over all group decks (657 s for 100 samples) |
| characterization, whole | 187 s wall |
| sign-off (L9, L4, Yosys, L10, the independent check, L5): 196 verdicts, all passed | about 180 s wall, almost all the independent check (48 `ngspice -b` decks: 12 points x 2 edges x 2 batches of 50 samples, 8 at a time) |
| `mainjob.convergence_runs` (A1: 16 group decks, nominal and sample 0, own settings and reference) | 41 s wall; 16 deck loads (199 s), 38 s of runs; largest difference 0.028 ps (group 15, sample 0, copy r3_6, delay; limit 0.05 ps); 392 values, none beyond |
| the fault harness (control, control_tests, F1, F2, F6, F11, spread_x2) | 167 + 47 + 16 + 14 + 17 + 37 + 25 s wall |

The same figures in the earlier run, on a less loaded machine: plan 46 s, 4.97 s of transient per
sample, deck loads 6.5 s, characterization 132 s, `mainjob.ci_run` 415 s (its independent check
still ran 120 decks of 10 samples with both edges in each deck).

## The independent check
Its own time steps (each deck: the output transition of its point and edge in its own pilot over
25, between 0.25 and 2 ps; reltol 1e-5) and, since this record, one deck per point, input edge and
batch of 50 samples. On one characterized run folder (100 samples, seed 20261217), 2026-12-17, CPU
seconds (user + system) of the whole check, the old and the new program run side by side at
`--jobs 2` each, twice: both edges in one deck per point and batch of 10 samples, 1085 and 1042 s;
one deck per edge and batch of 50, 683 and 676 s (36 % less). Batch 10 with the split took 1734 s
at `--jobs 4` (240 kit loads of about 6 s), batch 25 883 s; batches 50 and 100 were within the
machine's noise of each other, and 50 holds half the memory per ngspice (424 against 814 MB). The
largest change of a value was 0.016 ps (g0_0 `cell_fall` mean: its fall deck now runs at 2 ps, not
at the rising edge's 0.572 ps), of a sigma 0.0004 ps. Most of the remaining cost grows with a
deck's size rather than its time points: a deck of one point and edge had the same 547 time points
at 25 and at 100 samples and took 1.4 s against 18.4 s of analysis. The check still costs about as
much as the bench's whole Monte Carlo.

## What it means for CI on 2 cores (S6)
Per arc and corner characterized from scratch in CI, CPU seconds from the earlier, less loaded CI
run and the side-by-side measurement of the independent check: plan about 170, Monte Carlo about
615 (498 of transient, 117 of deck loads), independent check about 680, A1 about 205, the other
gates about 20: about 1690 s, 28 CPU-minutes, 14 minutes on 2 cores. The CI set of section 13 (S5)
is hd or4_2 A→X at tt and ss, hdll xor2_1 A→X (two `when` groups) at tt and hd ebufn_2 TE_B→Z (two
three-state groups) at tt: six timing groups, about 6 × 14 = 84 minutes on 2 cores, before the
build (about 5), the other tests (about 5) and the fault harness (about 8): about 100 minutes
against the 60 of S6. This projection stands on `unmet.tsv`. The CI as it runs today (one arc) used
48 to 56 CPU-minutes, at least 24 to 28 minutes on 2 cores. Not measured on a 2-core machine.
