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
# comment lines: the cell and corner, the kit's files used ($PDK_ROOT/...), the side inputs and
# how they were chosen, the thresholds of each edge, the decks, the step rule, each point and
# edge's `# step` line, each deck's `# deck` line, the finer-than-bench check
run	cell	sky130_fd_sc_hd__or4_2
run	arc	A>X
run	corner	tt
run	samples	100
run	seed	20261217
run	sample_set	fnv1a64:0123456789abcdef
run	side_inputs	B=0 C=0 D=0
run	sense	positive_unate
run	side_inputs_rise	B=0 C=0 D=0
run	side_inputs_fall	B=0 C=0 D=0
point	table	n	mean_ns	sigma_ns
g0_0	cell_rise	100	...	...
```
Written by `gbw-independent` (docs/formats.md, "Independent results"). The ten `run` rows come
after the comments and before the `point` header, each key once, in this order: `cell` (full
name), `arc` (related`>`output, `A>X`; for a related pin with several shipped timing groups to the
output, hd mux2_1 S and xor2_1 A and B, `S>X.pos` for the positive_unate group and `S>X.neg` for
the negative_unate one, the group chosen by `--sense`), `corner`, `samples` (the number of sample
rows run), `seed` (read from the sample set's `# generator: ..., seed N` line), `sample_set`
(`fnv1a64:` and 16 lower-case hex digits: 64-bit FNV-1a over every byte of the `samples.tsv`
read), `side_inputs` (the vector text when both output edges ran at one vector, else
`cell_rise <v>; cell_fall <v>`), `sense` (the group's, checked against the shipped `function`
under the vectors), `side_inputs_rise` and `side_inputs_fall` (the vectors of the OUTPUT edges:
`rise` measured `cell_rise` and `rise_transition`, `fall` measured `cell_fall` and
`fall_transition`). A vector text names every side input in the shipped Liberty's pin order,
`PIN=0` or `PIN=1`, space separated (`A1=0 S=0`), `none` for an arc without side inputs. The
comment lines name the arc, the vector of each output edge and the group's candidate vectors. `table` is one of `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`;
transitions are divided by the derate, as written in Liberty; sigma is the sample standard
deviation (n − 1). The file is written only when every value was measured and every point passed
the finer-than-bench check.

## Independent time steps (`signoff/independent/steps.tsv`)
```
# comment lines: the rule
point	edge	tmax_ps	reltol	pilot_transition_ps
g0_0	rise	0.286	5e-06	14.30153
```
The independent check's own setting of each point and input edge: largest step = clamp(t / 50,
0.1 ps, 0.75 ps) from its own pilot's output transition t of that point and edge (`-` without a
pilot: 0.5 ps), reltol 5e-6. `gbw-independent --bench-groups groups.tsv` checks each against the
bench's groups of the copies behind the point and edge (r copies for the rise deck, f copies for
the fall deck; an off-grid point has the copies of the four grid points around it) and fails,
naming the point, the edge and both settings, unless its largest step and its reltol are each at
most half of the smallest among those groups.

## The independent check's command line (`gbw-independent`)
```
gbw-independent --library hd --cell or4_2 --corner tt --related A --output X
                --samples RUN/samples.tsv --points SIGN/points.tsv
                --run-dir SIGN/independent --out SIGN/independent/independent.tsv
                --jobs N --batch 50 --bench-groups RUN/groups.tsv
               [--sense positive_unate|negative_unate] [--side-rise VECTOR --side-fall VECTOR]
               [--pdk-root DIR] [--cdl FILE] [--liberty FILE] [--ngspice PROGRAM] [--stop pilot|formula]
```
(docs/formats.md, "The independent check's command line"; `--help` lists every
option.) Required: `--library` (hd, hdll), `--cell` (short name, or the full name of that
library), `--corner` (tt, ss, ff), `--related`, `--output`, `--samples`, `--points`, `--run-dir`,
`--out`, `--bench-groups`. `--jobs` (parallel ngspice runs, 1 to 256, default 1), `--batch` (samples
per deck, default all). It finds the kit through `$PDK_ROOT` (or `--pdk-root`): the CDL at
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_<lib>/cdl/sky130_fd_sc_<lib>.cdl`, else
`$PDK_ROOT/sky130_fd_sc_<lib>/cdl/` (where the kit holds hdll); the shipped Liberty
`sky130_fd_sc_<lib>__<corner suffix>.lib` or `.lib.gz` in `$PDK_ROOT/sky130A/libs.ref/<lib>/lib`,
else `$PDK_ROOT/sky130_fd_sc_<lib>/nldm` or `.../lib`; `libs.tech/combined/sky130.lib.spice` and
`continuous/models_fet.spice`; its own corner table (tt: section tt, 25 C, 1.80 V; ss: ss, -40 C,
1.44 V; ff: ff, 100 C, 1.95 V). `--cdl`/`--liberty` replace the kit's files (tests). It converts the
CDL itself, reads thresholds (rising edges the `_rise` ones, falling edges the `_fall` ones),
`slew_derate_from_library`, `time_unit`, `capacitive_load_unit`, the output pin's `function` (and
`three_state`) and the related pin's timing groups (`timing_sense`, `when`) with its own scanner,
and enumerates each group's candidate side-input vectors itself: the vectors its `when` allows
(each must sensitize the related pin with the group's sense), else every vector that sensitizes the
related pin (the output's `function` differs between related = 1 and 0, the output enabled at both)
with the group's `timing_sense` (positive_unate: the output is 1 at related = 1); in binary count
order over the side inputs in the shipped pin order, 0 first (hd mux2_1 A0>X: `A1=0 S=0`,
`A1=1 S=0`; a211oi_1 B1>Y: `A1=0 A2=0 C1=0`, `A1=0 A2=1 C1=0`, `A1=1 A2=0 C1=0`). Timing types other
than combinational and senses other than positive_unate and negative_unate fail.

`--sense positive_unate|negative_unate` selects the timing group of a related pin with several
(hd mux2_1 S, xor2_1 A and B; the arc is then named `S>X.pos` or `S>X.neg`): required there, and
refused when it names no group of the pin (`--sense negative_unate names no timing group of A0 (its
groups: positive_unate)`). `--side-rise V --side-fall V` (given together) are the vectors of the
OUTPUT edges, the bench's choice for a group with several candidates: `--side-rise` that of
`cell_rise` and `rise_transition`, `--side-fall` that of `cell_fall` and `fall_transition`. Each is
read (every side input once, `PIN=0`/`PIN=1`, any order; a pin that is not a side input, a missing
or repeated one, a level other than 0 and 1 or a garbled word fails naming the option) and checked
by the check's own Boolean evaluation: it must sensitize the related pin, with the group's sense,
and be one of the group's candidates. Each output edge's instances run at its own vector (for a
negative_unate group the output rise comes from the falling input, so the falling input's
instances take `--side-rise`). Without them a group with several candidates fails naming them
(`several sensitizing vectors (A1=0 S=0; A1=1 S=0): give the bench's choice of each output edge
with --side-rise and --side-fall`); with one candidate they may be given and must be it. Supply
pins by the shipped `pg_type` (primary_power and nwell to the supply, primary_ground and pwell to
ground). Test settings beside these: `--group point|sample`, `--tstop-ns T`, `--kit-devices`. A bad value fails
naming its option (`option --jobs: '-5' is not a whole number from 1 to 256`), exit status 1 (2
for the parser's own errors: an unknown or repeated option, a missing value or required option).
Exit status 0 only when every value was measured and the finer-than-bench check passed.
`--pin-cap` anywhere on the command line selects the pin-capacitance mode and its own options
(below); there `--pin-side "PIN rise|fall VECTOR"` (repeatable; the INPUT edge of pin PIN, e.g.
`--pin-side "S rise A0=0 A1=1"`) gives the side inputs the bench measured that pin's capacitance
at: each must sensitize PIN (the check's own evaluation) and be a candidate of one of PIN's timing
groups; a pin that is not measured, or a pin and edge given twice, fails. Without it a pin's edge
takes the pin's only candidate vector, and several fail naming them. The vectors of each pin and
input edge go into `independent_pincap.tsv` as run rows `side_inputs:<pin>:rise` and
`side_inputs:<pin>:fall`, after the five rows of "Independent pin capacitance".

`--vectors` anywhere on the command line selects the worst-vector check's nominal runs, with their
own options (`gbw-independent --vectors --help`):
```
gbw-independent --vectors --library hd --cell mux2_1 --corner tt --related A0 --output X
               [--sense positive_unate|negative_unate] --run-dir DIR --out FILE [--jobs N]
               [--pdk-root DIR] [--cdl FILE] [--liberty FILE] [--ngspice PROGRAM]
```
It enumerates the group's candidate vectors itself (as above; `--sense` as above), and runs each
with the devices at z = 0 (the check's device copies at `mmz=0`; no sample set) at the check points
(0,0) (3,3) (6,6) (0,6) (6,0) of the shipped grid (slew index, load index), both input edges: per
vector a pilot deck (the stop times and time steps of the delay check's pilot rule) and a rise and
a fall deck holding the five points, `--jobs` ngspice processes at a time, one thread each. FILE:
```
# comment lines: the cell, arc, sense, section, the kit's files, the candidates, the points' slews
# and loads, each deck's vector, input edge, step, reltol and stop time
run	cell	sky130_fd_sc_hd__mux2_1
run	arc	A0>X
run	corner	tt
run	sense	positive_unate
run	candidates	2
edge	vector	point	delay_ns
rise	A1=0 S=0	0_0	0.06213174
```
The five `run` rows in this order, then one row per OUTPUT edge (`rise`: the `cell_rise` delay,
`fall`: `cell_fall`), candidate vector (in candidate order) and check point (`i_j`, in the order
above), rise before fall: 2 x candidates x 5 rows, the delay in ns from ngspice's `.meas tran`
(12 significant digits). `parseVectors` (src/signoff/independent/vectors.h) reads it back and
fails, naming the line, on a run row out of order, missing or after the header, a missing header,
a line of other than 4 fields, an edge other than rise and fall, an empty vector, a point that is
not `i_j`, a delay that is not a number > 0, a row given twice, or a missing output edge x vector x
point row or another vector count than `candidates`. The file is written only when every delay was
measured.

## Independent pin capacitance (`independent_pincap.tsv`)
```
# comment lines: the cell, section, temperature, supply and derate, the kit's files used
# ($PDK_ROOT/...), the method, the thresholds, the step rule, each pin's arc, side inputs, grid
# point and ramps, each deck's samples, pin, step, reltol and stop time
run	cell	sky130_fd_sc_hd__or4_2
run	corner	tt
run	samples	100
run	seed	20261217
run	sample_set	fnv1a64:0123456789abcdef
pin	edge	n	mean_pf	sigma_pf	slew_ns	load_pf
A	rise	100	...	...	0.122474	0.0124574
A	fall	100	...	...	0.122474	0.0124574
```
Written by `gbw-independent --pin-cap` (the method: docs/pincap.md). The five `run`
rows come after the comments and before the header, each key once, in this order: `cell` (full
name), `corner`, `samples` (the number of sample rows run), `seed` (from the sample set's
`# generator: ..., seed N` line), `sample_set` (as in "Independent results"). Then one row per
measured input pin and input edge, in the pins' order (the shipped Liberty's, or `--pins`), rise
before fall: `edge` is the input's edge (`rise` gives `rise_capacitance`, `fall` gives
`fall_capacitance`); `mean_pf` and `sigma_pf` the mean and sample standard deviation (n − 1) of
C = |Q| / supply over the sample set, in pF; `slew_ns` and `load_pf` the grid point the pin was
measured at. The file is written only when every value was measured.

The method, per input pin P: the arc P→output (the cell's only output pin, or `--output`) with the
side-input vector the check chooses itself from the shipped `function` (as for the delay check:
the one sensitizing vector, or the one a `when` allows; hd or4_2: the other inputs low); the grid
point slew index 3, load index 3 of that arc's shipped index grids (every delay and transition
table of the related pin's timing groups, read by its template and the library's units, must give
the same grids; hd or4_2 at tt: 0.122474 ns, 0.0124574 pF); P driven through a zero-volt source
`Vs...` by an ideal PWL ramp from 0.1 ns whose 0–100 % time is slew × derate / (upper − lower slew
threshold fraction), the input edge's own thresholds; the output loaded by the grid point's load;
Q = `.meas tran q_... INTEG i(Vs...) FROM=<ramp start> TO=<ramp end>` (ngspice's own integral of
the current into P over the ramp; a rising input's Q must be positive and a falling input's
negative, and the printed `from=`/`to=` must be the window asked for, else the run fails naming
the sample and the pin). One deck per pin and batch of samples holds one instance per sample and
input edge, every device with its sample's z through the check's device copies (`mmz`), the
kit's full combined library at the corner's nominal section. Largest step = clamp(shortest ramp
of the deck / 400, 0.05 ps, 0.5 ps), reltol 5e-6; the deck stops 0.02 ns after its latest ramp
end.

The gate L11 (`src/signoff/gates/pincap.h`) reads this file: a missing header or run row, a run
row after the header or given twice, a line of other than 7 fields, an edge other than rise and
fall, an n that is not a whole number of at least 2, a number that does not parse (a mean, slew
or load not > 0, a sigma < 0), a (pin, edge) given twice or no rows fail, naming the file and the
line; a `cell`, `corner`, `samples`, `seed` or `sample_set` other than the bench's run record's is
refused, naming the field.

## The independent pin-capacitance command line (`gbw-independent --pin-cap`)
```
gbw-independent --pin-cap --library hd --cell or4_2 --corner tt --samples RUN/samples.tsv
                --run-dir SIGN/pincap --out SIGN/pincap/independent_pincap.tsv --jobs N
               [--pins A,B,C,D] [--output X] [--batch K] [--pdk-root DIR] [--cdl FILE]
               [--liberty FILE] [--ngspice PROGRAM] [--kit-devices]
```
`--pin-cap` selects this mode, which has its own options (`gbw-independent --pin-cap --help` lists
them). Required: `--library`, `--cell`, `--corner`, `--samples`, `--run-dir`, `--out`. `--pins`:
the input pins measured, comma-separated (default every input pin of the cell in the shipped
Liberty's order; a name that is not an input pin, or given twice, fails naming the option);
`--output`: the arcs' output pin (default the cell's only output pin); `--jobs` (parallel `ngspice
-b`, one thread each, 1 to 256, default 1); `--batch` (samples per deck, default all: one deck per
pin). The kit's files, `--cdl`, `--liberty`, `--ngspice` and `--kit-devices` as for the delay
check. Exit status 0 only when every value was measured; 1 for a bad value or input (naming its
option or file) and for a failed run (naming the sample and the pin); 2 for the parser's own
errors. Progress (decks done / total, each deck's samples, pin and seconds) goes to standard
error.

## Copies and arcs (`a<k>r<i>_<j>`)
A run characterizes every shipped timing group of the cell (hd or4_2 at tt: A, B, C, D -> X) in one
deck set per sample. Its arcs are numbered k = 0, 1, ... in the shipped file's order (the run
record's `arcs` and `copies:<arc>` keys give the numbering). An arc is named `<related>><output>`
(`A>X`); where the related pin has several shipped timing groups to the output (hd mux2_1 S, xor2_1
A and B) each is an arc of its own, `<related>><output>.pos` for the positive_unate group and
`.neg` for the negative_unate one (`S>X.pos`, `S>X.neg`). A copy of the cell in a deck is named
by its arc, grid point and input edge: `a<k>r<i>_<j>` sees arc k's related pin rise at slew index i
into load index j of that arc's own grids, `a<k>f<i>_<j>` sees it fall (`a1f3_3`: arc 1, B->X,
related pin falling, slew index 3, load index 3). The deck's names follow the tag: instance
`X<tag>`, output node `out<tag>`, load `Cload<tag>`, stop measurement `stop_<tag>`; the ramps are
`Vin<a<k>><r|f><i>` on node `ina<k><r|f><i>` (one per arc, slew index and edge used). The copies at
slew index 3 and load index 3 of each arc (`a<k>r3_3`, `a<k>f3_3`) drive their related pin through
a zero-volt source `Vpin<tag>` from the ramp's node to node `pin<tag>`; its current
(`vpin<tag>#branch`, positive into the pin) gives the pin capacitance (docs/pincap.md). Each copy's
side inputs are held at its own arc's vector of the output edge the copy makes (the worst vector of
that edge, `vectors.tsv`: an input rise makes the output rise on a positive_unate arc, fall on a
negative_unate one), so the rise and fall copies of one arc may hold different vectors; the other
nodes are shared (supply, ground).

## Worker job (`job.tsv`)
Written by the parent for each deck (each pilot deck in `pilot/a<k>/` or `pilot/a<k>_v<m>/`, each
group deck in `group_<k>/`), read by `gbw worker`. One `key<TAB>value...` line per item: `deck` and `samples`
(paths relative to the job's folder), `corner`, `section`, `temperature_c`, `supply_v`, the corner
probe's expected nominal `probe_nfet_delvto` and `probe_pfet_delvto`, `tstop_ns`,
`thresholds` (nine fractions and the derate), `background`, `steps`
(print step ps, largest step ps, reltol: every transient runs as `tran` at these after
`option reltol`), `autostop` (stop levels of rising and falling outputs, fractions of supply),
one `arc` line per arc of the deck set, in order (`arc<TAB>k<TAB>A>X<TAB>positive_unate<TAB>
n_slews<TAB>n_loads`; every arc of the set, whether or not the deck holds copies of it), one
`stimulus` line per arc and slew index after its arc line (`stimulus<TAB>k<TAB>i<TAB>t1<TAB>t2<TAB>
t3<TAB>t4`, ramp times in ns), one `copy` line per copy in the deck (`a0r3_4`; without copy lines,
every copy of every arc), one `pincap` line per copy whose related pin carries its sense source
(`pincap<TAB>a0r3_3`; the worker integrates that copy's input current over its ramp), one `device`
line per device (name, model, w, l, the kit's threshold shift per unit draw in V).

## Pilot (`pilot/pilot.tsv`)
```
copy	delay_ns	transition_ns	stop_ns	out_start_v	out_end_v	side_inputs
a0r0_0	...	A1=0 S=0
```
Each arc's single deck at each of its candidate side-input vectors (every copy of that arc, both
input edges, the side inputs at that vector): `pilot/a<k>/deck.sp` for an arc with one candidate,
`pilot/a<k>_v<m>/deck.sp` (m = 0, 1, ... in candidate order, `vectors.tsv`) for an arc with
several; each run once nominal (all z = 0), the decks side by side in served workers
(`<deck folder>/worker/`). The worst-vector pick reads every row; the grouping rule starts from the
rows of the deck set's copies together (each copy at the vector its input edge takes;
`docs/grouping.md`): each copy's delay, written transition, the time its output crossed its stop
level, the output's level at the run's first and last time point (the run record's observed sense
of its arc) and the deck's vector. Rows arc by arc, candidate by candidate. A resumed run folder
reads the file back (its decks are the run's); one of the six-column form (without `side_inputs`)
only when every arc has one candidate vector.

## Worst side-input vectors (`vectors.tsv`, `gbw run`, `gbw characterize`, `gbw vectors`)
```
# comment lines
arc	edge	vector	mean_delay_ns	points	chosen
A0>X	rise	A1=0 S=0	0.377122	49	yes
A0>X	rise	A1=1 S=0	0.374399	49	no
A0>X	fall	A1=0 S=0	0.420978	49	no
A0>X	fall	A1=1 S=0	0.441550	49	yes
```
The GuardbandWatch specification, section 5: per arc, OUTPUT edge (`rise`: the cell_rise table and
rise_transition; `fall`: cell_fall) and candidate vector, the mean of the pilot's nominal delays
over the arc's grid points (`points`) of the copies that make that output edge. The candidates of a
group are the sensitizing side-input vectors whose sense (the function with the related pin at 1
against 0) is the group's timing_sense, in binary count over the side inputs in shipped pin order
(the first the most significant), 0 first; one row per candidate also for an arc with one. Per arc
and edge the chosen one (`yes`) has the largest mean as printed (6 decimals of ns); a tie goes to
the first candidate (`bench::worstVector`). Vector text: the side inputs in shipped pin order,
`pin=0|1`, space separated; `none` without side inputs (inv_8). `bench::readVectors` fails, naming
the file and line, on a missing header, a row of other than six fields, an empty arc or vector, an
edge other than rise or fall, `chosen` other than yes or no, a row given twice, an arc and edge
without exactly one chosen row or an arc without both edges. `gbw vectors --cell C [--library
--corner --related --output --workers --run-dir --pdk-root]` runs the preparation, the pilot and the
pick alone (no Monte Carlo) and writes this file, `pilot/pilot.tsv` and the pick's keys of the run
record. The written timing group carries two comments: `side inputs: <v> (the only sensitizing
vector); N samples` or, for a group with several candidates, `side inputs: cell_rise <v>; cell_fall
<v> (per output edge the worst of M sensitizing vectors: ...); N samples`, then `mean nominal delay
(ns) over the 49 grid points of each candidate vector (the pilot): cell_rise <v> <mean>[ (chosen)],
...; cell_fall ...`.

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
margin) and its copies (`a<k>r<i>_<j>`, of any arc: copies of different arcs at a like time scale
share a deck). Every copy of every arc is in exactly one group. The header comment names the
arcs (`a0 = A>X, a1 = B>X, ...`).

## Worker tasks (`tasks.tsv`)
```
job	dir	offset	stride	label
group_4/job.tsv	group_4/worker_0	0	2	group 4.0
```
Paths relative to the run folder; the task runs samples k with k % stride == offset. Read back
when a run folder is resumed.

## Worker results (`group_<k>/worker_<m>/results.tsv`, `timing.tsv`)
`results.tsv`: one row per sample and copy, no header: sample, the copy's tag (`a2f3_3`), `rise` or
`fall` (the output edge), delay_ns, transition_ns, and the input charge in fC of a copy named in
the job's `pincap` lines (the charge its source delivered into the related pin over the input ramp
0-100 %; negative for a falling input), `-` for every other copy. `timing.tsv`: `deck_load<TAB>seconds<TAB>loads<TAB>N`
(N: the session's own load count, 1 for every worker) and one `sample` row per sample with the
seconds of draw application, transient and measurement and the transient's time points.

## Convergence values (`a1.tsv`, `gbw converge`)
```
group	run	copy	quantity	value_ns	reference_ns	tmax_ps	reltol	ref_tmax_ps	ref_reltol
3	nominal	a1r0_6	delay	...	...	2	0.0001	0.5	1e-05
```
One row per group deck, run (`nominal` or `sample K`), copy and quantity (`delay` or
`transition`): the value at the deck's own settings and at the A1 reference.

## Benchmark figures (`bench.tsv`, `gbw bench`)
```
repetition	figure	cpu_s	decks	largest_diff_from_b_ps
1	a	38.3	1	0.12
```
Per repetition, the CPU seconds of one sample by figure a (the single deck of the first arc alone),
b (the group decks of every arc) and c (one `ngspice -b` per grid point, edge and arc), then the
medians and the ratios b/a, b_per_arc/a (b over the arc count, against a) and c/b. The header
comment names the arcs, the sample, `max_groups`, the group count and the figures run
(`--figures`, default `abc`; b always runs, the others are compared with it).

## Sample-set and file hashes (`fnv1a64:`)
`fnv1a64:` and 16 lower-case hex digits: the 64-bit FNV-1a hash (offset basis 0xcbf29ce484222325,
prime 0x100000001b3) of every byte of a file as stored. The sample-set hash is that of the run
folder's `samples.tsv`; the bench (`src/core/hash.h`), the sign-off's record reader
(`src/signoff/record`) and the independent check (`src/signoff/independent`) each compute it with
their own code.

## Run record (`run.tsv`)
Written by the bench into its run folder before anything is simulated, completed after the plan
and the pilot; read by the sign-off (L1-L3 refusals, L4's side inputs, L10, F8sense) and by a
resumed run, which refuses to go on when any setting differs (naming each setting and both
values). Every arc's own settings and observations are keys of their own, `<key>:<arc>`.
```
# comment lines
key	value
cell	sky130_fd_sc_hd__or4_2
library	hd
corner	tt
arcs	A>X B>X C>X D>X                   (every arc of the run, in the order of their copies a0, a1, ...)
samples	100
seed	20261217
sample_set	fnv1a64:...
netlist	sky130_fd_sc_hd__or4_2.sp         (the simulated netlist, relative to the run folder)
netlist_hash	fnv1a64:...
copies:A>X	a0                           (the prefix of the arc's copies)
side_inputs:A>X	B=0 C=0 D=0
shipped_timing_sense:A>X	positive_unate
timing_type:A>X	combinational
slews_ns:A>X	0.01,0.0230506,...
loads_pf:A>X	5e-4,0.00146035,...
vectors:A>X	1                            (the arc's candidate side-input vectors, vectors.tsv)
side_inputs_rise:A>X	B=0 C=0 D=0      (the vector of the cell_rise table: OUTPUT edge)
side_inputs_fall:A>X	B=0 C=0 D=0      (the vector of the cell_fall table)
copies:B>X	a1
...                                          (the same keys per arc; an arc with several
                                              candidate vectors has copies, shipped_timing_sense,
                                              timing_type, slews_ns, loads_pf and vectors here and
                                              its side_inputs, side_inputs_rise, side_inputs_fall
                                              after the pilot, before observed_sense)
pincap_point	slew index 3, load index 3 of each arc; charge over the input ramp 0-100 % / supply
...                                          (every setting that determines the results: the pilot's
                                              steps, the template's hash, the model library and the
                                              shipped Liberty as $PDK_ROOT/... with their hashes, the
                                              thresholds, generator, grouping rule settings)
observed_sense:A>X	positive_unate       (the bench's own nominal pilot of the arc: output edge
                                              against input edge)
observed_sense_evidence:A>X	A>X input rise: output 0.0000 V -> 1.8000 V; input fall: ...
observed_sense_copies:A>X	98 of 98 pilot copies ... show positive_unate; ...
...                                          (the same three keys per arc; then the groups, their
                                              settings and hashes, the written library, and
                                              `pincap` pincap.tsv with `pincap_hash`)
```
`side_inputs:<arc>` is the vector when both output edges take one, else `cell_rise <v>; cell_fall
<v>`. Each key once; a reader fails, naming the file and line, on a missing header, a row of other than
two fields, a repeated key or a missing key it needs. Paths are relative to the run folder or
written as `$PDK_ROOT/...`. The sign-off reads `arcs` (signoff::recordArcs: names
`<related>><output>`, each once) and `observed_sense:<arc>` (signoff::observedSense: one word ending
in `_unate`); the one-arc keys of issue 6 (`arc`, `side_inputs`, `observed_sense A>X ...`) are
neither written nor read: a run folder that holds them is refused on resume (its settings lack
`arcs`), and its record fails F8sense and L1-L3.

## Pin capacitance (`pincap.tsv`)
Written by the bench into its run folder after the workers;
the method is docs/pincap.md.
```
# comment lines (method, point, window; per pin the written values and the shipped ones beside them)
pin	edge	n	mean_pf	sigma_pf	slew_ns	load_pf	side_inputs
A	rise	100	0.00101...	...	0.122474	0.0124574	B=0 C=0 D=0
A	fall	100	...	B=0 C=0 D=0
```
Per input pin a `rise` and a `fall` row (INPUT edges), in the shipped pin order: the sample count,
the mean and the sample standard deviation (n - 1) over the sample set of |charge| / supply in pF,
the point it was measured at (the pin's first arc's slew index 3 and load index 3, in ns and pF)
and the side inputs the copy of that input edge held (its arc's chosen vector of the output edge
the copy makes, `vectors.tsv`; `none` without side inputs). Numbers are written with 17 significant
digits. `bench::readPinCaps` fails, naming the file and line, on a missing header (the header
without `side_inputs` too), a row of other than eight fields, an empty side_inputs, an edge other
than rise or fall, a pin and edge given twice, a pin without both edges or with two sample counts.

## The sign-off's independent runs, one per arc
The sign-off runs `gbw-independent` once per arc of the run record, one after another (each with
`--jobs` the run's worker count), in `signoff/independent/<arc folder>/` (the arc's name with `>`
written `-`: `A-X`, `B-X`, ...), each with its own `points.tsv` (the written group's check points),
`independent.tsv` and `bench_groups.tsv`: the run's `groups.tsv` cut to the groups that hold copies
of that arc, with those copies only, named as gbw-independent reads them (`r<i>_<j>`, `f<i>_<j>`),
under the header `group tmax_ps reltol copies`; it is given as `--bench-groups`. `gbw run` and
`gbw check` take `--independent DIR` to reuse the results of a complete run of the same sample set:
DIR holds `<arc folder>/independent.tsv` and `<arc folder>/points.tsv` per arc (for example that
run's `signoff/independent`).

## Direct path results (`path_direct.tsv`, `gbw-path direct`)
The direct transistor-level Monte Carlo of L12 (`src/signoff/path/README.md` states the method):
comment lines, then `run` rows (`cell`, `path`, `stages`, `corner`, `input_transition_ns`,
`load_pf`, `samples`, `seed`, `sample_set`), then `edge n mean_ns sigma_ns mean_plus_3sigma_ns
nominal_ns` with a `rise` and a `fall` row (output edges). L12 refuses results of another cell,
stage count, corner, transition, load or seed, and fewer than 400 samples.

## Sample file (`tests/cases/f8/*.tsv`, `gbw sample-file`, `gbw sample-check`)
A small file of one arc's measured samples, for the faults that touch only the writer on an arc the
CI run does not characterize (the GuardbandWatch specification, section 13: F8 on a committed small
file of measured samples of a negative-unate arc, run through the writer). `gbw sample-file
--run-dir R --arc A>Y --samples N --out F` writes it from a characterized run folder; `gbw
sample-check --file F --out-dir D --report D/report.tsv` runs it through the bench's own estimates
and writer (the shipped cell's grids and header) and judges the library read back: L9 and F8sense
(the written `timing_sense` against the sense the file's levels show). `#` lines are comments;
every other row starts with its type:
- `run KEY VALUE`: `library`, `cell` (short name), `corner`, `related`, `output`, `arc`
  (`related>output`), `samples`, `seed`, `sample_set` (of the source run), `source`.
- `level TAG OUT_START_V OUT_END_V`: per copy (`r<i>_<j>` related pin rising, `f<i>_<j>` falling)
  the output's level at the first and last point of the source run's nominal pilot.
- `sample K TAG EDGE DELAY_NS TRANSITION_NS`: sample K of the copy, EDGE the output edge the bench
  measured (`rise` or `fall`).
An unknown row type, a row with another field count, a number that does not parse, a run key
missing or given twice, a copy tag that does not parse, a sample outside `samples` or a (sample,
copy) given twice is refused with the file and line.

## Sign-off reports (`report.tsv`, `worst_vector.tsv`) and the library job's files
A report is `#` comment lines, the header `# gate pass item measured limit`, then one row per
verdict: gate (L1 ... L12, F8sense, WV, Yosys, ...), `PASS` or `FAIL`, the item judged (for the
arc gates `<full cell name> <arc> <corner> <table> <point>`, the arc `A>X`, or `S>X.pos` /
`S>X.neg` for a related pin with two groups), the measured value and the limit. `gbw run` writes
one per cell (`--report`); `gbw vectors --check` writes `worst_vector.tsv` (gate WV, one row per
arc with several candidates and output edge). `gbw library` writes, in its run folder:
- `<cell>/`: each cell's whole run folder and its own `report.tsv`;
- `sky130_fd_sc_<library>__<corner>.lib`: the cells that passed every gate;
- `report.tsv`: the comment lines `# library: <file>`, `# library_hash: fnv1a64:<16 hex>` (of the
  library file's bytes), the run, the cells written and left out and what was not run, then the
  verdicts of the written cells and of the library (L5 over every written arc, Yosys reading and
  mapping, L12's second path where its cells are written);
- `left_out.tsv`: `cell gate item measured limit`, the failed verdicts of every cell left out.
`tests/library` reads a committed library with its report: the hash must be the library's, every
row must pass and parse, and every timing group of every cell must have L1, L2 and L3 rows.
