// The main job's characterization of one arc of one cell at one corner: from the kit's CDL to the
// written Liberty with NLDM means and LVF ocv_sigma tables (specification, sections 4 to 6).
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
  std::string related_pin = "A";
  std::string output_pin = "X";
  std::size_t samples = kCiSamples;
  std::uint64_t seed = kCiSeed;
  std::size_t workers = 2;
  std::string run_dir;       // created if missing
  std::string out_lib;       // written Liberty
  std::string program;       // this executable (for the workers)
  // The settings of the arc's single deck (the pilot of the grouping rule runs it once, nominal).
  decks::TimeSteps pilot_steps = decks::pilotTimeSteps();
  std::size_t max_groups = 16;  // the grouping rule's largest group count (decks/groups.h)
  std::vector<kit::NetlistRule> rules;
  bool background = true;    // run the transients with bg_run
  std::string command_line;  // the command that made the run, for the header comment
};

// The characterized arc: the grids and, per table name, values on the grid (row-major).
struct ArcTables {
  std::string cell;           // full cell name
  std::string related_pin, output_pin, timing_sense, timing_type;
  std::string side_vector;    // "B=0 C=0 D=0"
  std::vector<double> slews_ns, loads_pf;
  std::map<std::string, std::vector<double>> tables;  // "cell_rise", "ocv_sigma_cell_rise", ...
  std::size_t samples = 0;
};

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
  ArcTables arc;
  PerfRecord perf;
  std::string samples_path, netlist_path, deck_path, liberty_path, groups_path;
  std::string run_record_path;  // <run>/run.tsv
};

// The run record of a run folder, <run>/run.tsv (docs/formats.md, "Run record"): what the run
// was made from (cell, library, corner, arc, samples, seed, the sample set's hash, the simulated
// netlist and its hash, side inputs, the pilot's and the groups' settings, the deck template's
// hash, the model library as $PDK_ROOT/..., ...) and the sense the bench's own nominal
// simulation shows. Its settings are written before anything is simulated; a run folder that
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

// Everything up to the workers: run folder, netlist, sample set, the arc's single deck (every
// copy, at the pilot's settings, autostopped) and its job file. The run record's settings are
// compared with the record already in the run folder (a resumed run) before any file is
// written: a different setting is refused, naming it and both values. A run folder made before
// run records existed is resumed only when its sample set and netlist are byte-identical to this
// run's (and, through writeDeckJob, every deck and job file); its record is then written.
struct Prepared {
  Options options;       // with the run folder made absolute
  Result result;         // paths filled in
  std::string job_path;  // the single deck's job
  decks::ArcSpec arc;
  std::string timing_sense, timing_type;
  kit::Corner corner;
  std::string cell;
  liberty::Library shipped;
  kit::Netlist netlist;
  std::string model_lib;
  spice::Job job;        // the single deck's job (the template of every group's job)
  KeyValueRecord settings;  // the run record's settings (written or checked by prepare)
};
Prepared prepare(const Options& o);

// Renders one deck of `copies` at `ts` (autostopped, stop bound tstop_ns) and its job into
// `folder` (deck.sp, job.tsv, the sample set referred to by a path relative to the folder).
// A deck.sp or job.tsv already there that differs from the rendered one is refused (a run folder
// holds one run). Returns the job path.
std::string writeDeckJob(const Prepared& pr, const std::string& folder, const std::vector<decks::Copy>& copies,
                         const decks::TimeSteps& ts, const decks::DeckEnd& end, const std::string& contents);

Result characterize(const Options& o);

// The side-input vectors that sensitize `related` in `function` (the output depends on it), each
// as pin -> 0/1 over the other inputs. Throws on a garbled function.
std::vector<std::map<std::string, int>> sensitizingVectors(const std::string& function,
                                                           const std::string& related,
                                                           const std::vector<std::string>& inputs);

// Builds the one-cell library written for an arc: the header attributes of the specification,
// section 5, taken from the shipped library; the NLDM means and the four ocv_sigma tables.
liberty::Library buildLibrary(const liberty::Library& shipped, const ArcTables& arc);

}  // namespace gbw::bench
