# Input pin capacitance: the bench's measurement

The GuardbandWatch specification, section 5, asks that `capacitance`, `rise_capacitance` and
`fall_capacitance` of every input pin be characterized from the project's own runs (mean of the
sample set), never copied; section 12 needs them for the timed paths of L12, and L11 holds them
against an independent run. The method is the same for the bench and the independent check
(`gbw-independent --pin-cap`, which measures the same charge in its own deck with ngspice's own
`.meas tran ... INTEG`); this page says how the bench carries it out.

## What is measured
For each input pin P of the cell (hd or4_2: A, B, C, D) the bench uses the arc P -> output with
its side inputs (or4: the other inputs low), at that arc's grid point slew index 3, load index 3
(hd or4_2 at tt: slew 0.122474 ns, load 0.0124574 pF). The input is the characterization's own
ideal linear ramp, 0-100 % time = slew x derate / (upper - lower slew threshold), 0.204 ns here;
a rising ramp gives `rise_capacitance`, a falling one `fall_capacitance`.

Per sample, with every device at its draw of the sample set (the same draw as every other copy of
the sample, section 4), the charge Q the input source delivers into P from the ramp's start to its
end (0-100 %) is divided by the supply: C = |Q| / V. A falling input draws charge out of the pin
(Q < 0); its magnitude is used. Over the sample set the mean is written and, in `pincap.tsv`, the
sample standard deviation (n - 1) beside it. `capacitance` = (`rise_capacitance` +
`fall_capacitance`) / 2.

The window is the ramp alone: the charge the pin takes after the ramp has ended (the gate's
Miller charge while the output moves later) is not in it. It is the same definition on both sides
of L11; it is not the definition the shipped library was made with (which is not published), so
the shipped values are reported beside the bench's and not gated.

## How the bench measures it
- **Decks.** The copies at slew index 3, load index 3 of every arc (`a<k>r3_3` and `a<k>f3_3`,
  docs/formats.md, "Copies and arcs") drive their related pin through a zero-volt source
  `Vpin<tag>` from the arc's ramp node to the copy's pin node, and the deck saves its current
  (`.save i(vpin<tag>)`). The copy is otherwise the characterization's copy of that grid point: its
  delay and transition go into the tables as every other copy's. No extra deck and no extra run:
  the eight copies sit in the group decks the grouping rule put them in and run with every sample.
- **Worker.** The job names these copies in `pincap` lines. After each transient the worker
  integrates the source's current (positive into the pin) over [ramp start, ramp end] of that
  copy's own ramp with the trapezoidal rule on the simulator's own time points, each window edge
  placed by linear interpolation inside its interval (`measure::integrate`, src/measure/charge.h);
  the ramp's corners are breakpoints of the source, so ngspice puts time points on them. A window
  that reaches outside the run, a missing current vector or a value that is not finite fails the
  sample naming it, never a default. The charge goes into the worker's `results.tsv` (fC, last
  column).
- **Aggregation.** `bench::pinCaps` takes, per input pin, the first arc whose related pin it is,
  converts each sample's charge to |Q| / V in pF (`measure::capacitancePf`), requires every sample
  of both edges, and takes the mean and sample standard deviation. `pincap.tsv` in the run folder
  holds them (docs/formats.md, "Pin capacitance"), with the written and the shipped values in its
  comment lines; the run prints the same lines.
- **Writing.** `bench::buildLibrary` writes the three attributes on each input pin in the written
  library's own `capacitive_load_unit` (its factor read by `liberty::readUnits`: pF for hd, so a
  value in pF is written as it is; a library in fF would get 1000 times the number).

## Tests
`InputCharge.*` (tests/bench/test_measure.cpp): a piecewise-linear current of known charge, window
edges inside intervals, additivity, a falling edge's negative charge and its capacitance, the
errors. `WorkerBench.InputChargeOfThePinCapacitanceCopies` (tests/spice/test_worker.cpp): on the
small BSIM4 inverter job, charges on exactly the copies named `pincap`, positive for a rising and
negative for a falling input, and a 10 fF capacitor added on the pin adding 18 fC (1.8 V x 10 fF)
to each edge within 1 %; the other copies' delays are those of the deck without the sources to
0.01 ps. `Aggregate.*`, `WrittenPinCap.*` and `PinCapFile.*` (tests/bench/test_pincap.cpp): the
per-pin means from made-up results in both orders, rise and fall on unequal values, a missing or
repeated sample, the written attributes read back in pF and in fF, and the file.

## Figures
hd or4_2 at tt, seed 20261217: see the final report of issue 7's `arcs` branch and
docs/performance.md (the lead's record) for the 100-sample values beside the shipped ones.
