# Written library samples

`sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib` is the library written by the CI run on 2026-12-17
(test `mainjob.ci_run` of `.ci/run` on a clean clone with an empty `HOME`, started 18:54 UTC:
`gbw run --samples 100 --workers 8`, seed 20261217, the copies spread over 16 group decks by the
grouping rule of `docs/grouping.md`); its header comment names the run, the sample set's hash and
what the cell still lacks (arcs B>X, C>X, D>X, input pin capacitance, power). `*.report.tsv` beside
it is that run's sign-off report: every verdict (gate, PASS/FAIL, item, measured, limit), 218
verdicts (L9 98, L3 81, L2 15, L1 12, L4 8, L5, L10, Yosys and F8sense 1 each), none failed. Its
tables are the same, value for value, as those of the previous commit of this file; the header
comment and the report changed (the independent check of issue 6 converts the CDL itself and runs
at its own, finer settings; the report gained the check-point, template, unit and sense verdicts).
It is a sample to read, not an input of any test; CI characterizes from scratch.
