// The main job's characterization of one cell at one corner, every shipped arc of it in one deck
// set per sample: from the kit's CDL to the written Liberty with NLDM means and LVF ocv_sigma
// tables per arc and the input pin capacitance (specification, sections 4 to 6).
#pragma once
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "core/record.h"
#include "decks/arc_deck.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "spice/worker.h"

namespace gbw::bench {

// The fixed seed of the CI sample set (specification, section 4). A new seed per run is a
// score, never a gate.
constexpr std::uint64_t kCiSeed = 20261217;
constexpr std::size_t kCiSamples = 100;          // S1 ci_samples
// The CI wall time the benchmark projects the CI set's time against (S6 ci_minutes).
constexpr double kCiMinutes = 60.0;

struct Options {
  std::string kit = "sky130A";
  std::string library = "hd";
  std::string cell = "or4_2";
  std::string corner = "tt";
  // Empty: every shipped timing group of the cell (the main job). A pin names the one arc (or the
  // arcs) of that related pin, or of that output pin, alone.
  std::string related_pin;
  std::string output_pin;
  std::size_t samples = kCiSamples;
  std::uint64_t seed = kCiSeed;
  std::size_t workers = 2;
  std::string run_dir;       // created if missing
  std::string out_lib;       // written Liberty
  std::string program;       // this executable (for the workers)
  // The settings of each arc's single deck (the pilot of the grouping rule runs each once, nominal).
  decks::TimeSteps pilot_steps = decks::pilotTimeSteps();
  // The grouping rule's largest group count (decks/groups.h); 32 for the 4 x 98 copies of hd or4_2
  // (docs/grouping.md, "How many groups").
  std::size_t max_groups = 32;
  std::vector<kit::NetlistRule> rules;
  bool background = true;    // run the transients with bg_run
  std::string command_line;  // the command that made the run, for the header comment
};

// A side-input vector: each side input pin of an arc held at 0 or 1 (specification, section 5).
using SideVector = std::map<std::string, int>;
// The vector's text: "A1=0 S=0", the side inputs in `order` (the shipped pin order), "=" and
// space separated; "none" without side inputs. Throws gbw::Error when a pin of the vector is not in
// `order` or a pin of `order` is not in the vector.
std::string vectorText(const SideVector& v, const std::vector<std::string>& order);

// One arc of the cell's deck set: the shipped timing group it characterizes, its candidate
// side-input vectors (specification, section 5), the vector chosen per output edge and the index
// of its copies (a<index>r<i>_<j>).
struct ArcWork {
  std::size_t index = 0;
  decks::ArcSpec spec;        // related and output pin, shipped sense, side inputs per input edge, grids, thresholds
  std::string timing_type;    // the shipped group's
  std::string template_name;  // the lu_table_template of the shipped group's cell_rise
  std::vector<std::string> side_pins;   // the side inputs in shipped pin order
  // The candidate vectors: the sensitizing vectors whose sense equals the group's timing_sense, in
  // binary count over the side inputs in shipped pin order (the first pin the most significant), 0
  // first (candidateVectors). One for every arc of or4_2.
  std::vector<SideVector> candidates;
  // The chosen candidate per OUTPUT edge (the cell_rise and cell_fall tables): the pick of the
  // pilot (pickVectors, plan.h); 0 before it.
  std::size_t rise_vector = 0, fall_vector = 0;
  // Per candidate, the mean nominal delay (ns) over the grid points of each output edge, from the
  // pilot (empty before the pick).
  std::vector<double> mean_rise_ns, mean_fall_ns;
  std::size_t points = 0;  // grid points each mean is over
  std::string name() const { return spec.name(); }  // "A>X", "S>X.neg"
  std::string candidateText(std::size_t m) const;    // "A1=0 S=0", "none"
  // The vector of an output edge's table ("B=0 C=0 D=0", "none" without side inputs).
  std::string vectorOf(bool output_rise) const;
  // The run record's side_inputs:<arc>: the vector when both output edges take one, else
  // "cell_rise <v>; cell_fall <v>".
  std::string sideVector() const;
  // The output edge of a copy whose related pin makes `input_rise`, per the shipped sense.
  bool outputRises(bool input_rise) const { return (spec.timing_sense == "positive_unate") == input_rise; }
  // Takes candidate `rise` for the cell_rise table and `fall` for cell_fall: the copies whose
  // output rises hold their side inputs at the first, the others at the second (spec.side_inputs
  // for an input rise, spec.side_inputs_falling for an input fall when it differs).
  void choose(std::size_t rise, std::size_t fall);
};

// The characterized arc: the grids and, per table name, values on the grid (row-major).
struct ArcTables {
  std::string cell;           // full cell name
  std::string related_pin, output_pin, timing_sense, timing_type;
  std::string side_vector;    // "B=0 C=0 D=0"; "cell_rise <v>; cell_fall <v>" when the edges' vectors differ
  std::string name_suffix;    // ".pos"/".neg" of a related pin with several groups (decks::ArcSpec)
  // The vectors of the cell_rise and cell_fall tables and, per candidate vector, its text and its
  // mean nominal delays (ns) over the grid points of each output edge (pilot): the comment beside
  // the written group. Empty candidates: no such comment.
  std::string side_rise, side_fall;
  std::vector<std::string> candidates;
  std::vector<double> mean_rise_ns, mean_fall_ns;
  std::size_t points = 0;
  std::vector<double> slews_ns, loads_pf;
  std::map<std::string, std::vector<double>> tables;  // "cell_rise", "ocv_sigma_cell_rise", ...
  std::size_t samples = 0;
  std::string template_name;  // the shipped group's lu_table_template
  std::string name() const { return related_pin + ">" + output_pin + name_suffix; }
};

// The input pin capacitance of one pin (docs/pincap.md): the
// charge its source delivers over the input ramp (0-100 %) divided by the supply, per sample, on
// its arc's copies at slew index 3, load index 3; mean and sample standard deviation over the
// sample set, in pF.
struct PinCap {
  std::string pin;
  std::string arc;  // the arc it was measured on ("A>X")
  // The side inputs of the rise and fall copies it was measured on (INPUT edges; the vector text,
  // "none" without side inputs): the vector of the arc's output edge each copy makes.
  std::string side_rise, side_fall;
  std::size_t n = 0;
  double rise_pf = 0, fall_pf = 0, rise_sigma_pf = 0, fall_sigma_pf = 0;
  double slew_ns = 0, load_pf = 0;
  double capacitancePf() const { return 0.5 * (rise_pf + fall_pf); }
};
// The bench's pin-capacitance file of the run folder (docs/formats.md, "Pin capacitance").
constexpr const char* kPinCapFile = "pincap.tsv";
// Writes pincap.tsv: comment lines (method, point, window, `comments`), the header
// `pin edge n mean_pf sigma_pf slew_ns load_pf side_inputs`, then a rise and a fall row per pin.
void writePinCaps(const std::string& path, const std::vector<PinCap>& caps, const std::vector<std::string>& comments);
// Reads it back; throws gbw::Error naming the file and line on a missing header, a row that does
// not parse (an empty side_inputs too), a pin or edge given twice or a pin without both edges.
std::vector<PinCap> readPinCaps(const std::string& path);

struct PerfRecord {
  std::size_t workers = 0, samples = 0, groups = 0, tasks = 0;
  int deck_loads = 0, replacements = 0;
  int most_loads_in_a_worker = 0;  // the session's own load count, largest over the workers
  double deck_load_s = 0;          // per load
  double alter_s = 0;              // per sample, all group decks
  double transient_s = 0;          // per sample, all group decks, including the data callbacks
  double measure_s = 0;            // per sample, all group decks
  double plan_s = 0;               // the pilot and the step search (wall)
  double wall_s = 0;               // the whole characterization
};

struct Result {
  std::vector<ArcTables> arcs;  // in the order of the deck set's arcs
  std::vector<PinCap> pincaps;  // per input pin, in the shipped pin order
  std::string pincap_path;      // <run>/pincap.tsv
  PerfRecord perf;
  std::string samples_path, netlist_path, deck_path, liberty_path, groups_path;
  std::string run_record_path;  // <run>/run.tsv
};

// The run record of a run folder, <run>/run.tsv (docs/formats.md, "Run record"): what the run
// was made from (cell, library, corner, its arcs, samples, seed, the sample set's hash, the
// simulated netlist and its hash, each arc's side inputs, sense and grids, the pilot's and the
// groups' settings, the deck template's hash, the model library as $PDK_ROOT/..., ...) and the
// sense the bench's own nominal simulation shows on each arc (`observed_sense:<arc>`). Its settings
// are written before anything is simulated; a run folder that
// holds a record is resumed only with the same settings (see checkResume).
constexpr const char* kRunRecordFile = "run.tsv";
// Numbers as the record writes them: the shortest text that reads back as the same double, with
// an exponent for magnitudes below 1e-3 ("1e-4").
std::string recordNumber(double v);
// Compares the settings of a run with the record an earlier run left in the same folder: every
// key of `keys` in `now` must be in `before` with the same value. Throws gbw::Error naming each
// setting that differs (or is not recorded) with both values.
void checkResume(const KeyValueRecord& before, const KeyValueRecord& now, const std::vector<std::string>& keys,
                 const std::string& run_dir);

// The sense the bench's own nominal simulation shows (output edge against input edge), from each
// copy's output level at the run's first and last time point: a copy whose output crosses half
// the supply in the direction of its input edge is positive unate, in the other direction
// negative unate. Every copy must show an edge and all must agree; throws gbw::Error otherwise.
struct SenseCopy {
  std::string tag;  // "r3_4"
  double out_start_v = 0, out_end_v = 0;
};
struct ObservedSense {
  std::string sense;     // "positive_unate" or "negative_unate"
  std::string evidence;  // "A>X input rise: output 0.0000 V -> 1.8000 V; input fall: output ..."
  std::string copies;    // how many copies agree, and which gave the evidence
};
ObservedSense observeSense(const std::string& arc, const std::vector<SenseCopy>& copies, double supply_v);

// Everything up to the workers: run folder, netlist, sample set, the arcs (planArcs), the pilot's
// single decks (per arc and candidate vector every copy of that arc, at the pilot's settings,
// autostopped; Prepared::pilot_decks) and their job files. The run record's settings are
// compared with the record already in the run folder (a resumed run) before any file is
// written: a different setting is refused, naming it and both values. A run folder made before
// run records existed is resumed only when its sample set and netlist are byte-identical to this
// run's (and, through writeDeckJob, every deck and job file); its record is then written.
struct Prepared {
  Options options;       // with the run folder made absolute
  Result result;         // paths filled in (deck_path: the first arc's single deck)
  std::string job_path;  // the first pilot deck's job
  // The pilot's single decks: one per arc and candidate vector (every copy of the arc, both input
  // edges, side inputs at that candidate): <run>/pilot/a<k>/ for an arc with one candidate,
  // <run>/pilot/a<k>_v<m>/ (m = 0, 1, ...) for each candidate of an arc with several.
  struct PilotDeck {
    std::size_t arc = 0, candidate = 0;
    std::string folder, job;
  };
  std::vector<PilotDeck> pilot_decks;
  std::vector<ArcWork> arcs;
  kit::Corner corner;
  std::string cell;
  liberty::Library shipped;
  kit::Netlist netlist;
  std::string model_lib;
  spice::Job job;        // the template of every deck's job (devices, corner, thresholds, arcs)
  KeyValueRecord settings;  // the run record's settings (written or checked by prepare)
  std::vector<decks::ArcSpec> specs() const;  // the arcs' specs, in order
};
Prepared prepare(const Options& o);

// Renders one deck of `copies` (of any of the arcs; empty: every copy of every arc) at `ts`
// (autostopped, stop bound tstop_ns) and its job into `folder` (deck.sp, job.tsv, the sample set
// referred to by a path relative to the folder). The copies at the pin-capacitance point carry
// their sense source and are named in the job's `pincap` lines.
// A deck.sp or job.tsv already there that differs from the rendered one is refused (a run folder
// holds one run). Returns the job path.
std::string writeDeckJob(const Prepared& pr, const std::string& folder, const std::vector<decks::Copy>& copies,
                         const decks::TimeSteps& ts, const decks::DeckEnd& end, const std::string& contents);
// The same with the arcs' specs given (a pilot deck holds its arc at one candidate vector).
std::string writeDeckJob(const Prepared& pr, const std::vector<decks::ArcSpec>& specs, const std::string& folder,
                         const std::vector<decks::Copy>& copies, const decks::TimeSteps& ts, const decks::DeckEnd& end,
                         const std::string& contents);

Result characterize(const Options& o);

// `gbw vectors`: prepare, the pilot of every candidate vector of every arc, the pick of the worst
// vector per output edge (no Monte Carlo); writes <run>/pilot/pilot.tsv, <run>/vectors.tsv and the
// pick's keys of the run record (side_inputs*, observed_sense*).
struct VectorsResult {
  std::string run_dir, vectors_path, pilot_path, run_record_path;
  std::vector<ArcWork> arcs;                // with the pick's means and choices
  std::vector<std::string> observed_sense;  // per arc
};
VectorsResult pickWorstVectors(const Options& o);

// The workers' results of a run (every sample of every copy of every arc of `pr`) as the tables
// of each arc: per grid point and output edge the sample mean and standard deviation (n - 1) of
// delay and transition. Throws gbw::Error naming the arc, grid point and edge when a sample is
// missing or given twice (no table is written from a partial set), or a result names an arc or
// point outside the run.
std::vector<ArcTables> arcTables(const Prepared& pr, const std::vector<spice::PointResult>& results, std::size_t samples);
// The input pin capacitance per input pin of the shipped cell that is the related pin of an arc
// (its first arc): the charges of its rising and falling pin-capacitance copies, each as
// |charge| / supply, mean and standard deviation over the samples. Throws gbw::Error naming the
// pin and edge when a sample is missing, when a charge is given twice or off the point.
std::vector<PinCap> pinCaps(const Prepared& pr, const std::vector<spice::PointResult>& results, std::size_t samples);

// The side-input vectors that sensitize `related` in `function` (the output depends on it), each
// as pin -> 0/1 over the other inputs, in binary count over the other inputs in the order of
// `inputs` (the first the most significant), 0 first. Throws on a garbled function.
std::vector<SideVector> sensitizingVectors(const std::string& function, const std::string& related,
                                           const std::vector<std::string>& inputs);
// The sense a vector gives `related`: "positive_unate" when the output is 1 with related = 1 and 0
// with related = 0, "negative_unate" the other way, "" when it does not sensitize.
std::string vectorSense(const std::string& function, const std::string& related, const SideVector& v);
// A group's candidate vectors: the sensitizing vectors (in the order above) whose sense equals
// `timing_sense`.
std::vector<SideVector> candidateVectors(const std::string& function, const std::string& related,
                                         const std::vector<std::string>& inputs, const std::string& timing_sense);

// Builds the one-cell library written for the cell's arcs: the header attributes of the
// specification, section 5, taken from the shipped library; per arc a timing group with the NLDM
// means and the four ocv_sigma tables; per input pin with a measured capacitance, `capacitance`,
// `rise_capacitance` and `fall_capacitance` in the written library's capacitive_load_unit.
liberty::Library buildLibrary(const liberty::Library& shipped, const std::vector<ArcTables>& arcs,
                              const std::vector<PinCap>& caps = {});

// The arcs of a cell the deck set characterizes: every timing group of the shipped cell's output
// pins, in file order (or those of `related_only` / `output_only` when given), each with its
// candidate side-input vectors per section 5 (candidateVectors; the first taken on both edges until
// the pilot's pick), its name (with ".pos"/".neg" where the related pin has several groups to the
// output, one per sense), its shipped sense, timing_type and index grids, and `thr`. Throws
// gbw::Error for a group with `when`, a timing_type other than combinational, tables off one grid,
// a group without candidate vector, two groups of one related pin, output and sense, or no arc.
std::vector<ArcWork> planArcs(const liberty::Library& shipped, const std::string& cell, const std::string& related_only,
                              const std::string& output_only, const decks::Thresholds& thr);

}  // namespace gbw::bench
