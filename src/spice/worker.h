// Workers: one ngspice per worker process, one run folder per worker, one thread per run. The
// parent writes a job file; each worker loads the arc deck once, proves the corner, then for each
// of its samples applies the draws and simulates. A worker whose ngspice asks for a controlled
// exit exits with kExitControlled and is replaced by its parent; a failed transient or
// measurement is an error naming the sample and grid point (kExitFailed), never a default.
#pragma once
#include <memory>
#include <string>
#include <vector>

namespace gbw::stats {
struct SampleSet;
}

namespace gbw::spice {

constexpr int kExitOk = 0;
constexpr int kExitFailed = 2;
constexpr int kExitControlled = 3;

struct JobDevice {
  std::string name;   // instance name in the converted netlist ("XMMN0")
  std::string model;  // "sky130_fd_pr__nfet_01v8"
  double w = 0, l = 0;
  double coefficient = 0;  // V per unit draw: the kit's expression, delvto(z = 1) - delvto(z = 0)
};

struct JobStimulus {
  double t1, t2, t3, t4;  // ns: rising ramp t1..t2 (copies a<k>r), falling ramp t3..t4 (copies a<k>f)
};

// One arc of the deck set (`arc` line): its copies are a<k>r<i>_<j> and a<k>f<i>_<j>, driven by
// the ramps of its own grid and measured with its own sense.
struct JobArc {
  std::string name;          // "A>X"
  std::string timing_sense;  // positive_unate or negative_unate
  std::size_t n_slews = 0, n_loads = 0;
  std::vector<JobStimulus> stimulus;  // per slew index (`stimulus` lines)
};

// One copy of the cell in the deck: arc k, grid point (i, j), related pin rising (instance
// xa<k>r<i>_<j>) or falling (xa<k>f<i>_<j>). The arc comes last: {i, j, rise} is a copy of arc 0.
struct JobCopy {
  std::size_t i = 0, j = 0;
  bool input_rise = true;
  std::size_t arc = 0;
  std::string tag() const;  // "a0r3_4"
  bool operator==(const JobCopy& o) const { return arc == o.arc && i == o.i && j == o.j && input_rise == o.input_rise; }
};
// Parses a tag "a<k>r<i>_<j>" / "a<k>f<i>_<j>"; throws gbw::Error naming `where`.
JobCopy parseJobCopy(const std::string& tag, const std::string& where);

// The time-step settings of one transient: ngspice's print step, the largest step, reltol.
struct RunSettings {
  double tstep_ps = 1, tmax_ps = 2, reltol = 1e-4;
  std::string analysis(double tstop_ns) const;  // "tran 1p 4.2n 0 0.5p"
};

// Everything a worker needs, written by the parent as text (job.tsv).
struct Job {
  std::string deck;      // path of the rendered deck (relative: to the job file's folder)
  std::string samples;   // path of samples.tsv (relative: to the job file's folder)
  std::string corner, section;
  double temperature_c = 0, supply_v = 0;
  double probe_nfet_delvto = 0, probe_pfet_delvto = 0;  // expected nominal values (kit expression)
  double tstop_ns = 0;
  // The deck's own settings (`steps` line). Without one the worker runs the deck's own .tran;
  // with one, every transient is run as `tran` at these settings after `option reltol`, and a
  // caller may run the loaded deck at other settings (the convergence reference, the pilot).
  bool has_settings = false;
  RunSettings settings;
  // A deck whose copies stop the run at their stop levels (fractions of supply).
  bool autostop = false;
  double stop_rise = 0.9, stop_fall = 0.1;
  double in_rise = 0.5, in_fall = 0.5, out_rise = 0.5, out_fall = 0.5;
  double lo_rise = 0.2, up_rise = 0.8, lo_fall = 0.2, up_fall = 0.8, derate = 1.0;
  // The arcs of the deck set, in the order of their copies' arc index (all of the set, whether
  // or not this deck holds copies of each).
  std::vector<JobArc> arcs;
  // The copies in the deck; without `copy` lines, every copy of every arc (both edges).
  std::vector<JobCopy> copies;
  // The copies whose related pin is driven through a zero-volt source Vpin<tag> (`pincap` lines):
  // the worker integrates its current over the input ramp (docs/pincap.md).
  std::vector<JobCopy> pincap;
  std::vector<JobDevice> devices;
  bool background = true;  // run each transient with bg_run / bg_tran
};

void writeJob(const std::string& path, const Job& job);
Job readJob(const std::string& path);  // throws gbw::Error on a malformed file

// One measured edge of one copy of one sample.
struct PointResult {
  std::size_t sample, i, j;
  bool output_rising;
  double delay_ns, transition_ns;
  double stop_ns = 0;  // when the output crossed its stop level (the copy's end of run)
  // The output's level at the first and at the last time point of the run (V): the edge the copy
  // shows, whatever sense it was measured for (the run record's observed sense).
  double out_start_v = 0, out_end_v = 0;
  std::size_t arc = 0;
  bool input_rise = true;
  // A pin-capacitance copy: the charge its input source delivered into the related pin over the
  // input ramp (0-100 %), in fC (negative for a falling input).
  bool has_charge = false;
  double charge_fc = 0;
  JobCopy copy() const { return JobCopy{i, j, input_rise, arc}; }
};

class Session;

// The bench of one worker: its session, the loaded deck and the sample set. Steps are separate so
// that tests can look between them (the shared-draw test reads delvto back after applySample).
class WorkerBench {
 public:
  // Reads the job and the sample set, enters run_dir, writes its .spiceinit, starts ngspice.
  WorkerBench(const std::string& job_path, const std::string& run_dir);
  ~WorkerBench();
  // Loads the deck (once per worker) and reads back every device's nominal delvto in every
  // copy. Returns the seconds it took.
  double load();
  // The corner probe of the specification, section 3, on the loaded deck.
  void probe();
  // Applies sample k's draws to every device in every copy of the deck. Returns the seconds.
  double applySample(std::size_t k);
  // Puts every device of every copy back at its nominal delvto (all z = 0).
  double applyNominal();
  // Runs the transient and measures every copy of the deck. `k` names the sample in messages and
  // results. `at`: other time-step settings than the job's (needs a job with a `steps` line).
  std::vector<PointResult> simulate(std::size_t k, double* transient_s, double* measure_s, std::size_t* points,
                                    const RunSettings* at = nullptr);
  // copy 0: the grid point's copy of arc `arc` whose related pin rises (xa<k>r); 1: falls
  // (xa<k>f). Throws when the copy is not in this deck.
  double readDelvto(int copy, std::size_t i, std::size_t j, std::size_t device, std::size_t arc = 0);
  std::string delvtoPath(int copy, std::size_t i, std::size_t j, std::size_t device, std::size_t arc = 0) const;
  std::size_t copyIndex(int copy, std::size_t i, std::size_t j, std::size_t arc = 0) const;
  std::size_t copyCount() const { return job_.copies.size(); }
  std::size_t sampleCount() const;
  const Job& job() const { return job_; }
  Session& session() { return *session_; }

 private:
  double applyZ(const std::vector<double>* z);
  Job job_;
  std::unique_ptr<stats::SampleSet> samples_;
  std::unique_ptr<Session> session_;
  std::vector<std::vector<double>> nominal_;
};

// Runs samples [first, last) with sample % stride == offset that are not yet in the worker's
// results file; appends results per sample. Returns the process exit code.
int runWorker(const std::string& job_path, const std::string& run_dir, std::size_t offset,
              std::size_t stride, bool verbose);

// The worker as a server of its loaded deck (`gbw worker --serve`), for the pilot of the grouping
// rule, the convergence test and the benchmark: it loads the deck once, runs the corner probe,
// then reads commands, one per line, from `in` and answers on `out`:
//   nominal                        -> "ok"            (every device at z = 0)
//   sample K                       -> "ok"            (sample K's draws)
//   run TSTEP_PS TMAX_PS RELTOL    -> one line per copy
//                                     "copy TAG DELAY_NS TRANSITION_NS STOP_NS OUT_START_V OUT_END_V CHARGE_FC"
//                                     (CHARGE_FC "-" for a copy that measures no pin capacitance),
//                                     then "done CPU_S POINTS" (the transient's CPU seconds of
//                                     this process and its time-point count)
//   run                            -> the same at the job's own settings
//   quit                           -> the worker exits 0
// A failure answers "error MESSAGE" and the worker exits with kExitFailed.
int serveWorker(const std::string& job_path, const std::string& run_dir, int in_fd, int out_fd);

// Reads a worker's results file (sample, copy tag, output edge, delay_ns, transition_ns,
// charge_fc or "-"; docs/formats.md, "Worker results").
std::vector<PointResult> readResults(const std::string& path);
// The corner probe of the specification, section 3, run on every deck load: values read back
// from the loaded deck (the nominal delvto of one nfet and one pfet_hvt instance, which depend on
// the section's parameters; the circuit temperature; the supply) compared with the corner table.
// Throws gbw::Error naming each mismatch.
void cornerProbe(Session& s, const Job& job, const std::string& nfet_path, const std::string& pfet_path);

}  // namespace gbw::spice
