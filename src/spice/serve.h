// The parent's side of `gbw worker --serve`: a worker process that loads one deck once and runs
// it on command (nominal or a sample's draws, at the job's settings or at others). The pilot of
// the grouping rule, the convergence test (A1) and the benchmark drive their decks through it.
// Every answer is parsed; an error line, a malformed line or a worker that ends without an
// answer throws gbw::Error with the worker's own message.
#pragma once
#include <sys/types.h>

#include <string>
#include <vector>

#include "spice/worker.h"

namespace gbw::spice {

struct ServedCopy {
  std::string tag;  // "a0r3_4"
  double delay_ns = 0, transition_ns = 0, stop_ns = 0;
  double out_start_v = 0, out_end_v = 0;  // the output's level at the run's first and last point
  bool has_charge = false;                // a pin-capacitance copy: the input charge over its ramp (fC)
  double charge_fc = 0;
};

struct ServedRun {
  std::vector<ServedCopy> copies;
  double cpu_s = 0;         // the worker process's CPU seconds for the transient and measurement
  std::size_t points = 0;   // time points of the transient
};

class ServedWorker {
 public:
  // Starts `program worker --job JOB --dir DIR --serve` and waits until the deck is loaded and the
  // corner probe passed. The worker's stderr goes to DIR/worker.err.
  ServedWorker(const std::string& program, const std::string& job, const std::string& dir);
  ~ServedWorker();  // asks the worker to quit and reaps it
  ServedWorker(const ServedWorker&) = delete;
  ServedWorker& operator=(const ServedWorker&) = delete;

  void nominal();
  void sample(std::size_t k);
  // At the job's own settings, or at `at`.
  ServedRun run(const RunSettings* at = nullptr);
  std::size_t copyCount() const { return copies_; }
  const std::string& dir() const { return dir_; }

 private:
  std::string expectLine(const std::string& what);
  [[noreturn]] void fail(const std::string& what, const std::string& detail);
  void send(const std::string& line);
  std::string dir_;
  pid_t pid_ = -1;
  int to_ = -1, from_ = -1;
  std::size_t copies_ = 0;
  std::string buffer_;
};

}  // namespace gbw::spice
