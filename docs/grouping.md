# Group decks: why a sample is several decks, and the grouping rule

## Why several decks
The GuardbandWatch specification, section 4, asks that the kit's statistics are drawn once per
sample and shared by every grid point, and that the models are parsed once per worker and deck.
The spine did this with one deck holding every grid-point copy of the arc (98 copies of hd or4_2
for A→X: 7 slews × 7 loads × 2 input edges). The copies of one deck share one time axis: ngspice
evaluates every copy at every time point that any copy needs, so the fastest output edge (about
14 ps at the lightest load) sets the step for all, and the slowest tail (the 1.5 ns input slew into
the heaviest load, ending near 3.9 ns) sets the length for all. Device evaluation dominates the
cost, so most of the single deck's work went into copies that needed neither the fine step nor the
long run.

So the bench spreads the copies over a few decks grouped by time scale (section 4: "the grid
points are spread over a few decks grouped by time scale because the copies of one deck share one
time axis"). Since issue 7 the copies are those of every arc of the cell (hd or4_2: A, B, C, D -> X,
4 x 98 copies, named `a<k>r<i>_<j>`, docs/formats.md, "Copies and arcs"): one deck set per sample
holds every grid point of every arc, and copies of different arcs that need a like time scale
share a group deck. A sample is still one draw of z per device: each worker applies the same row
of the sample set, through the kit's expression, to every copy of every arc in its deck, and every
group deck runs every sample. The test `SharedDraw.EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw`
reads every copy's threshold shift back from three group decks holding the copies of all four arcs
and finds one value per device and sample. Each worker process loads one deck, once, and runs all its samples on it (its session
counts its loads; the gate `signoff::gateDeckLoads` stops the characterization when a worker counted other than one load, or when no worker left a load record). One deck per
ngspice instance: loading further decks into one session made each load slower (tool facts).

Measured side by side (`gbw bench`, 2026-12-17, sample 0 of seed 20261217, three repetitions;
`docs/performance.md`): one sample of A>X alone cost a median 52.98 s of CPU in the single deck and
5.58 s in the 16 group decks, 9.5 times less, with every delay and transition of the two within
0.028 ps. The four arcs in 32 group decks: below, "How many groups".

## The grouping rule
The rule is derived per cell and corner by the bench itself, over every copy of every arc
(`src/decks/groups.h`, `src/bench/plan.cpp`, where the work is planned in one place: the cell's
arcs with their side-input vectors, `bench::planArcs`, then their copies, then the group decks);
nothing in it is typed in for one cell. Every run folder holds its result in `groups.tsv`
(format: `docs/formats.md`).

1. **Pilot.** Each arc's single deck (every copy of that arc; largest step 4 ps, reltol 1e-4, fast
   input ramps in 8 pieces) runs once with every device at z = 0, the arcs' decks side by side.
   For each copy it gives the output transition (the time between the slew thresholds) and the time
   its output crosses its stop level (the last slew threshold plus half of what is left to the
   rail: 90 % of the supply for a rising output, 10 % for a falling one, with 20/80 % thresholds).
   `pilot/pilot.tsv` holds the figures of every arc. One deck per arc, not one of all 392 copies:
   a deck's load time and memory grow with its copies (tool facts), and the pilot needs no shared
   draw. An arc with several candidate side-input vectors (a `when`-less group whose related pin
   several vectors sensitize) has one pilot deck per candidate (`pilot/a<k>_v<m>`); the worst
   vector per output edge is chosen from them (`docs/vectors.md`) and the clusters take the chosen
   vector's copies.
2. **Clusters.** The copies of every arc together, sorted by output transition (ties by arc, then
   grid point), are cut into at most `--max-groups` runs of neighbours (default 32 since issue 7,
   below), chosen by dynamic programming to minimize the estimated cost
   Σ copies × (latest stop time − ramp start) / (fastest output transition) over the groups: a
   deck's time points grow with its length and with the fineness its fastest edge needs, and every
   copy in it is evaluated at each. The programme carries each group's latest stop along as it
   widens the group, so it costs groups × copies² steps (about 4.9 million at 32 groups and 392
   copies).
3. **Settings.** Each group deck takes one entry of a step ladder: largest steps 8, 6, 4, 3, 2,
   1.5, 1, 0.75, 0.5, 0.35 and 0.25 ps, each at reltol 1e-4 and then at 1e-5, from the coarsest to
   the finest. An entry passes when the group's nominal run at it differs from the same deck's run
   at its A1 reference (a quarter of the largest step, a tenth of reltol: section 5) by at most
   0.025 ps, half of A1, on every delay and transition of the group; the other half is left for
   the edges of a Monte-Carlo sample, which move a little. The search starts at the first entry
   whose largest step is at most a tenth of the group's fastest output transition; if that passes,
   coarser entries are tried while they pass, else finer ones until one passes. A group that no
   entry resolves stops the run with an error.
4. **Ends.** Each copy carries `.meas tran stop_<copy> when v(out<copy>)=<stop level>` and the deck
   `.option autostop`: ngspice ends each run at the last stop-level crossing of that very run, so a
   slower Monte-Carlo sample runs longer and nothing is cut off. The deck's stop time (twice the
   pilot's latest crossing after the ramp start, plus 1 ns) only bounds it; a copy that has not
   crossed by then is a failed measurement naming its sample and grid point. Its measurement
   requires the output past the stop level at the end of the run.

The ladder and the start ratio are the project's settings; A1 checks their outcome on every CI run:
`gbw converge` runs every group deck of the CI run at its own settings and at the reference, for
the nominal draws and for sample 0, and `mainjob.convergence` judges every value against 0.05 ps.

## How many groups
With four arcs the copies are four times as many (392 for hd or4_2 at tt), while the spread of
their time scales is much the same as one arc's: the group count sets how finely that spread is
cut. More groups cut it finer (less work per sample) but cost a deck load each per worker task
(about 7 s of CPU per load of a 10-30 copy deck) and a step search each in the plan. Measured
with `gbw bench --figures ab --repeats 3 --workers 3 --max-groups N` (sample 0 of seed 20261217,
2026-12-17, three runs one after another on a shared machine whose speed moved by up to 1.4x
between them; figure (a), the first arc's single deck, ran beside (b) in each as a yardstick):

| max_groups | (b) median CPU s per sample, 4 arcs | (a) median, A>X alone | (b)/(a) | plan wall s |
|---|---|---|---|---|
| 16 | 20.09 | 42.53 | 0.472 | 272 |
| 32 | 16.23 | 38.69 | 0.419 | 192 |
| 48 | 18.00 | 52.09 | 0.346 | 213 |

Counting the loads over a 100-sample run (16, 32 or 48 loads of about 7 s: 1.1, 2.2 and 3.4 s per
sample), 32 groups cost least (about 18.4 s per sample against 21.2 s and 21.4 s by the absolute
medians); 48 is cheaper per sample by the ratio to (a) but pays its extra loads at 100 samples.
The figures are single runs on a machine of varying speed, so the choice is one of 32 against 16
by about 15 %, not a fine optimum; `--max-groups` is recorded in the run record and changes
nothing else. The default is 32 since issue 7 (16 before, for one arc of 98 copies). Per arc the
group decks cost 4.1 s of CPU per sample against 38.7 s of the spine's single deck of one arc in
the same run (9.5 times less); four arcs in one deck set cost 0.42 of one arc's single deck.

## Work split
Each group deck's expected cost (the time points of its nominal run at its setting × its copies)
sets how its samples are split: a deck whose cost is above the total over the worker count is split
into chunks of samples (k mod n), so no worker process carries much more than its share; the
dearest chunks start first. The split is written to `tasks.tsv` and read back when a run folder is
resumed, so a resumed run simulates nothing twice whatever its worker count.
