// One libngspice session per process (the library keeps all its state global). The session
// registers every callback of the shared API: output text, status (progress), controlled exit,
// init data and per-point vector data, and background-thread state.
#pragma once
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <string>
#include <vector>

namespace gbw::spice {

class BackgroundWait;

// Thrown when ngspice asked for a controlled exit: the library is unusable from then on and the
// worker process must exit with an error (its parent starts a new one).
class ControlledExit : public std::runtime_error {
 public:
  explicit ControlledExit(const std::string& w) : std::runtime_error(w) {}
};

// The vectors of one transient, collected from the SendInitData/SendData callbacks.
struct Waveforms {
  std::vector<std::string> names;             // lower-case vector names, as ngspice sends them
  std::vector<std::vector<double>> columns;   // one column per name, one value per accepted point
  int index(const std::string& name) const;   // -1 when absent
  const std::vector<double>& column(const std::string& name) const;  // throws gbw::Error
};

class Session {
 public:
  // Initializes libngspice in this process. Only one Session may exist per process.
  Session();
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // Sends one command; throws ControlledExit when ngspice asked to exit during it.
  void command(const std::string& cmd);
  // Loads a deck (one string per line). Counts deck loads. Throws gbw::Error when ngspice reports
  // an error while parsing, ControlledExit on a controlled exit.
  void loadDeck(const std::vector<std::string>& lines);
  int deckLoads() const { return deck_loads_; }

  // Runs the loaded analysis in the foreground ("run") or in ngspice's background thread
  // ("bg_run", waiting for the thread-state callback to report its end). `analysis`, when given,
  // is run in its place ("tran 1p 4n 0 0.5p" as "tran ..." or "bg_tran ..."): the loaded circuit
  // at other time-step settings, with no reload. Returns the vectors sent through SendData.
  // Throws gbw::Error when the output text reports a failure, when the `time` vector goes beyond
  // tstop, or when it ends before tstop unless `may_stop_early` (a deck with autostop, whose
  // caller checks that every edge is complete); a failed transient calls no ControlledExit.
  // Every run is bounded by a count of accepted time points, pointBound(tstop - tstart, tmax) of
  // the analysis that runs (the explicit one, or the loaded deck's .tran; spice/bgwait.h): a
  // background run beyond it is halted (bg_halt) and fails naming the count; a foreground run
  // beyond it fails after it returns. A background run also fails when ngspice refuses the
  // background command, and when its thread ends without reporting its end.
  Waveforms run(double tstop, bool background, const std::string& analysis = "", bool may_stop_early = false);
  // The bound and the accepted time points of the last run.
  std::size_t lastPointBound() const { return last_bound_; }
  std::size_t lastPoints() const { return last_points_; }

  // Reads a real vector after a run or a `let`/`print`-able expression such as
  // "@m.x1.msky130_fd_pr__nfet_01v8[delvto]". Throws gbw::Error when absent.
  std::vector<double> vector(const std::string& name);
  // Sends `print expr` and parses "name = value"; throws gbw::Error when not printed.
  double printValue(const std::string& expr);

  // Output text since the last clear (both stdout and stderr of ngspice, one line per entry).
  const std::vector<std::string>& output() const { return output_; }
  void clearOutput() { output_.clear(); }

  // Progress: called with ngspice's status text ("tran: 45.3%") from the status callback.
  void setProgress(std::function<void(const std::string&)> f) { progress_ = std::move(f); }
  // Background-thread states seen, in order (false = thread started, true = thread ended), as
  // the BGThreadRunning callback reports them in ngspice-45.
  const std::vector<bool>& threadStates() const { return thread_states_; }
  int statusCallbacks() const { return status_calls_; }
  int dataCallbacks() const { return data_calls_; }

  // Callback entry points (public for the C trampolines).
  void onChar(const char* text);
  void onStat(const char* text);
  void onExit(int status, bool unload, bool quit);
  void onInitData(void* info);
  void onData(void* values, int count);
  void onThread(bool ended);

 private:
  void checkExit();
  std::vector<std::string> output_;
  std::function<void(const std::string&)> progress_;
  std::vector<bool> thread_states_;
  int deck_loads_ = 0, status_calls_ = 0, data_calls_ = 0;
  bool exit_requested_ = false;
  int exit_status_ = 0;
  Waveforms wf_;
  std::mutex mu_;
  std::shared_ptr<BackgroundWait> wait_;
  std::vector<std::string> deck_tran_;   // the loaded deck's .tran line, as words
  bool collecting_ = true;              // false once a run passed its bound of points
  std::size_t run_points_ = 0, run_bound_ = 0, last_points_ = 0, last_bound_ = 0;
};

// The span (tstop - tstart) and the largest step in seconds of a transient analysis, from its
// words ("tran 1p 4n 0 0.5p", ".tran 10p 5n"); without a largest step, ngspice's own: the smaller
// of tstep and span / 50. Throws gbw::Error on anything else.
struct TranSpan {
  double span_s = 0, tmax_s = 0;
};
TranSpan parseTran(const std::string& words);
// A SPICE number with its scale suffix (f p n u m k meg g t, any unit letters after it).
double parseSpiceNumber(const std::string& word);

}  // namespace gbw::spice
