# GuardbandWatch

Statistical timing of sky130 standard cells, characterized with ngspice: Liberty with NLDM means
and LVF `ocv_sigma_*` tables that OpenSTA and Yosys read, checked against an independent batch
ngspice Monte Carlo and against the kit's shipped tables. The authority is the GuardbandWatch
specification (shared folder, `spec/`).

This release is the spine: `sky130_fd_sc_hd__or4_2`, arc A→X, both edges, corner tt, the shipped
7×7 grid, 100 samples of a fixed seed, with the grid-point copies spread over group decks by time
scale (`docs/grouping.md`). Everything else of the specification is listed, with its reason, in
`unmet.tsv`.

## On a fresh machine
The kit is found through `$PDK_ROOT` (the folder holding `sky130A`); ngspice with libngspice,
OpenSTA (`sta`), Yosys, Magic and netgen must be on the machine. The scripts install the Debian
packages the build needs (as root) and stop with a clear message when a tool is missing.

Main job on its embedded default (hd or4_2 A→X at tt; writes `run/main/`):

    ./main.sh

Tests (builds, then runs every test, the CI run of the spine and the fixed faults included):

    ./test.sh

`.ci/run` runs `./test.sh`, checks that `tests/fixtures/limits.tsv` equals the specification's
`limits.tsv`, and prints `unmet.tsv`.

The benchmark of the cost per sample (not a test; it prints figures and gates nothing): the
CPU seconds of one sample by (a) the spine's single deck, (b) the group decks and (c) one
`ngspice -b` per grid point and edge, three repetitions side by side, medians and ratios:

    build/bin/gbw bench --run-dir run/bench --repeats 3 --workers 4

## What a run does
1. **kit** (`src/kit`): finds the kit, converts the cell's CDL into SPICE (each `m=N` unfolds into N
   devices; `w l sa sb sd` kept), holds the corner table.
2. **decks** (`src/decks`): the SPICE deck template `arc_deck.sp.tmpl` renders a deck of grid-point
   copies (one per grid point and input edge), each copy ending the run at its output's stop level
   (`.option autostop`). The grouping rule (`groups.h`, run by `src/bench/plan.cpp`) spreads the
   copies over group decks by time scale from a nominal pilot run and picks each deck's largest
   step and reltol against its own A1 reference (`docs/grouping.md`).
3. **stats** (`src/stats`): the sample set (`std::mt19937_64`, Box–Muller, fixed seed) written to
   the run folder; the kit's own mismatch expression read from its model files.
4. **spice** (`src/spice`): one libngspice session per worker process (all callbacks registered;
   transients run in the background thread with `bg_tran`), one group deck loaded once per worker
   at the corner's nominal section, the corner probe, then per sample an `alter` of every device's
   `delvto` in every copy of the deck and one transient. Workers ending on a controlled exit are
   replaced. `gbw worker --serve` runs a loaded deck on command (the pilot, A1, the benchmark).
5. **measure** (`src/measure`): delay and transition per the shipped thresholds and derate.
6. **liberty** (`src/liberty`): flex/bison reader, typed model, writer.
7. **signoff** (`src/signoff`): L9 header match, OpenSTA with POCV (L4), Yosys, Magic + netgen LVS
   (L10), the independent `ngspice -b` check (`gbw-independent`, separate code) for L1–L3, and L5
   against the shipped tables.

`gbw --help` lists the options. File formats between the parts: `docs/formats.md`. Performance
record: `docs/performance.md`. A written library sample: `results/`.
