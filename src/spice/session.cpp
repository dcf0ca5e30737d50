#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <sstream>

#include "core/error.h"
#include "spice/bgwait.h"

extern "C" int ngSpice_Reset(void);  // exported by libngspice-45, not declared in its header

namespace gbw::spice {
namespace {

std::atomic<Session*> g_session{nullptr};

int cbChar(char* s, int, void* self) {
  static_cast<Session*>(self)->onChar(s);
  return 0;
}
int cbStat(char* s, int, void* self) {
  static_cast<Session*>(self)->onStat(s);
  return 0;
}
int cbExit(int status, NG_BOOL unload, NG_BOOL quit, int, void* self) {
  static_cast<Session*>(self)->onExit(status, unload, quit);
  return 0;
}
int cbData(pvecvaluesall v, int n, int, void* self) {
  static_cast<Session*>(self)->onData(v, n);
  return 0;
}
int cbInit(pvecinfoall v, int, void* self) {
  static_cast<Session*>(self)->onInitData(v);
  return 0;
}
int cbThread(NG_BOOL ended, int, void* self) {
  static_cast<Session*>(self)->onThread(ended);
  return 0;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// ngspice prefixes lines written to stderr with "stderr ".
bool isErrorLine(const std::string& l) {
  const std::string s = lower(l);
  return s.find("error") != std::string::npos || s.find("timestep too small") != std::string::npos ||
         s.find("singular matrix") != std::string::npos ||
         s.find("simulation interrupted") != std::string::npos ||
         s.find("aborted") != std::string::npos;
}

}  // namespace

int Waveforms::index(const std::string& name) const {
  const std::string n = lower(name);
  for (std::size_t i = 0; i < names.size(); ++i)
    if (names[i] == n) return static_cast<int>(i);
  return -1;
}

const std::vector<double>& Waveforms::column(const std::string& name) const {
  const int i = index(name);
  if (i < 0) throw Error("no vector '" + name + "' in the transient's data");
  return columns[static_cast<std::size_t>(i)];
}

Session::Session() {
  Session* expected = nullptr;
  if (!g_session.compare_exchange_strong(expected, this))
    throw Error("one ngspice session per process: a session exists already");
  wait_ = std::make_shared<BackgroundWait>();
  const int rc = ngSpice_Init(cbChar, cbStat, cbExit, cbData, cbInit, cbThread, this);
  if (rc != 0) throw Error("ngSpice_Init failed with code " + std::to_string(rc));
  // One thread per ngspice run (the default OpenMP team is 2).
  command("set num_threads=1");
}

Session::~Session() { g_session.store(nullptr); }

void Session::onChar(const char* text) {
  std::lock_guard<std::mutex> lk(mu_);
  output_.emplace_back(text ? text : "");
}

void Session::onStat(const char* text) {
  ++status_calls_;
  if (progress_ && text) progress_(text);
}

void Session::onExit(int status, bool, bool quit) {
  std::lock_guard<std::mutex> lk(mu_);
  exit_requested_ = true;
  exit_status_ = status;
  output_.emplace_back(std::string("controlled exit requested by ngspice, status ") +
                       std::to_string(status) + (quit ? " (quit)" : " (error)"));
  wait_->exitRequested();  // a background run waiting for its thread's end sees the request too
}

void Session::onInitData(void* p) {
  auto* info = static_cast<pvecinfoall>(p);
  std::lock_guard<std::mutex> lk(mu_);
  wf_ = Waveforms{};
  for (int i = 0; i < info->veccount; ++i) {
    wf_.names.push_back(lower(info->vecs[i]->vecname));
    wf_.columns.emplace_back();
  }
}

void Session::onData(void* p, int) {
  auto* all = static_cast<pvecvaluesall>(p);
  ++data_calls_;
  // Counted for the run's bound; beyond it nothing more is kept (the run fails).
  const bool keep = wait_->point();
  std::lock_guard<std::mutex> lk(mu_);
  if (!keep) collecting_ = false;
  if (!collecting_) return;
  if (static_cast<std::size_t>(all->veccount) != wf_.names.size()) return;  // checked after run
  for (int i = 0; i < all->veccount; ++i) wf_.columns[i].push_back(all->vecsa[i]->creal);
}

void Session::onThread(bool ended) {
  {
    std::lock_guard<std::mutex> lk(mu_);
    thread_states_.push_back(ended);
  }
  // Called on the background thread itself: the start report arms the guard that reports the
  // thread's exit (spice/bgwait.h).
  if (ended) wait_->ended();
  else wait_->started(wait_);
}

void Session::checkExit() {
  if (!exit_requested_) return;
  // ngspice's own explanation (its stderr lines before the request), so that the worker's
  // message names the undefined parameter or the bad expression.
  std::string why;
  {
    std::lock_guard<std::mutex> lk(mu_);
    std::vector<std::string> err;
    for (const auto& l : output_)
      if (l.rfind("stderr ", 0) == 0) err.push_back(l.substr(7));
    for (std::size_t i = err.size() > 8 ? err.size() - 8 : 0; i < err.size(); ++i) why += "\n  " + err[i];
  }
  throw ControlledExit("ngspice requested a controlled exit (status " + std::to_string(exit_status_) +
                       "); the library is unusable in this process" + (why.empty() ? "" : ":" + why));
}

void Session::command(const std::string& cmd) {
  checkExit();
  std::vector<char> buf(cmd.begin(), cmd.end());
  buf.push_back('\0');
  ngSpice_Command(buf.data());
  checkExit();
}

void Session::loadDeck(const std::vector<std::string>& lines) {
  checkExit();
  std::vector<std::vector<char>> store;
  store.reserve(lines.size());
  std::vector<char*> ptrs;
  for (const auto& l : lines) {
    store.emplace_back(l.begin(), l.end());
    store.back().push_back('\0');
    ptrs.push_back(store.back().data());
  }
  ptrs.push_back(nullptr);
  deck_tran_.clear();
  for (const auto& l : lines) {
    std::size_t a = l.find_first_not_of(" \t");
    if (a != std::string::npos && lower(l.substr(a, 5)) == ".tran") deck_tran_.assign(1, l.substr(a));
  }
  const std::size_t before = output_.size();
  ngSpice_Circ(ptrs.data());
  ++deck_loads_;
  checkExit();
  for (std::size_t i = before; i < output_.size(); ++i) {
    const std::string s = lower(output_[i]);
    if (s.find("error") != std::string::npos && s.find("warning") == std::string::npos)
      throw Error("ngspice reported an error while loading the deck: " + output_[i]);
  }
}

Waveforms Session::run(double tstop, bool background, const std::string& analysis, bool may_stop_early) {
  checkExit();
  // The bound of this run's accepted time points, from the analysis that runs.
  std::string tran_words = analysis;
  if (tran_words.empty()) {
    if (deck_tran_.empty()) throw Error("no .tran in the loaded deck and no analysis given: the run's bound of time points cannot be derived");
    tran_words = deck_tran_[0];
  }
  const TranSpan span = parseTran(tran_words);
  const std::size_t bound = pointBound(span.span_s, span.tmax_s);
  {
    std::lock_guard<std::mutex> lk(mu_);
    wf_ = Waveforms{};
    collecting_ = true;
  }
  wait_->begin(bound);
  last_bound_ = bound;
  last_points_ = 0;
  auto overBound = [&](std::size_t points, const char* what) {
    char b[320];
    std::snprintf(b, sizeof b,
                  "transient %s: %zu accepted time points reported by the data callback, beyond the bound of %zu "
                  "(%.6g s over the largest step %.6g s, x %zu, + %zu; spice/bgwait.h)",
                  what, points, bound, span.span_s, span.tmax_s, kPointsPerLargestStep, kPointAllowance);
    return Error(b);
  };
  const std::size_t before = output_.size();
  if (background) {
    command(analysis.empty() ? std::string("bg_run") : "bg_" + analysis);
    // ngspice refuses a background command while its thread runs ("cannot execute"): no thread
    // was started, so no report will come.
    {
      std::lock_guard<std::mutex> lk(mu_);
      for (std::size_t i = before; i < output_.size(); ++i)
        if (lower(output_[i]).find("cannot execute") != std::string::npos)
          throw Error("ngspice refused the background run: " + output_[i]);
    }
    // Limits by count, never by seconds: the thread reports its end through the callback; the
    // count of accepted points bounds the run; the thread's own exit ends the wait when its end
    // report is missing.
    const BackgroundWait::Outcome how = wait_->wait();
    last_points_ = wait_->points();
    switch (how) {
      case BackgroundWait::Outcome::ended:
        // Ended before the wait saw its count pass the bound: still beyond it.
        if (last_points_ > bound) throw overBound(last_points_, "failed");
        break;
      case BackgroundWait::Outcome::exit_requested:
        checkExit();
        throw Error("ngspice requested a controlled exit during a background run");
      case BackgroundWait::Outcome::over_bound: {
        ngSpice_Command(const_cast<char*>("bg_halt"));
        const bool reported = wait_->waitForEnd();
        last_points_ = wait_->points();
        checkExit();
        Error e = overBound(last_points_, "halted (bg_halt)");
        if (!reported) throw Error(std::string(e.what()) + "; its thread then ended without reporting its end");
        throw e;
      }
      case BackgroundWait::Outcome::gone_without_report:
        throw Error(std::string("the background thread ended without reporting its end (") +
                    (wait_->startReported() ? "its start was reported" : "not even its start was reported") + ", " +
                    std::to_string(last_points_) + " accepted time points): the run is not complete");
    }
  } else {
    command(analysis.empty() ? std::string("run") : analysis);
    last_points_ = wait_->points();
    if (last_points_ > bound) throw overBound(last_points_, "failed");
  }
  checkExit();
  std::vector<std::string> errors;
  {
    std::lock_guard<std::mutex> lk(mu_);
    for (std::size_t i = before; i < output_.size(); ++i)
      if (isErrorLine(output_[i])) errors.push_back(output_[i]);
  }
  Waveforms wf;
  {
    std::lock_guard<std::mutex> lk(mu_);
    wf = std::move(wf_);
    wf_ = Waveforms{};
  }
  if (!errors.empty()) throw Error("transient failed: " + errors.front());
  const int t = wf.index("time");
  if (t < 0 || wf.columns[t].empty()) throw Error("transient failed: no time vector was sent");
  const double tend = wf.columns[t].back();
  if (tend > tstop * (1 + 1e-6) || (!may_stop_early && std::fabs(tend - tstop) > 1e-6 * tstop)) {
    char b[160];
    std::snprintf(b, sizeof b, "transient failed: time vector ends at %.6g s, tstop %.6g s", tend, tstop);
    throw Error(b);
  }
  for (const auto& c : wf.columns)
    if (c.size() != wf.columns[t].size())
      throw Error("transient data incomplete: vectors of unequal length");
  return wf;
}

double parseSpiceNumber(const std::string& word) {
  const char* b = word.c_str();
  char* end = nullptr;
  const double v = std::strtod(b, &end);
  if (end == b || !std::isfinite(v)) throw Error("'" + word + "' is not a SPICE number");
  const std::string suf = lower(std::string(end));
  double scale = 1;
  if (suf.rfind("meg", 0) == 0) scale = 1e6;
  else if (!suf.empty()) {
    switch (suf[0]) {
      case 'f': scale = 1e-15; break;
      case 'p': scale = 1e-12; break;
      case 'n': scale = 1e-9; break;
      case 'u': scale = 1e-6; break;
      case 'm': scale = 1e-3; break;
      case 'k': scale = 1e3; break;
      case 'g': scale = 1e9; break;
      case 't': scale = 1e12; break;
      case 's': scale = 1; break;  // a unit alone ("5s")
      default: throw Error("'" + word + "' is not a SPICE number");
    }
  }
  for (char c : suf)
    if (!std::isalpha(static_cast<unsigned char>(c))) throw Error("'" + word + "' is not a SPICE number");
  return v * scale;
}

TranSpan parseTran(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> w;
  for (std::string x; in >> x;) w.push_back(x);
  if (w.empty() || (lower(w[0]) != "tran" && lower(w[0]) != ".tran"))
    throw Error("'" + text + "' is not a transient analysis");
  std::vector<double> v;
  for (std::size_t i = 1; i < w.size(); ++i) {
    if (lower(w[i]) == "uic") continue;
    v.push_back(parseSpiceNumber(w[i]));
  }
  if (v.size() < 2 || v.size() > 4) throw Error("'" + text + "': a transient needs tstep tstop [tstart [tmax]]");
  const double tstep = v[0], tstop = v[1], tstart = v.size() > 2 ? v[2] : 0.0;
  if (!(tstep > 0) || !(tstop > tstart) || tstart < 0) throw Error("'" + text + "': tstep, tstop or tstart out of order");
  TranSpan s;
  s.span_s = tstop;  // every point from 0 is computed, even those before tstart
  s.tmax_s = v.size() > 3 && v[3] > 0 ? v[3] : std::min(tstep, (tstop - tstart) / 50.0);
  return s;
}

std::vector<double> Session::vector(const std::string& name) {
  checkExit();
  pvector_info v = ngGet_Vec_Info(const_cast<char*>(name.c_str()));
  if (!v || !v->v_realdata || v->v_length <= 0) throw Error("ngspice has no real vector '" + name + "'");
  // The struct is shared and overwritten by the next call: copy length and data first.
  const int n = v->v_length;
  std::vector<double> out(v->v_realdata, v->v_realdata + n);
  return out;
}

double Session::printValue(const std::string& expr) {
  const std::size_t before = output_.size();
  command("print " + expr);
  for (std::size_t i = before; i < output_.size(); ++i) {
    std::string s = output_[i];
    if (s.rfind("stdout ", 0) == 0) s = s.substr(7);
    const auto eq = s.find(" = ");
    if (eq == std::string::npos) continue;
    std::string lhs = s.substr(0, eq);
    while (!lhs.empty() && std::isspace(static_cast<unsigned char>(lhs.back()))) lhs.pop_back();
    if (lower(lhs) != lower(expr)) continue;
    try {
      std::size_t used = 0;
      const std::string rhs = s.substr(eq + 3);
      const double v = std::stod(rhs, &used);
      return v;
    } catch (const std::exception&) {
      break;
    }
  }
  throw Error("ngspice printed no value for '" + expr + "'");
}

}  // namespace gbw::spice
