// The wait for ngspice's background thread (bg_run, bg_tran), bounded by counts, never by seconds
// (the GuardbandWatch issue 6, item 8). The wait ends on exactly one of:
//   - the thread's end report (the BGThreadRunning callback with "ended");
//   - a controlled-exit request;
//   - more accepted time points (SendData callbacks) than the run's bound: the caller halts the
//     run (bg_halt) and fails naming the count;
//   - the thread itself ending without its end report: a guard made on the thread by its start
//     report reports the thread's exit (a thread_local object destroyed when the thread ends), so
//     a lost report fails the run instead of leaving the wait without an end.
// The state is shared (std::shared_ptr) with the guard, so a thread that outlives the session
// touches no freed memory.
#pragma once
#include <condition_variable>
#include <cstddef>
#include <memory>
#include <mutex>
#include <string>

namespace gbw::spice {

// The bound of accepted time points of one transient: the count its largest step allows, times
// kPointsPerLargestStep (its mean step may be that much finer than the largest one), plus
// kPointAllowance for the breakpoints of the sources. ceil(span / tmax) * 20 + 2000. The bench's
// decks take 0.25-0.6 points per largest step (groups.tsv of the 100-sample CI run: 272-831
// points); a run that needs more than 20 is not a run the bench's settings were validated for.
inline constexpr std::size_t kPointsPerLargestStep = 20;
inline constexpr std::size_t kPointAllowance = 2000;
std::size_t pointBound(double span_s, double tmax_s);

class BackgroundWait {
 public:
  enum class Outcome { ended, exit_requested, over_bound, gone_without_report };

  // Before the background command: a new run with this bound of accepted points.
  void begin(std::size_t max_points);
  // The thread's start report; must be called on the background thread itself (it arms the
  // guard that reports the thread's exit).
  void started(const std::shared_ptr<BackgroundWait>& self);
  // One accepted time point. Returns false beyond the bound (the caller stops collecting).
  bool point();
  void ended();
  void exitRequested();
  // The guard: the thread has exited.
  void gone();

  // Waits until one of the outcomes holds (see above); the first that held is returned.
  Outcome wait();
  // After an over_bound outcome and the caller's halt: waits for the thread's end report or its
  // exit, whichever comes first. Returns true when the end report came.
  bool waitForEnd();

  std::size_t points() const;
  std::size_t bound() const;
  bool startReported() const;

 private:
  mutable std::mutex mu_;
  std::condition_variable cv_;
  std::size_t max_points_ = 0, points_ = 0;
  bool started_ = false, ended_ = false, exit_ = false, gone_ = false;
  unsigned generation_ = 0;
  friend struct ThreadExitGuard;
};

const char* outcomeName(BackgroundWait::Outcome o);

}  // namespace gbw::spice
