# Written library samples

`sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib` is the library written by the CI run on 2026-12-17
(test `mainjob.ci_run` of `.ci/run` on a clean clone: `gbw run --samples 100 --workers 8`, seed
20261217, the copies spread over 16 group decks by the grouping rule of `docs/grouping.md`); its
header comment names the run. `*.report.tsv` beside it is that run's sign-off report: every verdict
(gate, PASS/FAIL, item, measured, limit), 196 verdicts, none failed. Against the library the
spine's single deck wrote from the same samples (the previous commit of this file), no NLDM mean
moved by more than 0.027 ps. It is a sample to read, not an input of any test; CI characterizes
from scratch.
