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
  cv_.notify_all();  // a background run waiting for its thread's end sees the request too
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
  std::lock_guard<std::mutex> lk(mu_);
  if (static_cast<std::size_t>(all->veccount) != wf_.names.size()) return;  // checked after run
  for (int i = 0; i < all->veccount; ++i) wf_.columns[i].push_back(all->vecsa[i]->creal);
}

void Session::onThread(bool ended) {
  std::lock_guard<std::mutex> lk(mu_);
  thread_states_.push_back(ended);
  if (ended) {
    bg_done_ = true;
    cv_.notify_all();
  }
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
  {
    std::lock_guard<std::mutex> lk(mu_);
    wf_ = Waveforms{};
    bg_done_ = false;
  }
  const std::size_t before = output_.size();
  if (background) {
    command(analysis.empty() ? std::string("bg_run") : "bg_" + analysis);
    std::unique_lock<std::mutex> lk(mu_);
    // Limits by count, never by seconds: the thread reports its end through the callback.
    cv_.wait(lk, [&] { return bg_done_ || exit_requested_; });
  } else {
    command(analysis.empty() ? std::string("run") : analysis);
  }
  checkExit();
  std::vector<std::string> errors;
  for (std::size_t i = before; i < output_.size(); ++i)
    if (isErrorLine(output_[i])) errors.push_back(output_[i]);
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
