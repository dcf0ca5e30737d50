// The independent Monte Carlo check of the GuardbandWatch specification, section 7: a separate
// batch-mode ngspice run (`ngspice -b`) of decks written here, loading the kit's full combined
// library at the corner's nominal section. The sample set is applied by ngspice itself: run-time
// copies of the kit's device subcircuits take the mismatch draw as a subcircuit parameter `mmz`
// in place of `MC_MM_SWITCH*AGAUSS(0,1.0,1)`, so ngspice evaluates the kit's own mismatch
// expression at each device's z. Delays and transitions come from ngspice's own `.meas tran`.
// This code links only gbw_core and the standard library: nothing of the bench.
#pragma once
#include <cstddef>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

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
  std::string model;  // kNfet or kPfetHvt
  std::string d, g, s, b;
  std::vector<std::pair<std::string, std::string>> params;  // w, l, sa, sb, sd as written
};

struct CellNetlist {
  std::string name;
  std::vector<std::string> ports;
  std::vector<CellDevice> devices;
};

// Parses a converted netlist (one `.subckt`, X lines of the two kit devices, `.ends`). Throws
// gbw::Error naming `source` and the line for anything else.
CellNetlist parseCellNetlist(const std::string& text, const std::string& source);

struct SampleSet {
  std::vector<std::string> devices;      // column names after `sample`
  std::vector<std::string> ids;          // first column of each row
  std::vector<std::vector<double>> z;    // z[sample][device column]
};
SampleSet parseSamples(const std::string& text, const std::string& source);

struct Point {
  std::string name, kind;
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

struct DeckOptions {
  std::string model_lib;  // the kit's combined sky130.lib.spice
  std::string section;    // nominal section ("tt", "ss", "ff")
  double temp_c = 25, vdd = 1.8;
  std::string related, output;
  Sense sense = Sense::positive_unate;
  std::vector<std::pair<std::string, int>> ties;  // pin, 0 or 1
  std::vector<std::string> power, ground;
  double input_threshold = 0.5, output_threshold = 0.5;
  double slew_lower = 0.2, slew_upper = 0.8;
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
// largest load (the --tstop-ns value of `o` instead when it is > 0). For a deck of one point, the
// ramp and the load of that point.
double deckStopTimeNs(const std::vector<Point>& points, const DeckOptions& o);

// How a run sets the stop time of its decks when none is given (--tstop-ns):
//  pilot (default): a pilot deck of the devices at z = 0, one instance per point and edge, runs
//    first with the explicit stop time (deckStopTimeNs of all points); each point's deck then
//    stops at pilotStopTimeNs of the pilot's last output crossing at that point;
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

struct MeasKey {
  std::string name;  // lower case, as ngspice prints it
  std::size_t sample = 0;  // index into SampleSet
  std::size_t point = 0;   // index into the points
  Table table = Table::cell_rise;
};

struct Deck {
  std::string text;
  std::vector<MeasKey> meas;
  double tstop_ns = 0;
  std::string stop_rule;  // how tstop_ns was set, for messages
};

// One deck holding samples [first, first + count) at the points `which` (indices into `points`,
// each once), both edges. Its stop time: the --tstop-ns value of `o` when given, else `stop_ns`
// when > 0 (set by `stop_rule`, named in the deck's comment), else deckStopTimeNs of those points.
Deck writeDeck(const CellNetlist& cell, const SampleSet& samples, std::size_t first,
               std::size_t count, const std::vector<Point>& points,
               const std::vector<std::size_t>& which, const DeckOptions& o, double stop_ns = 0,
               const std::string& stop_rule = "");
// The same at every point.
Deck writeDeck(const CellNetlist& cell, const SampleSet& samples, std::size_t first,
               std::size_t count, const std::vector<Point>& points, const DeckOptions& o);

// How the run splits the sample set and the points into decks.
//  by_point: one deck per check point (every instance of a deck has the same slew and load, so
//            the input edges of all instances coincide in time and the stop time is the point's
//            own), each holding `batch` samples (0: all of them);
//  by_sample: one deck per `batch` samples holding every point (0: all samples).
enum class Grouping { by_point, by_sample };
Grouping parseGrouping(const std::string& s);
const char* groupingName(Grouping g);

struct DeckPlan {
  std::size_t first = 0, count = 0;  // samples [first, first + count)
  std::vector<std::size_t> points;   // indices into the points
};
// Decks in the order of the points (by_point) or of the samples (by_sample). Throws for no
// samples or no points.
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

// ---- The run -----------------------------------------------------------------------------------

struct Config {
  std::string netlist, cell, samples, points, models_fet, run_dir, out;
  DeckOptions deck;
  int jobs = 1;
  Grouping grouping = Grouping::by_point;
  std::size_t batch = 0;  // samples per deck; 0: all samples
  StopRule stop = StopRule::pilot;
  std::string ngspice = "ngspice";
};

// Makes the run folder (device copies, one folder per job with its `.spiceinit`), writes the decks
// (planDecks), runs the pilot when the stop rule asks for it, runs the decks with `jobs` parallel
// `ngspice -b`, the longest stop time first, measures, writes `out`, and returns the rows.
// Progress (decks done / total, each deck's last output crossing against its stop time) goes to
// `progress`.
std::vector<Row> run(const Config& c, std::ostream& progress);

}  // namespace gbw::independent
