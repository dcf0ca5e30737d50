// The independent Monte Carlo check of the GuardbandWatch specification, section 7: a separate
// batch-mode ngspice run (`ngspice -b`) of decks written here, loading the kit's full combined
// library at the corner's nominal section. The sample set is applied by ngspice itself: run-time
// copies of the kit's device subcircuits take the mismatch draw as a subcircuit parameter `mmz`
// in place of `MC_MM_SWITCH*AGAUSS(0,1.0,1)`, so ngspice evaluates the kit's own mismatch
// expression at each device's z. Delays and transitions come from ngspice's own `.meas tran`.
// It shares nothing with the bench: it converts the kit's CDL itself (cdl.h), reads the shipped
// Liberty's thresholds, derate, units, `function` and `when` with its own scanner and chooses the
// side inputs and the sense itself (liberty_scan.h), finds the kit itself (kit_files.h) and runs at
// its own time steps, finer than the bench's. This code links only gbw_core, zlib (to read the
// gzip Liberty of hdll) and the standard library (main.cpp adds CLI11): nothing of the bench.
#pragma once
#include <sys/types.h>

#include <array>
#include <chrono>
#include <cstddef>
#include <functional>
#include <cstdint>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "signoff/independent/kit_files.h"

namespace gbw::independent {

// The two device subcircuits of the kit that the cells use, and the names of their run-time
// copies.
inline const char* kNfet = "sky130_fd_pr__nfet_01v8";
inline const char* kPfetHvt = "sky130_fd_pr__pfet_01v8_hvt";
inline const char* kNfetCopy = "indep_nfet_01v8";
inline const char* kPfetHvtCopy = "indep_pfet_01v8_hvt";
// The mismatch term of the kit's device subcircuits that the copies replace by `mmz`.
inline const char* kMismatchTerm = "MC_MM_SWITCH*AGAUSS(0,1.0,1)";

// ---- Inputs (formats of "Files that pass between the parts of GuardbandWatch") ----------------

struct CellDevice {
  std::string name;   // "XMMN0", "XMMIN4_1"
  std::string cdl_name;  // the CDL line's device name, "MMIN4"
  std::string model;  // kNfet or kPfetHvt
  std::string d, g, s, b;
  std::vector<std::pair<std::string, std::string>> params;  // w, l, sa, sb, sd as written
};

struct CellNetlist {
  std::string name;
  std::vector<std::string> ports;
  std::vector<CellDevice> devices;
};

struct SampleSet {
  std::vector<std::string> devices;      // column names after `sample`
  std::vector<std::string> ids;          // first column of each row
  std::vector<std::vector<double>> z;    // z[sample][device column]
  // The seed of the comment line `# generator: ..., seed N` (the digits N), "" when there is no
  // such line; a generator line whose seed is not a whole number throws.
  std::string seed;
};
SampleSet parseSamples(const std::string& text, const std::string& source);

// 64-bit FNV-1a (offset basis 0xcbf29ce484222325, prime 0x100000001b3) over every byte of
// `bytes`, written "fnv1a64:" and 16 lower-case hex digits (the sample-set hash of
// docs/formats.md, "Sample-set and file hashes").
std::string fnv1a64(const std::string& bytes);

struct Point {
  std::string name, kind;
  // Grid indexes of a grid point (optional columns i and j; "-" for an off-grid point), -1 when
  // not given.
  int i = -1, j = -1;
  double slew_ns = 0, load_pf = 0;
};
std::vector<Point> parsePoints(const std::string& text, const std::string& source);

// ---- Device copies -----------------------------------------------------------------------------

// The text of a copy of the kit's subcircuit `kit_name` out of models_fet.spice under `copy_name`,
// with `mmz=0` added to its `.subckt` line and the (single, uncommented) mismatch term replaced
// by `mmz`; every other line unchanged. Throws when the subcircuit or the term is not found
// exactly once.
std::string makeDeviceCopy(const std::string& models_fet_text, const std::string& kit_name,
                           const std::string& copy_name);

// ---- Decks -------------------------------------------------------------------------------------

enum class Sense { positive_unate, negative_unate };
Sense parseSense(const std::string& s);

enum class Table { cell_rise, cell_fall, rise_transition, fall_transition };
const char* tableName(Table t);

// The related pin's (input's) edge of an instance. The run writes one deck per input edge: the
// rise deck of a point holds its instances of a rising input, the fall deck those of a falling
// input, each with its own time step and stop time (the two output edges of a cell differ in
// speed: hd or4_2 A->X at slew 0.01 ns, load 0.0005 pF: rising output 14 ps, falling 66 ps).
enum class Edge { rise, fall };
const char* edgeName(Edge e);  // "rise", "fall"
// The tables measured on an instance of input edge `e`: its delay and its output transition.
Table delayTableOf(Edge e, Sense s);
Table transitionTableOf(Edge e, Sense s);

// The shipped Liberty's thresholds of one edge, as fractions of the supply: a rising edge uses the
// *_rise thresholds, a falling edge the *_fall ones (input_threshold_pct_*: the input's delay
// crossing; output_threshold_pct_*: the output's; slew_lower/upper_threshold_pct_*: the slew of
// the input ramp of that edge and of the output transition of that edge).
struct EdgeThresholds {
  double input = 0.5, output = 0.5, slew_lower = 0.2, slew_upper = 0.8;
};
struct Thresholds {
  EdgeThresholds rise, fall;
  const EdgeThresholds& of(bool rising) const { return rising ? rise : fall; }
};

struct DeckOptions {
  std::string model_lib;  // the kit's combined sky130.lib.spice
  std::string section;    // nominal section ("tt", "ss", "ff")
  double temp_c = 25, vdd = 1.8;
  std::string related, output;
  Sense sense = Sense::positive_unate;
  std::vector<std::pair<std::string, int>> ties;  // pin, 0 or 1
  // The side inputs of the instances of a falling input where they differ from those of a rising
  // input (then `ties`): an arc whose two output edges run at different vectors (--side-rise,
  // --side-fall). Not set: `ties` on both input edges.
  bool split_ties = false;
  std::vector<std::pair<std::string, int>> fall_ties;
  const std::vector<std::pair<std::string, int>>& tiesOf(Edge input) const {
    return split_ties && input == Edge::fall ? fall_ties : ties;
  }
  std::vector<std::string> power, ground;
  Thresholds thresholds;
  double derate = 1.0;
  std::string nfet_copy_path, pfet_copy_path;  // included after the library
  // Test of the copies: the cell's devices keep the kit's names and get no `mmz` (the z of the
  // sample set are ignored).
  bool kit_devices = false;
  double tstop_ns = 0;  // 0: derived from the points (see deckStopTimeNs)
};

// Time of the input's ramp from 0 % to 100 % of the supply: slew × derate / (upper − lower).
double rampTimeNs(double slew_ns, double derate, double lower, double upper);
// Start of every input ramp.
inline constexpr double kRampStartNs = 0.1;
// Margin of the stop time after the end of the input ramp: kStopMarginNs + kStopMarginNsPerPf ×
// load.
inline constexpr double kStopMarginNs = 3.0;
inline constexpr double kStopMarginNsPerPf = 15.0;
// Stop time of a deck holding `points`: ramp start + the longest ramp + 3 ns + 15 ns/pF × the
// largest load (the --tstop-ns value of `o` instead when it is > 0), the ramp of a point being the
// longer of its rising ramp (rise slew thresholds) and its falling ramp (fall ones); the longest
// ramp and the largest load may come from different points. For a deck of one point, the ramp and
// the load of that point.
double deckStopTimeNs(const std::vector<Point>& points, const DeckOptions& o);

// How a run sets the stop time of its decks when none is given (--tstop-ns):
//  pilot (default): a pilot deck of the devices at z = 0, one instance per point and edge, runs
//    first with the explicit stop time (deckStopTimeNs of all points); each point's rise deck
//    then stops at pilotStopTimeNs of the pilot's last output crossing of the point's rising-input
//    instance, its fall deck at that of its falling-input instance;
//  formula: each deck stops at deckStopTimeNs of its own points.
// The stop time only ends the run: ngspice's time points up to it do not depend on it, and the
// measured values were the same to the last printed digit with stop times of 3.3 and 10.3 ns.
enum class StopRule { pilot, formula };
StopRule parseStopRule(const std::string& s);
// Stop time after the pilot's last output crossing t at a point (ns): t + kPilotMarginFactor ×
// (t − ramp start) + kPilotMarginNs. On hd or4_2 at tt (12 points, 100 samples) the latest
// crossing of any sample was at most 6.5 % of (t − ramp start) after the pilot's.
inline constexpr double kPilotMarginFactor = 0.5;
inline constexpr double kPilotMarginNs = 0.2;
double pilotStopTimeNs(double crossing_ns);

// ---- Time step and tolerance ------------------------------------------------------------------

// The independent check's own rule for the largest internal time step and reltol of its decks,
// set per check point and input edge from its own pilot (stop rule `pilot`): the pilot's `.meas`
// of the output transition of the point's instance of that input edge (between the slew
// thresholds as ngspice measures it, not divided by the derate), t:
//   largest step = clamp(t / kEdgeOverStep, kStepMinPs, kStepMaxPs), reltol kStepReltol,
// t / kEdgeOverStep rounded down to a whole kStepResolutionPs first (at most 1 fs finer than the
// rule, never coarser; the decks, steps.tsv and the check then carry the same short number).
// The check against the bench (--bench-groups; docs/formats.md, "Independent time steps") asks, per point and input edge, for a largest step and a reltol each at
// most half of the smallest among the bench's group decks holding a copy behind the point. The
// bench's steps come from a ladder of 8 ... 0.25 ps, its reltol is 1e-4 or 1e-5. On hd or4_2 A->X
// at tt (the CI run folder of 2026-12-17, seed 20261217) the bench's smallest steps behind the
// check points were 1.5 ps (g0_0 and g1_1 rise: copies r0_0, r1_1, output transitions 14.3 and
// 18.6 ps) and 2 ps (g2_2, g6_0 and o1 rise: output transitions 30.6, 41.0 and 43.7 ps), every
// reltol 1e-4. The former rule (clamp(t / 25, 0.25 ps, 2 ps), reltol 1e-5) fails "at most half" at
// g2_2, g6_0 and o1 rise (1.22, 1.64 and 1.75 ps against 1 ps). This rule (t / 50, at most 0.75 ps,
// reltol 5e-6) passes every point and edge there, the closest g6_0 and o1 rise at 0.75 ps against
// 1 ps and g1_1 rise at 0.371 ps against 0.75 ps; 5e-6 is half of the bench's smallest reltol on
// its ladder (1e-5).
// Cost of the whole check, measured (CPU s = user + sys by /usr/bin/time; the machine was shared
// with other runs, whose load changed between the runs): hd or4_2 A->X at tt on the CI run
// folder's samples.tsv (100 samples, seed 20261217) and groups.tsv of 2026-12-17, the 12 check
// points of tests/cases/independent/or4_2_tt_signoff_points.tsv, --jobs 3 --batch 50:
//   before: the former program (rule clamp(t / 25, 0.25 ps, 2 ps), reltol 1e-5, given the bench's
//     netlist run/<cell>.sp and the former options);
//   after: `gbw-independent --library hd --cell or4_2 --corner tt --related A --output X
//     --samples samples.tsv --points or4_2_tt_signoff_points.tsv --run-dir new
//     --out new/independent.tsv --jobs 3 --batch 50 --bench-groups groups.tsv` (this rule, its own
//     CDL conversion).
//   pair 1, before then after (started 2026-12-17T17:54:59Z and 18:02:01Z): 623.5 s (599.8 + 23.7,
//     219 s wall) against 875.4 s (852.8 + 22.6, 305 s wall): x 1.40;
//   pair 2, after then before (18:16:38Z and 18:21:37Z; the before run on a lighter machine):
//     863.0 s (840.2 + 22.7, 300 s wall) against 466.5 s (446.7 + 19.8, 165 s wall): x 1.85;
//   a third after run (18:25:43Z): 979.2 s (954.8 + 24.3, 342 s wall). The results of the runs of
//   one program were the same to the last digit.
// Against the former results the largest change of a mean was 0.031 ps (g0_6 cell_rise), of a
// sigma 0.0012 ps (g6_0 rise_transition): the netlists were the same (the two converters agree
// device by device, ConverterCompare.EveryCellOfSection2BothLibraries), the steps were not.
inline constexpr double kEdgeOverStep = 50.0;  // time steps per output transition
inline constexpr double kStepMinPs = 0.1;      // smallest largest step
inline constexpr double kStepMaxPs = 0.75;     // largest largest step
inline constexpr double kStepReltol = 5e-6;    // reltol of every point
inline constexpr double kStepResolutionPs = 0.001;
// Without the pilot (--stop formula or --tstop-ns): every point at kFixedStepPs and kStepReltol.
inline constexpr double kFixedStepPs = 0.5;
// The pilot deck itself keeps the former settings (2 ps, reltol 1e-4): its values go into no
// result, only into the stop times (unchanged by this rule) and the step of each point.
inline constexpr double kPilotDeckStepPs = 2.0;
inline constexpr double kPilotDeckReltol = 1e-4;

enum class StepSource { pilot_transition, fixed, pilot_deck };
struct StepSetting {
  double tmax_ps = kFixedStepPs;  // largest internal step
  double reltol = kStepReltol;
  StepSource source = StepSource::fixed;
  double transition_ns = 0;  // the pilot's output transition of the edge (pilot_transition only)
};
// The settings of one point: of its rise deck (rising input) and of its fall deck.
struct PointSteps {
  StepSetting rise, fall;
  const StepSetting& of(Edge e) const { return e == Edge::rise ? rise : fall; }
  StepSetting& of(Edge e) { return e == Edge::rise ? rise : fall; }
};
// The same setting on both edges.
PointSteps bothEdges(const StepSetting& s);
// The rule above for the pilot's output transition t (ns) of one edge; throws for t not > 0 or
// not finite.
double stepOfTransitionPs(double transition_ns);
StepSetting stepFromTransition(double transition_ns);
StepSetting fixedStep();
StepSetting pilotDeckStep();
// One line of text stating a setting and where it comes from.
std::string describeStep(const StepSetting& s);
// steps.tsv of the run folder: comment lines with the rule, then point, edge (the input edge of
// the deck: rise, fall), tmax_ps, reltol, pilot_transition_ps ("-" without the pilot), two rows
// per point (rise, then fall).
std::string formatSteps(const std::vector<Point>& points, const std::vector<PointSteps>& steps);

struct MeasKey {
  std::string name;  // lower case, as ngspice prints it
  std::size_t sample = 0;  // index into SampleSet
  std::size_t point = 0;   // index into the points
  Table table = Table::cell_rise;
  Edge edge = Edge::rise;  // the input edge of the instance measured
};

struct Deck {
  std::string text;
  std::vector<MeasKey> meas;
  double tstop_ns = 0;
  std::string stop_rule;  // how tstop_ns was set, for messages
  double tmax_ps = 0, reltol = 0;  // the deck's .tran largest step and .options reltol
  std::vector<Edge> edges;         // the input edges of its instances
};

// One deck holding samples [first, first + count) at the points `which` (indices into `points`,
// each once), on the input edges `edges` (each once; the run's decks one edge each, the pilot
// both). Its stop time: the --tstop-ns value of `o` when given, else `stop_ns` when > 0 (set by
// `stop_rule`, named in the deck's comment), else deckStopTimeNs of those points. Its time step:
// `steps` holds one setting per point of `points` and edge (empty: fixedStep() everywhere); the
// deck takes the smallest largest step and the smallest reltol of its points on its edges, and
// its comment states each of those settings.
Deck writeDeck(const CellNetlist& cell, const SampleSet& samples, std::size_t first,
               std::size_t count, const std::vector<Point>& points,
               const std::vector<std::size_t>& which, const DeckOptions& o, double stop_ns = 0,
               const std::string& stop_rule = "", const std::vector<PointSteps>& steps = {},
               const std::vector<Edge>& edges = {Edge::rise, Edge::fall});
// The same at every point, both edges.
Deck writeDeck(const CellNetlist& cell, const SampleSet& samples, std::size_t first,
               std::size_t count, const std::vector<Point>& points, const DeckOptions& o);

// How the run splits the sample set, the points and the input edges into decks. Every deck holds
// one input edge (a rise deck and a fall deck), so that each edge runs at its own time step and
// stop time.
//  by_point: per check point a rise deck and a fall deck (every instance of a deck has the same
//            slew, load and input edge, so the input edges of all instances coincide in time and
//            the stop time is the point's own on that edge), each holding `batch` samples (0: all
//            of them);
//  by_sample: per `batch` samples (0: all samples) a rise deck and a fall deck holding every
//            point.
enum class Grouping { by_point, by_sample };
Grouping parseGrouping(const std::string& s);
const char* groupingName(Grouping g);

struct DeckPlan {
  std::size_t first = 0, count = 0;  // samples [first, first + count)
  std::vector<std::size_t> points;   // indices into the points
  Edge edge = Edge::rise;            // the input edge of every instance of the deck
};
// Decks in the order of the points, each point's rise decks before its fall decks (by_point), or
// of the samples, each batch's rise deck before its fall deck (by_sample). Throws for no samples
// or no points.
std::vector<DeckPlan> planDecks(std::size_t n_samples, std::size_t n_points, Grouping g,
                                std::size_t batch);

// ---- Results -----------------------------------------------------------------------------------

// The latest `targ=` time (in seconds) of the `.meas` result lines of `keys` in ngspice's
// output: the last output crossing of the deck, reported beside its stop time. Throws when no
// such line holds a `targ=` time.
double latestTargetS(const std::string& stdout_text, const std::vector<MeasKey>& keys);

// Reads ngspice's printed `.meas` results for every key of `keys` (in seconds, returned in the same
// order). A `failed` line, a missing or repeated result, an unparsed value or an ngspice error line
// throws gbw::Error naming the sample (its id) and the point (its name).
std::vector<double> parseMeasOutput(const std::string& stdout_text, const std::string& stderr_text,
                                    const std::vector<MeasKey>& keys, const SampleSet& samples,
                                    const std::vector<Point>& points);

struct Row {
  std::string point;
  Table table = Table::cell_rise;
  std::size_t n = 0;
  double mean_ns = 0, sigma_ns = 0;
};
// Mean and sample standard deviation (n − 1); throws for fewer than two values.
std::pair<double, double> meanSigma(const std::vector<double>& v);
std::string formatResults(const std::vector<Row>& rows);

// ---- Finer than the bench ----------------------------------------------------------------------

// The bench's groups.tsv (the grouping rule's plan of the characterization's run folder), read
// by this code alone: comment lines (#), a header naming at least the columns group, tmax_ps,
// reltol and copies, then one row per group deck with its largest step (ps), its reltol and its
// grid-point copies, comma-separated tags r<i>_<j> / f<i>_<j> (slew index i, load index j,
// related pin rising / falling). Every copy in one group only.
struct BenchCopy {
  int i = 0, j = 0;
  bool rise = true;
  std::string tag() const;
};
struct BenchGroup {
  std::string id;
  double tmax_ps = 0, reltol = 0;
  std::vector<BenchCopy> copies;
};
// Throws gbw::Error naming `source` and the line for a missing header or column, a wrong field
// count, a setting that is not a finite number > 0, a garbled or repeated copy, or no groups.
std::vector<BenchGroup> parseBenchGroups(const std::string& text, const std::string& source);
// The file at `path`; a missing file throws.
std::vector<BenchGroup> readBenchGroups(const std::string& path);

// The bench copies behind each check point: a grid point (i, j) -> r<i>_<j> and f<i>_<j>; an
// off-grid point -> both copies of the four grid points (i, j), (i+1, j), (i, j+1), (i+1, j+1)
// around it (the r copies are behind the point's rise deck, the f copies behind its fall deck), where slew index i and i+1 bracket its slew and load index j and j+1 its load. The
// grid values are read from the grid points of `points` (a grid point's slew is that of slew
// index i, its load that of load index j): the points file gives the off-grid points by value
// only. Throws when an off-grid point cannot be placed between two neighbouring known grid values
// on each axis, or a grid index holds two values.
std::vector<std::vector<BenchCopy>> benchCopiesOf(const std::vector<Point>& points);

struct BenchCheck {
  std::string point;
  Edge edge = Edge::rise;          // the point's deck checked: its rise or its fall deck
  std::vector<BenchCopy> copies;   // the copies of that edge behind the point
  double tmax_ps = 0, reltol = 0;              // the independent setting of the point and edge
  double bench_tmax_ps = 0, bench_reltol = 0;  // smallest among the copies' groups
  bool pass = false;
};
// For every point and input edge (two checks per point: rise, then fall): pass when the
// setting of the point's deck of that edge has a largest step at most half of the smallest bench
// largest step among the point's copies of the same edge (r copies for the rise deck, f copies for
// the fall deck) and a reltol at most half of the smallest bench reltol among them (issue 6,
// item 1: each at most half the bench's). Throws when a copy is in no bench group or `steps` does not hold one setting per point.
std::vector<BenchCheck> checkFinerThanBench(const std::vector<Point>& points,
                                            const std::vector<PointSteps>& steps,
                                            const std::vector<BenchGroup>& groups);
// One line: the point and edge, both settings, the copies and the verdict.
std::string formatBenchCheck(const BenchCheck& c);

// ---- The run -----------------------------------------------------------------------------------

// Starts `program -b deck` in the folder `dir` (standard input /dev/null, standard output to the
// deck's name with .out for .sp, standard error to .err); returns its process id (exit status 126:
// the folder or a file could not be opened; 127: the program could not be started).
pid_t startNgspice(const std::string& program, const std::string& dir, const std::string& deck);

// Runs decks with `ngspice -b` on the job folders job0, job1, ... of a run folder (each with its
// `.spiceinit`: compatibility mode hsa, no model check, one thread), `slots` at a time.
struct Running;
struct DeckRunner {
  std::string ngspice;
  std::vector<std::string> slotDir;
  std::size_t slots = 0;
  const std::vector<Point>* pointsOf = nullptr;  // the points the decks' keys index
  std::ostream* out = nullptr;                   // progress
  std::chrono::steady_clock::time_point t0 = std::chrono::steady_clock::now();

  // Makes `n_slots` job folders under `root`.
  DeckRunner(const std::string& program, const std::string& root, std::size_t n_slots,
             const std::vector<Point>& points, std::ostream& progress);
  // Runs `list` (file names `name(k)` + ".sp") on the job folders, the longest stop time first
  // (ties in list order), so that the last decks to end are short ones; hands each deck's output
  // and values (seconds, in the order of its keys) to `take`. A deck that fails (exit status, no
  // compatibility-mode note, a failed or missing .meas) throws naming it; the decks still running
  // are ended.
  void run(const std::vector<Deck>& list, const SampleSet& set,
           const std::function<std::string(std::size_t)>& name, const std::string& what,
           const std::function<void(std::size_t, const std::string&, const std::vector<double>&)>& take);
};

// The pilots of the stop rule `pilot`, one deck per entry of `options` (each its own side inputs),
// run together: the devices at z = 0 (`devices`: the sample set's columns) at every point, one
// instance per point and input edge, the explicit stop time, the pilot deck's own settings
// (pilotDeckStep). Their values go into no result: only the last output crossing of each point
// and input edge, which sets the stop time of that point's deck of that edge (pilotStopTimeNs,
// returned per option as [point][edge]), and the output transition of each point and input edge,
// which sets that deck's time step in `steps[option]` (stepFromTransition). Deck file names:
// `names[option]`.
std::vector<std::vector<std::array<double, 2>>> runPilots(
    DeckRunner& runner, const CellNetlist& cell, const std::vector<std::string>& devices,
    const std::vector<Point>& points, const std::vector<DeckOptions>& options,
    std::vector<std::vector<PointSteps>>& steps, const std::vector<std::string>& names);

// What one run of the check is given (the command line of
// docs/formats.md, "The independent check's command line").
struct Config {
  std::string library;  // "hd" or "hdll"
  std::string cell;     // "or4_2" (or the full name)
  std::string corner;   // "tt", "ss", "ff"
  std::string related, output;
  // --sense: the timing group of a related pin with several ("" where not given).
  std::string sense;
  // --side-rise, --side-fall: the side inputs of the OUTPUT edges (vector text "A1=0 S=0").
  bool has_sides = false;
  std::string side_rise, side_fall;
  std::string samples, points, run_dir, out;
  std::string bench_groups;  // the bench's groups.tsv: required
  std::string pdk_root;      // the kit's root ($PDK_ROOT or --pdk-root)
  std::string cdl, liberty;  // files instead of the kit's (tests); empty: the kit's
  int jobs = 1;
  std::size_t batch = 0;  // samples per deck; 0: all samples
  StopRule stop = StopRule::pilot;
  std::string ngspice = "ngspice";
  // Test settings (not in the sign-off's command line): how decks are grouped, one stop time for
  // every deck (0: none), the kit's own devices without mismatch.
  Grouping grouping = Grouping::by_point;
  double tstop_ns = 0;
  bool kit_devices = false;
};

// What the check reads and chooses before it simulates anything.
struct Prepared {
  std::string full_cell;  // "sky130_fd_sc_hd__or4_2"
  std::string corner;     // "tt"
  std::string arc;        // "A>X", "S>X.neg" (a related pin with several timing groups)
  KitFiles files;        // the kit's files used (or --cdl / --liberty)
  CellNetlist cell;      // its own conversion of the kit's CDL
  // "B=0 C=0 D=0" when both output edges use one vector, else "cell_rise <v>; cell_fall <v>".
  std::string side_inputs;
  std::string side_inputs_rise, side_inputs_fall;  // of the OUTPUT edges ("none": no side input)
  std::size_t candidates = 0;  // candidate vectors of the group
  std::string candidate_list;  // "A1=0 S=0; A1=1 S=0"
  std::string side_reason;  // how the vector was chosen
  std::string shipped_sense;  // the shipped timing group's timing_sense ("" where not given)
  std::string time_unit, cap_unit;  // as the shipped Liberty writes them
  DeckOptions deck;      // everything but the device-copy paths
  SampleSet samples;
  std::string sample_set_hash;  // fnv1a64 of samples.tsv's bytes
  std::vector<Point> points;
};
// Reads and checks every input (kit files, CDL, shipped Liberty, samples, points) and makes the
// choices (side inputs, sense, thresholds) of the run. Throws gbw::Error naming the file and what
// is missing or garbled.
Prepared prepare(const Config& c);

// The `run` rows of independent.tsv (docs/formats.md, "Independent results"): run<TAB>key<TAB>value for cell,
// arc (related>output, with .pos / .neg for a related pin with several groups), corner, samples,
// seed, sample_set, side_inputs, sense, side_inputs_rise, side_inputs_fall, in that order.
std::string formatRunRows(const Prepared& p);

// Makes the run folder (device copies, one folder per job with its `.spiceinit`), writes the decks
// (planDecks), runs the pilot when the stop rule asks for it (stop times and time steps of the
// points on each input edge), writes steps.tsv, runs the decks with `jobs` parallel `ngspice -b`,
// the longest stop time first, measures, checks the settings against the bench's groups.tsv (a
// point not finer than the bench throws, naming it and both settings, and no `out` is written),
// writes `out` (its comment lines: the inputs, each point's setting on each edge and each deck's
// samples, points, edge, step, reltol and stop time; then the `run` rows and the results), and
// returns the rows. Progress (decks done / total, each deck's last output crossing against its
// stop time, the step of every point and edge, the check's line per point and edge) goes to
// `progress`.
std::vector<Row> run(const Config& c, std::ostream& progress);

}  // namespace gbw::independent
