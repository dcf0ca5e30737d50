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

So the bench spreads the copies of an arc over a few decks grouped by time scale (section 4: "the
grid points are spread over a few decks grouped by time scale because the copies of one deck share
one time axis"). A sample is still one draw of z per device: each worker applies the same row of
the sample set, through the kit's expression, to every copy of its deck, and every group deck of
the arc runs every sample. The test `SharedDraw.EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw`
reads every copy's threshold shift back from three group decks and finds one value per device and
sample. Each worker process loads one deck, once, and runs all its samples on it (its session
counts its loads; the gate `signoff::gateDeckLoads` stops the characterization when a worker counted other than one load, or when no worker left a load record). One deck per
ngspice instance: loading further decks into one session made each load slower (tool facts).

Measured side by side (`gbw bench`, 2026-12-17, sample 0 of seed 20261217, three repetitions;
`docs/performance.md`): one sample cost a median 52.98 s of CPU in the single deck and 5.58 s in
the 16 group decks, 9.5 times less, with every delay and transition of the two within 0.028 ps.

## The grouping rule
The rule is derived per arc and corner by the bench itself (`src/decks/groups.h`,
`src/bench/plan.cpp`); nothing in it is typed in for one cell. Every run folder holds its result in
`groups.tsv` (format: `docs/formats.md`).

1. **Pilot.** The arc's single deck (every copy; largest step 4 ps, reltol 1e-4, fast input ramps
   in 8 pieces) runs once with every device at z = 0. For each copy it gives the output transition
   (the time between the slew thresholds) and the time its output crosses its stop level (the last
   slew threshold plus half of what is left to the rail: 90 % of the supply for a rising output,
   10 % for a falling one, with 20/80 % thresholds). `pilot/pilot.tsv` holds the figures.
2. **Clusters.** The copies, sorted by output transition, are cut into at most 16 runs of
   neighbours (`--max-groups`), chosen by dynamic programming to minimize the estimated cost
   Σ copies × (latest stop time − ramp start) / (fastest output transition) over the groups: a
   deck's time points grow with its length and with the fineness its fastest edge needs, and every
   copy in it is evaluated at each.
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

## Work split
Each group deck's expected cost (the time points of its nominal run at its setting × its copies)
sets how its samples are split: a deck whose cost is above the total over the worker count is split
into chunks of samples (k mod n), so no worker process carries much more than its share; the
dearest chunks start first. The split is written to `tasks.tsv` and read back when a run folder is
resumed, so a resumed run simulates nothing twice whatever its worker count.
