# Written library samples

`sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib` is the library written by the CI run of the spine on
2026-12-17 (test `mainjob.ci_run` of `.ci/run` on a clean clone: `gbw run --samples 100
--workers 8`, seed 20261217); its header comment names the run. `*.report.tsv` beside it is that
run's sign-off report: every verdict (gate, PASS/FAIL, item, measured, limit), 199 verdicts, none
failed. It is a sample to read, not an input of any test; CI characterizes from scratch.
