# Files that pass between the parts of GuardbandWatch

All are plain text, tab-separated where tabular, written to a run folder (never committed).
Times are in ns and capacitances in pF (the Liberty units of the kit) unless a column says otherwise.
Lines starting with `#` are comments; the first non-comment line is a header row.

## Converted netlist (`<cell>.sp`)
Written by the kit's CDL converter (`src/kit/cdl.*`). One `.subckt` with the CDL's port order. Each
CDL `M` line becomes `X<name>` (N > 1: `X<name>_<k>`, k = 1..N, one per `m`) of
`sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8_hvt` with pins d g s b and `w= l= sa= sb= sd=`
in µm (the kit's `.option scale=1.0u`).

## Sample set (`samples.tsv`)
```
# GuardbandWatch sample set
# generator: <name and parameters>, seed <seed>
# cell: <cell>
sample	<device 1>	<device 2>	...
0	<z>	<z>	...
```
Device columns are the instance names of the converted netlist (`XMMN0`, `XMMIN4_1`, ...); z is the
standard-normal draw of that device in that sample, printed with 17 significant digits. The
threshold shift of a device is the kit's own mismatch expression evaluated at that z.

## Check points (`points.tsv`)
```
point	kind	i	j	slew_ns	load_pf
g0_0	grid	0	0	0.01	0.0005
o1	offgrid	-	-	0.0175...	0.0073...
```
`slew_ns` is the Liberty table index (the stimulus's threshold-to-threshold time is slew × derate).
The independent check reads `i` and `j` of the grid rows to place each off-grid point between its
neighbouring grid indexes (for its finer-than-bench check).

## Independent results (`independent.tsv`)
```
point	table	n	mean_ns	sigma_ns
g0_0	cell_rise	100	...	...
```
`table` is one of `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`; transitions are
divided by the derate, as written in Liberty; sigma is the sample standard deviation (n − 1).
Comment lines before the header name the cell and corner, the decks (one per point, input edge and
batch of samples), the step rule and each point and edge's `# step` and each deck's `# deck` line.

## Independent time steps (`signoff/independent/steps.tsv`)
```
# comment lines: the rule
point	edge	tmax_ps	reltol	pilot_transition_ps
g0_0	rise	0.572	1e-05	14.30153
```
The independent check's own setting of each point and input edge: largest step from its own pilot's
output transition (`-` without a pilot) and reltol. `gbw-independent --bench-groups groups.tsv`
checks each against the bench's groups of the copies behind the point and edge and fails when it
is not finer.

## Worker job (`job.tsv`)
Written by the parent for each deck (the arc's single deck in the run folder, each group deck in
`group_<k>/`), read by `gbw worker`. One `key<TAB>value...` line per item: `deck` and `samples`
(paths relative to the job's folder), `corner`, `section`, `temperature_c`, `supply_v`, the corner
probe's expected nominal `probe_nfet_delvto` and `probe_pfet_delvto`, `tstop_ns`, `timing_sense`,
`thresholds` (nine fractions and the derate), `grid` (slews, loads), `background`, `steps`
(print step ps, largest step ps, reltol: every transient runs as `tran` at these after
`option reltol`), `autostop` (stop levels of rising and falling outputs, fractions of supply),
one `stimulus` line per slew index (ramp times in ns), one `copy` line per copy in the deck
(`r3_4`: slew index 3, load index 4, related pin rising; `f`: falling), one `device` line per
device (name, model, w, l, the kit's threshold shift per unit draw in V).

## Pilot (`pilot/pilot.tsv`)
```
copy	delay_ns	transition_ns	stop_ns
r0_0	...
```
The single deck's nominal run (all z = 0) that the grouping rule starts from (`docs/grouping.md`):
each copy's delay, written transition and the time its output crossed its stop level.

## Group decks (`groups.tsv`)
```
# comment lines
group	tmax_ps	reltol	tstop_ns	pilot_stop_ns	pilot_edge_ns	cost	trials	copies
0	1.5	0.0001	1.55...	0.276...	0.0142...	2304	1/0.0001:0.0086:pass;...	r0_0,f0_0,...
```
One row per group deck: its largest step and reltol, the bound of its stop time, the pilot's
latest stop-level crossing and fastest output transition (threshold to threshold) of its copies,
its cost estimate (time points of its nominal run × copies), the step search's trials (largest
step/reltol:largest difference from that setting's A1 reference in ps:pass or fail at the search
margin) and its copies. Every copy of the arc is in exactly one group.

## Worker tasks (`tasks.tsv`)
```
job	dir	offset	stride	label
group_4/job.tsv	group_4/worker_0	0	2	group 4.0
```
Paths relative to the run folder; the task runs samples k with k % stride == offset. Read back
when a run folder is resumed.

## Worker results (`group_<k>/worker_<m>/results.tsv`, `timing.tsv`)
`results.tsv`: one row per sample, copy and edge, no header: sample, i, j, `rise` or `fall`
(the output edge), delay_ns, transition_ns. `timing.tsv`: `deck_load<TAB>seconds<TAB>loads<TAB>N`
(N: the session's own load count, 1 for every worker) and one `sample` row per sample with the
seconds of draw application, transient and measurement and the transient's time points.

## Convergence values (`a1.tsv`, `gbw converge`)
```
group	run	copy	quantity	value_ns	reference_ns	tmax_ps	reltol	ref_tmax_ps	ref_reltol
3	nominal	r0_6	delay	...	...	2	0.0001	0.5	1e-05
```
One row per group deck, run (`nominal` or `sample K`), copy and quantity (`delay` or
`transition`): the value at the deck's own settings and at the A1 reference.

## Benchmark figures (`bench.tsv`, `gbw bench`)
```
repetition	figure	cpu_s	decks	largest_diff_from_b_ps
1	a	38.3	1	0.12
```
Per repetition, the CPU seconds of one sample by figure a (the single deck), b (the group decks)
and c (one `ngspice -b` per grid point and edge), then the medians and the ratios b/a and c/b.
