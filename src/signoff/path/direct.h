// The direct transistor-level Monte Carlo of the timed path of L12 (GuardbandWatch specification,
// sections 7 and 12): the path's cells as transistor netlists in `ngspice -b` decks, each cell
// instance with its own standard-normal draws from a fixed seed, against which OpenSTA's timing of
// the written library is judged (path.h).
//
// What it runs: the kit's CDL converted by the independent check's own converter
// (signoff/independent/cdl.h); run-time copies of the kit's two device subcircuits taking the
// mismatch draw as a parameter `mmz` in place of `MC_MM_SWITCH*AGAUSS(0,1.0,1)`
// (independent::makeDeviceCopy), so ngspice evaluates the kit's own mismatch expression at each
// device's z; the kit's combined library at the corner's nominal section (tt: no _mm section).
// Per sample, every instance U1 .. U<stages> is a subcircuit of its own with its own z per device
// (the sample set's columns U<k>.<device>), and one copy of the whole path per sample and input
// edge: an ideal linear input ramp (the SDC's transition x the shipped derate / (upper - lower
// slew threshold), 0-100 %, from kRampStartNs), wires ideal (U<k>.X is U<k+1>.A), the side inputs
// tied as the independent check chooses them from the shipped `function` (or4_2: B, C, D low),
// the last output loaded by the SDC's load. ngspice's own `.meas tran` measures the arrival at
// each stage's output from the input's delay-threshold crossing (50 %) to that output's (50 %);
// the path's arrival is the last stage's. A deck holds one batch of samples and one input edge.
// It links the independent check's library (converter, device copies, kit files, the shipped
// Liberty's scanner) and nothing of the bench.
#pragma once
#include <cstddef>
#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

#include "signoff/independent/independent.h"
#include "signoff/path/chain.h"
#include "signoff/sta/sdc.h"

namespace gbw::signoff::path {

// ---- The sample set -------------------------------------------------------------------------------

// The generator, stated: SplitMix64 (state += 0x9E3779B97F4A7C15; z = state; z = (z ^ (z >> 30))
// * 0xBF58476D1CE4E5B9; z = (z ^ (z >> 27)) * 0x94D049BB133111EB; z ^= z >> 31), its state starting
// at the seed; each uniform u in (0, 1) is ((z >> 11) + 0.5) * 2^-53 of one output; standard-normal
// pairs from the Box-Muller transform sqrt(-2 ln u1) cos(2 pi u2), sqrt(-2 ln u1) sin(2 pi u2).
// The table is filled sample by sample, in each sample instance by instance (U1, U2, ...), in each
// instance device by device in the converted netlist's order.
inline constexpr const char* kPathGenerator =
    "SplitMix64, u = ((z >> 11) + 0.5) * 2^-53, Box-Muller (cos, sin) pairs, sample-major, "
    "then instance, then device";
// The fixed seed of the path's sample set (a new seed is a score, never a gate).
inline constexpr std::uint64_t kPathSeed = 20261212;

// `count` standard-normal draws of the generator above from `seed`.
std::vector<double> drawNormals(std::uint64_t seed, std::size_t count);

// Column names of the path's sample set: U<k>.<device> for k = 1 .. stages, devices in order.
std::vector<std::string> sampleColumns(int stages, const std::vector<std::string>& devices);

// The sample set of `n` samples (ids 0 .. n-1) over `columns`, as independent::SampleSet.
independent::SampleSet drawPathSamples(std::uint64_t seed, std::size_t n,
                                       const std::vector<std::string>& columns);

// samples.tsv of the run folder: "# GuardbandWatch sample set" and generator (with the seed) and
// cell comment lines, then "sample<TAB><column>..." and one row per sample, z with 17 significant
// digits (docs/formats.md, "Sample set"; read back by independent::parseSamples).
std::string formatPathSamples(const independent::SampleSet& s, const std::string& generator,
                              std::uint64_t seed, const std::string& cell);

// ---- Time step -------------------------------------------------------------------------------------

// Every deck of the path (the pilot too): `.tran <tmax/2>p <tstop> 0 <tmax>p` and reltol. The
// fastest edges on the path are U1's and U2's outputs rising into one input pin (the nominal U1
// arrival is 83 ps on a rising input). Against a reference at a quarter of the step and a tenth of
// reltol (0.125 ps, 1e-6), on the nominal path and 4 samples of hd or4_2 x 3 at tt (seed
// 20261212, 2026-12-17), every arrival of every stage and both edges was within 0.006 ps (ngspice
// prints 7 digits); L12's limit is 10 % of arrivals of 0.29 ns (rise) and 1.58 ns (fall). The
// reference cost 1.6 times as much.
inline constexpr double kPathStepPs = 0.5;
inline constexpr double kPathReltol = 1e-5;
// The pilot (z = 0, both edges) stops at ramp start + ramp + stages x kPilotNsPerStage + 15 ns/pF x
// load; each edge's decks stop at independent::pilotStopTimeNs of the pilot's arrival of that edge
// (t + 0.5 (t - ramp start) + 0.2 ns).
inline constexpr double kPilotNsPerStage = 2.0;

// ---- Decks -----------------------------------------------------------------------------------------

// The path's circuit: the converted cell, how its ports connect, the corner and the thresholds.
struct PathCircuit {
  independent::CellNetlist cell;
  std::string related, output;  // each stage's input and output pin on the path
  std::vector<std::pair<std::string, int>> ties;  // side inputs: pin, 0 or 1
  std::vector<std::string> power, ground;          // pg pins to the supply and to 0
  independent::Sense sense = independent::Sense::positive_unate;
  independent::Thresholds thresholds;
  double derate = 1.0;
  int stages = 3;
  double input_transition_ns = sta::kInputTransitionNs;
  double load_pf = sta::kOutputLoadPf;
  std::string model_lib, section;  // the kit's combined library and its nominal section
  double temp_c = 25, vdd = 1.8;
  std::string nfet_copy_path, pfet_copy_path;  // the device copies taking mmz
};

// The 0-100 % time of the input ramp (ns): transition x derate / (upper - lower) of the input edge.
double pathRampNs(const PathCircuit& c, independent::Edge input_edge);
// The output edge of stage k (1-based) for input edge `e` (each stage flips it when negative
// unate).
independent::Edge stageEdge(const PathCircuit& c, independent::Edge e, int k);

// One `.meas` of a deck: the arrival at stage `stage`'s output of sample `sample` (index into the
// sample set).
struct PathMeas {
  std::string name;  // lower case, as ngspice prints it: a<stage>_s<sample>
  std::size_t sample = 0;
  int stage = 0;
};

struct PathDeck {
  std::string text;
  std::vector<PathMeas> meas;
  independent::Edge edge = independent::Edge::rise;  // input edge of every copy in the deck
  std::size_t first = 0, count = 0;                 // samples [first, first + count)
  double tstop_ns = 0;
};

// A deck of samples [first, first + count) of `samples`, every copy with input edge `e`, stop
// time `tstop_ns`, step `tmax_ps` and `reltol`. `nominal`: the devices at z = 0 (the pilot; its
// sample set's ids name it). Throws when a device of the cell has no column U<k>.<device> in the
// sample set or a column no device, a port is not connected exactly once, or a setting is out of
// range.
PathDeck writePathDeck(const PathCircuit& c, const independent::SampleSet& samples,
                       std::size_t first, std::size_t count, independent::Edge e, double tstop_ns,
                       double tmax_ps, double reltol, const std::string& title);

// The values (seconds) of every `.meas` of `deck` from ngspice's output, in the deck's order. A
// failed measurement, an ngspice error line, a missing or repeated result or an unparsed value
// throws gbw::Error naming the sample (its id), the stage, the input edge and `deck_file`.
std::vector<double> parsePathMeas(const std::string& stdout_text, const std::string& stderr_text,
                                  const PathDeck& deck, const independent::SampleSet& samples,
                                  const std::string& deck_file);

// ---- Chains of different cells (the read-port path, chain.h) -------------------------------------

// One stage of a chain in the deck: its converted cell, its pins on the path, its side inputs per
// OUTPUT edge of the stage (the deck of an input edge ties each stage's side inputs to the vector
// of that stage's output edge), its pg pins and its sense under those vectors.
struct ChainStageCircuit {
  independent::CellNetlist cell;
  std::string related, output;
  std::vector<std::pair<std::string, int>> ties_rise, ties_fall;
  std::vector<std::string> power, ground;
  independent::Sense sense = independent::Sense::positive_unate;
};

// A chain's circuit. `name` empty: a path of one cell (PathCircuit, chainOf), whose deck text is
// the first path's.
struct ChainCircuit {
  std::string name;
  std::vector<ChainStageCircuit> stages;
  independent::Thresholds thresholds;  // the library's (the input ramp and every measurement)
  double derate = 1.0;
  double input_transition_ns = sta::kInputTransitionNs;
  double load_pf = sta::kOutputLoadPf;
  std::string model_lib, section;
  double temp_c = 25, vdd = 1.8;
  std::string nfet_copy_path, pfet_copy_path;
};

// The single-cell path as a chain (every stage the same cell and ties, name empty).
ChainCircuit chainOf(const PathCircuit& c);
// U<k>.<device of stage k's cell>, stage by stage.
std::vector<std::string> chainSampleColumns(const ChainCircuit& c);
double chainRampNs(const ChainCircuit& c, independent::Edge input_edge);
// The output edge of stage k (1-based) for input edge `e` (each negative-unate stage flips it).
independent::Edge chainStageEdge(const ChainCircuit& c, independent::Edge e, int k);
// The side inputs of stage k in a deck of input edge `e` (those of its output edge).
const std::vector<std::pair<std::string, int>>& chainStageTies(const ChainCircuit& c,
                                                               independent::Edge e, int k);
// writePathDeck for a chain (writePathDeck is writeChainDeck of chainOf); the same checks, a port
// of any stage not connected exactly once, a sample set not holding every stage's devices.
PathDeck writeChainDeck(const ChainCircuit& c, const independent::SampleSet& samples,
                        std::size_t first, std::size_t count, independent::Edge e,
                        double tstop_ns, double tmax_ps, double reltol, const std::string& title);

// The chain's circuit from the kit (or the config's files): each stage's cell converted from the
// CDL; from the shipped Liberty the thresholds and derate (each stage's must equal the first's),
// the pg pins and the output's `function` (and `three_state`), with which the independent check's
// own Boolean evaluator checks every stage's side-input vector of each output edge: it names
// exactly the cell's inputs other than the related pin, it sensitizes the related pin with the
// output enabled, and its sense is the stage's declared one (chain.h, `inverting`) and a
// timing_sense of one of the shipped groups of the arc. Writes nothing.
ChainCircuit prepareChainCircuit(const std::string& library, const std::string& corner,
                                 const ChainSpec& spec, const std::string& pdk_root,
                                 const std::string& cdl, const std::string& liberty);

// ---- The run -----------------------------------------------------------------------------------------

struct DirectConfig {
  // The path (chain.h): kOr4ChainPath (the cell below x stages) or kReadPortPath (`chain`, its
  // side inputs from readPortChain() and --side options).
  std::string path = kOr4ChainPath;
  ChainSpec chain;
  std::string library = "hd", cell = "or4_2", corner = "tt";
  std::string related = "A", output = "X";
  int stages = 3;
  double input_transition_ns = sta::kInputTransitionNs;  // section 12
  double load_pf = sta::kOutputLoadPf;                   // section 12
  std::size_t samples = 400;  // drawn from `seed` (when samples_file is empty)
  std::uint64_t seed = kPathSeed;
  std::string samples_file;   // read this sample set (its generator line names the seed) instead
  std::string run_dir, out;   // out: path_direct.tsv (path.h, DirectResults)
  std::string pdk_root, cdl, liberty;  // cdl/liberty: files instead of the kit's (tests)
  int jobs = 1;
  // Samples per deck: every copy of a deck shares its time axis, so a larger deck steps at every
  // sample's edges. hd or4_2 x 3 at tt (2026-12-17, machine shared): 50 samples per deck cost
  // 1.8 s (input rise) and 4.2 s (input fall) per sample, 10 per deck 1.3 s and 2.5 s, each
  // with its model load (about 5 s).
  std::size_t batch = 10;
  double tmax_ps = kPathStepPs, reltol = kPathReltol;
  std::string ngspice = "ngspice";
};

struct DirectEdgeResult {
  std::string edge;  // output edge
  std::size_t n = 0;
  double mean_ns = 0, sigma_ns = 0, nominal_ns = 0;
  std::vector<double> stage_mean_ns, stage_sigma_ns;  // arrival at each stage's output
};
struct DirectRun {
  std::vector<DirectEdgeResult> edges;  // rise, fall (output edges)
  std::string seed, sample_set;
  std::size_t samples = 0;
};

// The path's circuit from the kit (or the config's files): converts the CDL, scans the shipped
// Liberty (thresholds, derate, pg pins), chooses the side inputs and the sense as the independent
// check does. Writes nothing.
PathCircuit preparePathCircuit(const DirectConfig& c);

// Draws (or reads) the sample set and writes it to the run folder (samples.tsv), writes the device
// copies, runs the pilot (z = 0) and the decks (one per batch and input edge, `jobs` at a time,
// each job folder with its .spiceinit), writes path_samples.tsv (every sample's arrivals) and `out`
// (path_direct.tsv), and returns the figures. Progress goes to `progress`. A failed run or
// measurement throws naming the sample and the deck; nothing is written to `out` then.
DirectRun runDirect(const DirectConfig& c, std::ostream& progress);

// path_direct.tsv's text of a chain (c.path kReadPortPath): as formatDirectResults, `run cell` the
// cells' full names joined by ',', `run path` "<name> <arc>,<arc>,...", and a `run side_inputs`
// row (chain.h, sideInputsText) that the gate compares with OpenSTA's netlist.
std::string formatChainResults(const DirectConfig& c, const DirectRun& r, const std::string& comments);

// path_direct.tsv's text (read by parseDirectResults, path.h).
std::string formatDirectResults(const DirectConfig& c, const PathCircuit& circuit,
                                const DirectRun& r, const std::string& comments);

}  // namespace gbw::signoff::path
