# Performance record

Figures of the spine's characterization (hd `sky130_fd_sc_hd__or4_2`, arc A→X, corner tt, 7×7
grid, both edges: one deck of 98 cell copies, 1176 transistors), with the bench's time-step
settings (largest step 2 ps, `reltol` 1e-4, input ramps shorter than 100 ps written as 32 pieces).
The section 5 convergence test A1 (`ctest -R mainjob.convergence`: `gbw characterize` at the
2 ps step and at 1 ps, fixed seed 20261217, 2026-12-17) passed with a largest change of 0.0285 ps
on 10 samples and 0.0297 ps on 4 samples (the count CI now uses), both on rise_transition at
grid point (2, 0); limit 0.05 ps.

## The CI run
Run: `.ci/run` on a clean clone with an empty `HOME`, 2026-12-17, test `mainjob.ci_run`
(`gbw run --samples 100 --workers 8 --run-dir build/run/ci`), seed 20261217, 100 samples, on this
machine (8 virtual cores, AMD EPYC, 24 GiB); the test runs alone (RUN_SERIAL). Figures from the
workers' `timing.tsv`:

| figure | value |
|---|---|
| workers | 8 (one ngspice per worker process, one thread per run) |
| deck loads | 8 (one per worker); 9.71 s per load |
| draw application (588 `alter`s of `delvto` per sample) | 0.044 s per sample |
| transient (3216 time points, both edges of all 49 grid points) | 52.90 s per sample, 8 at a time |
| measurement | 0.002 s per sample |
| characterization, whole run | 713.5 s |
| sign-off (L9, L4, Yosys, L10, independent check, L5) | about 176 s, of which the independent check 174 s (120 `ngspice -b` decks, 8 jobs) |
| `mainjob.ci_run` in all | 889 s |
| every test of `.ci/run` (`ctest -j 8`) | 1410 s |

A second `.ci/run` on a clean clone later the same day (same settings, the convergence test then
on 10 samples) recorded 11.91 s per deck load, 0.040 s of draw application and 73.03 s of
transient per sample, 973.5 s for the characterization, 1176 s for `mainjob.ci_run` and 1912 s
for every test: the machine was slower (next section).

## One worker, whole process
`gbw characterize --samples 3 --workers 1` in a fresh run folder, 3 counted runs, 2026-12-17,
same machine otherwise idle: median whole-process wall time 185 s (min 165 s, max 228 s), CPU
185 s, peak memory 810 MiB. Its worker recorded one deck load of 11.1 s and transients of 72.1,
67.5 and 76.1 s.

The machine's speed varied during the day: the same deck in `ngspice -b` took 26 s of analysis
time at about 09:10 and 81 s at about 10:05 (same 3216 time points, 8681 iterations). Per-sample
figures above are therefore between 25 s and 75 s of one core.

## What it means for CI on 2 cores
At 25 to 75 s of one core per sample, the 100 CI samples take 21 to 63 minutes on 2 cores, the
4 + 4 samples of the convergence test (the halved step costs about 1.5×) 2 to 6 minutes, the
independent check about 6 minutes (11.2 CPU-minutes measured for 100 samples × 12 points), the
build and the other tests about 15 minutes: 45 to 90 minutes in all. Not measured on a 2-core
machine; the specification's 90-minute figure (S6) stands in `unmet.tsv`.
