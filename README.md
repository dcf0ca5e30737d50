# GuardbandWatch

Statistical timing of sky130 standard cells, characterized with ngspice: Liberty with NLDM means
and LVF `ocv_sigma_*` tables that OpenSTA and Yosys read, checked against an independent batch
ngspice Monte Carlo and against the kit's shipped tables. The authority is the GuardbandWatch
specification (shared folder, `spec/`).

This release writes the hd library at tt of the read-port set: `or4_2`, `nor4_2`, `mux2_1`,
`a211oi_1`, `xor2_1` and `inv_8` (the specification's section 2 without `ebufn_2`), every shipped
timing group of each (a related pin with two groups, mux2 S and xor2 A and B, gets both, each
with its own side-input vector; a group with several sensitizing vectors takes the worst one per
edge from nominal runs), input pin capacitance, the shipped 7×7 grids, 100 samples of a fixed
seed, with the grid-point copies spread over group decks by time scale (`docs/grouping.md`). A
cell that misses a gate is left out of the written library whole and listed in `unmet.tsv` with
its error: the committed library (`results/`, main job of 2026-12-18) holds `or4_2` and `mux2_1`;
`nor4_2`, `inv_8`, `a211oi_1` and `xor2_1` miss L1/L2 at off-grid points (inv_8 also L3 on a
0.009 ps sigma) and are left out. Everything else of the specification is listed, with its
reason, in `unmet.tsv`.

## On a fresh machine
The kit is found through `$PDK_ROOT` (the folder holding `sky130A`); ngspice with libngspice,
OpenSTA (`sta`), Yosys, Magic and netgen must be on the machine. The scripts install the Debian
packages the build needs (as root; among them `libcli11-dev` for the command line) and stop with
a clear message when a tool is missing.

Main job on its embedded default (`gbw library`: the six hd cells at tt, each characterized and
signed off in `run/main/<cell>/`, the library of the cells that pass every gate in
`run/main/sky130_fd_sc_hd__tt_025C_1v80.lib`, its own gates and its report `run/main/report.tsv`
with the library's hash):

    ./main.sh

Tests (builds, then runs every test, the CI run of hd or4_2 at tt and the fixed faults included; then
the tests that stand on the list of unmet figures, label `listed_miss`, whose failures are printed
and must each have their row in `unmet.tsv`):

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
   step and reltol against its own A1 reference (`docs/grouping.md`). The stop time of a deck lies
   beyond the latest (largest) ramp end of its copies. Every shipped timing group is an arc; a
   `when`-less group with several sensitizing side-input vectors runs each in the pilot and takes
   the worst per output edge (`docs/vectors.md`).
3. **stats** (`src/stats`): the sample set (`std::mt19937_64`, Box–Muller, fixed seed) written to
   the run folder; the kit's own mismatch expression read from its model files.
4. **spice** (`src/spice`): one libngspice session per worker process (all callbacks registered;
   transients run in the background thread with `bg_tran`; the wait for that thread is bounded by
   a count of accepted time points, `spice/bgwait.h`), one group deck loaded once per worker
   at the corner's nominal section, the corner probe, then per sample an `alter` of every device's
   `delvto` in every copy of the deck and one transient. Workers ending on a controlled exit are
   replaced. `gbw worker --serve` runs a loaded deck on command (the pilot, A1, the benchmark).
5. **measure** (`src/measure`): delay and transition per the shipped thresholds and derate.
6. **liberty** (`src/liberty`): flex/bison reader, typed model, writer.
7. **signoff** (`src/signoff`): L9 header match (templates included), OpenSTA with POCV (L4), Yosys,
   Magic + netgen LVS of the netlist the bench simulated (L10), the independent `ngspice -b` check
   for L1–L3 (`gbw-independent`: its own CDL conversion, side inputs, thresholds and settings, each
   at most half the bench's; its results name their run and are refused for another), L5 against
   the shipped tables, F8sense (the written sense against the bench's own simulation), WV (the
   worst-vector check against the independent program's own nominal runs of every candidate
   vector), L11 (pin capacitance against `gbw-independent --pin-cap`) and, for hd or4_2, L12 (the
   three-or4_2 path in OpenSTA against `gbw-path direct`). Every table is read by its own template
   and units.
8. **library job** (`src/bench/library.cpp`, `gbw library`): the steps above per cell in
   `<run>/<cell>/`; the cells that pass every gate merged into one library; its own gates: L5 over
   every written arc, L12's second path (inv_8 → nor4_2 → mux2_1 A0 → xor2_1, where all four are
   written) and Yosys (reading, areas and the mapping of section 12); `report.tsv` with every
   verdict of the written cells and the library's hash (`# library_hash:`), `left_out.tsv` with the
   failed verdicts of each cell left out. `tests/library` fails when a committed library and its
   report disagree.

## The command line
`gbw` takes a subcommand: `library` (the main job over a cell set, `./main.sh`), `run`
(characterize one cell and sign it off; the default when none is given, so `gbw` alone runs hd
or4_2 at tt, the CI run's cell), `characterize`, `check`, `vectors` (the worst-vector pick alone;
`--check` adds gate WV), `sample-file` and `sample-check` (a small file of one arc's measured
samples, run through the writer: F8 on hd nor4_2), `converge`, `bench` and `worker` (started by the
main job). Options are parsed with CLI11 (Debian `libcli11-dev`,
installed by `scripts/setup.sh`); `gbw --help` lists the subcommands and `gbw run --help` (or any
other subcommand's `--help`) its options with their defaults. A bad value is refused with a
non-zero exit status and a message naming the option, for example
`--samples: -5 is below the least value 2` or `--samples: 'abc' is not a whole number`
(`tests/repo/cli.sh`, ctest label `cli`).

## The run record
Every run folder holds `run.tsv` (`key<TAB>value` rows after `#` comments): what the run was made
from (cell, library, corner, arc, samples, seed, `sample_set` = FNV-1a 64 of `samples.tsv`'s bytes,
the simulated netlist's file name and hash, side inputs, the pilot's and the groups' settings, the
deck template's hash, the model library as `$PDK_ROOT/...`, the shipped Liberty, thresholds, grids,
the step ladder and the A1 ratios) and `observed_sense`, the sense the bench's own nominal pilot
run shows (each copy's output level at the run's first and last time point, against its input
edge), with its evidence. The settings are written before anything is simulated. A run folder is
resumed (its `groups.tsv`, `tasks.tsv` and worker results reused) only with the same settings: a
run with any other setting is refused, naming each setting and both values. The written library's
header names the sample-set hash and says which arcs and attributes the cell still lacks.

Paths written into files that may be committed (the library header, `left_out.tsv`, the run
record) are relative to the run folder or the repository, or written as `$PDK_ROOT/...`
(`src/core/paths.h`); `tests/repo` (ctest label `repo`) fails when a committed file holds a path
of the machine (the source tree's, the build folder's, `$PDK_ROOT`'s or `$HOME`'s value, or one in
`/tmp` or `/work`).

File formats between the parts: `docs/formats.md`. Performance record: `docs/performance.md`. A
written library sample: `results/`.
