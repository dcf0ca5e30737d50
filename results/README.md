# Written libraries

`sky130_fd_sc_hd__tt_025C_1v80.lib` is the main job's hd library at tt (issue 8): the cells of the
read-port set that passed every gate, each with every shipped timing group (NLDM means and the four
`ocv_sigma_*` tables, the worst side-input vector per edge named beside each group) and the input
pin capacitance of every pin. `sky130_fd_sc_hd__tt_025C_1v80.report.tsv` beside it is its report:
the library's hash (`# library_hash:`), what was run, the cells written and left out, then every
verdict of the written cells (their per-cell sign-off) and of the library (L5 over every written
arc, Yosys). `tests/library` (label repo) fails CI when the two disagree. The run: each cell's
Monte Carlo by `gbw characterize --cell <cell> --samples 100 --workers 6 --run-dir <run>/<cell>`
(seed 20261217, 2026-12-18 00:29-01:13 UTC), then `gbw library --cells
nor4_2,inv_8,a211oi_1,mux2_1,xor2_1,or4_2 --workers 6 --run-dir <run>`, which resumed those run
folders (no sample simulated again), signed every cell off and wrote the library of the cells that
passed (2026-12-18 00:45-01:45 UTC). The committed library and report were written by a second
`gbw library` on a copy of that run folder, `--workers 2 --reuse <first run folder>` (01:59 UTC),
which reused the first job's independent results, pin-capacitance and direct path results of the
same sample sets, ran every other gate again and added L5's per-arc medians to the report; every
verdict and every table equals the first job's. The cells left out, with their failed verdicts,
stand on `unmet.tsv`.

`sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib` is the library written by the CI run on 2026-12-17
(test `mainjob.ci_run` of `.ci/run` on a clean clone with an empty `HOME`, started 21:31 UTC:
`gbw run --samples 100 --workers 8`, seed 20261217): the whole hd or4_2 at tt, its four arcs A, B,
C, D -> X characterized in one deck set per sample and the input pin capacitance of A, B, C, D from
the same runs (`docs/pincap.md`), written before issue 8 (its groups carry no vector comment).
`*.report.tsv` beside it is that run's sign-off report: 677 verdicts, none failed. The tests of
Yosys's structural mapping of a one-cell library and of the report check read these two files as
committed inputs; CI characterizes from scratch.
