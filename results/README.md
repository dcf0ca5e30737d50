# Written library samples

`sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib` is the library written by the CI run on 2026-12-17
(test `mainjob.ci_run` of `.ci/run` on a clean clone with an empty `HOME`, started 21:31 UTC:
`gbw run --samples 100 --workers 8`, seed 20261217): the whole hd or4_2 at tt, its four arcs A, B,
C, D -> X characterized in one deck set per sample (392 grid-point copies over the group decks of
`docs/grouping.md`) and the input pin capacitance of A, B, C, D from the same runs
(`docs/pincap.md`). Its header comment names the run, the sample set's hash and what the cell
still lacks. `*.report.tsv` beside it is that run's sign-off report: every verdict (gate,
PASS/FAIL, item, measured, limit), 677 verdicts (L3 324, L9 186, L2 60, L1 48, L4 32, L11 16, L12 4,
F8sense 4, L5, L10 and Yosys 1 each), none failed. It is a sample to read, not an input of any test;
CI characterizes from scratch.
