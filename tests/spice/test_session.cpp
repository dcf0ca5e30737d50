// The libngspice session: both run modes, the callbacks, controlled exits and failed transients.
// Every test runs its session in a forked child (one session per process; a controlled exit
// leaves the library unusable); a child that crashes or ends with a nonzero code fails the test.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <future>
#include <memory>
#include <string>
#include <thread>
#include <vector>

#include "child.h"
#include "core/error.h"
#include "spice/bgwait.h"
#include "spice/session.h"

using gbw::testing::ChildResult;
using gbw::testing::failures;
using gbw::testing::runInChild;
using gbw::spice::Session;

namespace {

std::vector<std::string> deckLines(const std::string& name) {
  const std::string path = std::string(GBW_CASES_DIR) + "/" + name;
  std::ifstream in(path);
  if (!in) throw gbw::Error("test case deck not found: " + path);
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  return lines;
}

// The RC deck through one run mode; checks written to the report, "FAIL " marks a failed one.
void rcRun(std::ostream& rep, bool background) {
  Session s;
  std::vector<std::string> progress;
  s.setProgress([&](const std::string& t) { progress.push_back(t); });
  s.loadDeck(deckLines("rc.sp"));
  const auto wf = s.run(5e-9, background);
  const auto& t = wf.column("time");
  const auto& out = wf.column("out");
  rep << "points " << t.size() << " last_time " << t.back() << " data_callbacks " << s.dataCallbacks()
      << " status_callbacks " << s.statusCallbacks() << " progress_calls " << progress.size() << "\n";
  rep << "thread_states";
  for (bool b : s.threadStates()) rep << ' ' << (b ? "end" : "start");
  rep << "\n";
  if (std::fabs(t.back() - 5e-9) > 1e-15) rep << "FAIL time vector ends at " << t.back() << ", not at tstop 5 ns\n";
  if (t.size() < 10) rep << "FAIL only " << t.size() << " time points\n";
  if (s.dataCallbacks() < static_cast<int>(t.size()))
    rep << "FAIL " << s.dataCallbacks() << " data callbacks for " << t.size() << " points\n";
  if (out.size() != t.size()) rep << "FAIL v(out) has " << out.size() << " values for " << t.size() << " times\n";
  // The RC (tau 1 ns) charged for 3.9 ns after the step: 1 - exp(-3.9) of 1 V, within the solver's error.
  if (std::fabs(out.back() - (1 - std::exp(-3.95))) > 0.02) rep << "FAIL v(out) at tstop is " << out.back() << "\n";
  if (s.statusCallbacks() < 1) rep << "FAIL the status callback was never called\n";
  if (static_cast<int>(progress.size()) != s.statusCallbacks())
    rep << "FAIL progress function called " << progress.size() << " times for " << s.statusCallbacks() << " status callbacks\n";
  bool saw_tran = false;
  for (const auto& p : progress) {
    rep << "progress " << p << "\n";
    if (p.find("tran") != std::string::npos || p.find("--ready--") != std::string::npos) saw_tran = true;
  }
  if (!saw_tran) rep << "FAIL no progress text names the transient or its end\n";
  const auto& st = s.threadStates();
  if (background) {
    if (st.size() != 2 || st[0] != false || st[1] != true)
      rep << "FAIL background run: thread states are not exactly (start, end)\n";
  } else if (!st.empty()) {
    rep << "FAIL foreground run reported " << st.size() << " background-thread states\n";
  }
}

void expectClean(const ChildResult& r) {
  EXPECT_TRUE(r.ok()) << r.describe();
  EXPECT_EQ(failures(r.out), "") << r.out;
}

}  // namespace

TEST(Session, BackgroundRunReportsThreadStartAndEndAndReachesTstop) {
  const ChildResult r = runInChild([](std::ostream& rep) { rcRun(rep, true); });
  expectClean(r);
  EXPECT_NE(r.out.find("thread_states start end\n"), std::string::npos) << r.out;
}

TEST(Session, ForegroundRunReachesTstopWithNoThreadStates) {
  const ChildResult r = runInChild([](std::ostream& rep) { rcRun(rep, false); });
  expectClean(r);
  EXPECT_NE(r.out.find("thread_states\n"), std::string::npos) << r.out;
}

// A run long enough for ngspice to report its progress: the status callback passes "tran: N%"
// texts, rising, then "--ready--", to the progress function, in both run modes.
TEST(Session, StatusCallbackReportsTransientProgress) {
  for (bool bg : {true, false}) {
    const ChildResult r = runInChild([bg](std::ostream& rep) {
      Session s;
      std::vector<std::string> progress;
      s.setProgress([&](const std::string& t) { progress.push_back(t); });
      s.loadDeck(deckLines("rc_long.sp"));
      s.run(400e-9, bg);
      double last = -1;
      int percents = 0;
      for (const auto& p : progress) {
        if (p.rfind("tran: ", 0) != 0) continue;
        const double v = std::stod(p.substr(6));
        if (v <= last) rep << "FAIL progress went from " << last << " % to " << v << " %\n";
        last = v;
        ++percents;
      }
      rep << "percent reports " << percents << ", status callbacks " << s.statusCallbacks() << "\n";
      if (percents < 1) rep << "FAIL no 'tran: N%' progress text\n";
      if (progress.empty() || progress.back() != "--ready--") rep << "FAIL the last status text is not --ready--\n";
      if (static_cast<int>(progress.size()) != s.statusCallbacks()) rep << "FAIL progress calls != status callbacks\n";
    });
    expectClean(r);
  }
}

TEST(Session, TwoRunsOfOneLoadedDeckGiveTheSameWaveform) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("rc.sp"));
    const auto a = s.run(5e-9, true);
    const auto b = s.run(5e-9, false);
    if (a.column("out") != b.column("out")) rep << "FAIL background and foreground runs differ\n";
    if (s.deckLoads() != 1) rep << "FAIL deckLoads " << s.deckLoads() << "\n";
    if (s.threadStates().size() != 2) rep << "FAIL thread states " << s.threadStates().size() << "\n";
  });
  expectClean(r);
}

TEST(Session, SecondSessionInOneProcessIsRefused) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    try {
      Session t;
      rep << "FAIL a second session was made\n";
    } catch (const gbw::Error& e) {
      rep << "refused: " << e.what() << "\n";
    }
  });
  expectClean(r);
  EXPECT_NE(r.out.find("one ngspice session per process"), std::string::npos) << r.out;
}

// An undefined .param: ngspice asks for a controlled exit (or the load reports an error naming it).
TEST(Session, UndefinedParamGivesControlledExitOrNamedError) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("undefined_param.sp"));
    s.run(1e-9, false);
    rep << "FAIL the deck loaded and ran\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_TRUE(r.code == gbw::testing::kChildControlledExit || r.code == gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("rload_nowhere"), std::string::npos) << "the message does not name the parameter: " << r.describe();
}

TEST(Session, BadExpressionGivesControlledExitOrNamedError) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("bad_expression.sp"));
    s.run(1e-9, false);
    rep << "FAIL the deck loaded and ran\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_TRUE(r.code == gbw::testing::kChildControlledExit || r.code == gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("1k+*2"), std::string::npos) << "the message does not name the expression: " << r.describe();
}

// After a controlled exit every later command is refused with ControlledExit.
TEST(Session, AfterControlledExitEveryCommandIsRefused) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    try {
      s.loadDeck(deckLines("undefined_param.sp"));
      s.run(1e-9, false);
    } catch (const gbw::spice::ControlledExit& e) {
      rep << "first: " << e.what() << "\n";
    }
    s.command("echo still here");
    rep << "FAIL a command after the controlled exit was accepted\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_EQ(r.code, gbw::testing::kChildControlledExit) << r.describe();
  EXPECT_NE(r.out.find("first: "), std::string::npos) << r.describe();
}

TEST(Session, SingularMatrixTransientThrowsFromRun) {
  for (bool bg : {false, true}) {
    const ChildResult r = runInChild([bg](std::ostream& rep) {
      Session s;
      s.loadDeck(deckLines("singular.sp"));
      s.run(5e-9, bg);
      rep << "FAIL run() returned\n";
    });
    ASSERT_TRUE(r.exited) << r.describe();
    EXPECT_EQ(r.code, gbw::testing::kChildError) << "background " << bg << ": " << r.describe();
    EXPECT_NE(r.out.find("transient failed"), std::string::npos) << r.describe();
  }
}

TEST(Session, TransientEndingBeforeTstopThrowsFromRun) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("short_tran.sp"));
    s.run(5e-9, true);
    rep << "FAIL run() returned\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_EQ(r.code, gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("ends at 3e-09 s, tstop 5e-09 s"), std::string::npos) << r.describe();
}

TEST(Session, VectorAndPrintValueReadBackOrNameTheMissingVector) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("rc.sp"));
    s.run(5e-9, false);
    const auto t = s.vector("time");
    if (t.empty() || std::fabs(t.back() - 5e-9) > 1e-15) rep << "FAIL vector(time) does not end at tstop\n";
    const double r1 = s.printValue("@r1[resistance]");
    if (std::fabs(r1 - 1000.0) > 1e-9) rep << "FAIL @r1[resistance] reads " << r1 << "\n";
    try {
      s.vector("no_such_vector");
      rep << "FAIL a missing vector was returned\n";
    } catch (const gbw::Error& e) {
      if (std::string(e.what()).find("no_such_vector") == std::string::npos) rep << "FAIL message: " << e.what() << "\n";
    }
    try {
      s.printValue("no_such_vector");
      rep << "FAIL a missing value was printed\n";
    } catch (const gbw::Error& e) {
      if (std::string(e.what()).find("no_such_vector") == std::string::npos) rep << "FAIL message: " << e.what() << "\n";
    }
  });
  expectClean(r);
}

// An explicit analysis replaces the deck's .tran on the loaded circuit, with no reload, in both
// run modes ("tran ..." in the foreground, "bg_tran ..." in the background thread).
TEST(Session, ExplicitAnalysisRunsInPlaceOfTheDecksTran) {
  for (bool bg : {false, true}) {
    const ChildResult r = runInChild([bg](std::ostream& rep) {
      Session s;
      s.loadDeck(deckLines("rc.sp"));  // .tran 10p 5n
      const auto a = s.run(4e-9, bg, "tran 10p 4n 0 5p");
      const auto& t = a.column("time");
      const auto& out = a.column("out");
      if (std::fabs(t.back() - 4e-9) > 1e-15) rep << "FAIL the run at 4 ns ends at " << t.back() << "\n";
      // The largest step 5 ps: no two points further apart.
      double widest = 0;
      for (std::size_t k = 1; k < t.size(); ++k) widest = std::max(widest, t[k] - t[k - 1]);
      if (widest > 5e-12 * (1 + 1e-9)) rep << "FAIL a step of " << widest << " s under a largest step of 5 ps\n";
      if (std::fabs(out.back() - (1 - std::exp(-2.95))) > 0.02) rep << "FAIL v(out) at 4 ns is " << out.back() << "\n";
      // Another analysis on the same loaded deck, then the deck's own .tran again.
      const auto b = s.run(3e-9, bg, "tran 10p 3n");
      if (std::fabs(b.column("time").back() - 3e-9) > 1e-15) rep << "FAIL the run at 3 ns ends at " << b.column("time").back() << "\n";
      const auto c = s.run(5e-9, bg);
      if (std::fabs(c.column("time").back() - 5e-9) > 1e-15) rep << "FAIL the deck's own run ends at " << c.column("time").back() << "\n";
      if (s.deckLoads() != 1) rep << "FAIL deckLoads " << s.deckLoads() << "\n";
      const auto& st = s.threadStates();
      if (bg && st.size() != 6) rep << "FAIL " << st.size() << " thread states for three background runs\n";
      if (!bg && !st.empty()) rep << "FAIL foreground runs reported thread states\n";
      rep << "points " << t.size() << " widest " << widest << "\n";
    });
    expectClean(r);
  }
}

// An explicit analysis whose end differs from the tstop the caller names is refused like the
// deck's own .tran: short of it, or beyond it.
TEST(Session, ExplicitAnalysisEndingElsewhereThanTstopThrows) {
  for (const double tstop : {5e-9, 3e-9}) {
    const ChildResult r = runInChild([tstop](std::ostream& rep) {
      Session s;
      s.loadDeck(deckLines("rc.sp"));
      s.run(tstop, false, "tran 10p 4n");
      rep << "FAIL run() returned\n";
    });
    ASSERT_TRUE(r.exited) << r.describe();
    EXPECT_EQ(r.code, gbw::testing::kChildError) << r.describe();
    EXPECT_NE(r.out.find("ends at 4e-09 s"), std::string::npos) << r.describe();
  }
}

// A deck with `.option autostop` and a .meas ends at the measured crossing, before its tstop:
// accepted only when the caller says the run may stop early, in both run modes.
TEST(Session, EarlyStopAcceptedOnlyWhenMayStopEarly) {
  for (bool bg : {false, true}) {
    const ChildResult ok = runInChild([bg](std::ostream& rep) {
      Session s;
      s.loadDeck(deckLines("rc_autostop.sp"));
      const auto wf = s.run(5e-9, bg, "", true);
      const auto& t = wf.column("time");
      const auto& out = wf.column("out");
      rep << "ends at " << t.back() << " with v(out) " << out.back() << "\n";
      // 0.5 V rising at 1.05 ns + ln 2 x 1 ns (the ramp's midpoint as its start, roughly).
      if (!(t.back() > 1.6e-9 && t.back() < 2.0e-9)) rep << "FAIL the autostopped run ends at " << t.back() << "\n";
      if (!(out.back() >= 0.5 - 1e-3)) rep << "FAIL v(out) at the end is " << out.back() << ", short of 0.5 V\n";
      // With an explicit analysis too (the loaded deck's autostop holds).
      const auto wf2 = s.run(5e-9, bg, "tran 10p 5n 0 5p", true);
      const auto& t2 = wf2.column("time");
      if (!(t2.back() > 1.6e-9 && t2.back() < 2.0e-9)) rep << "FAIL the autostopped explicit run ends at " << t2.back() << "\n";
    });
    expectClean(ok);
    const ChildResult refused = runInChild([bg](std::ostream& rep) {
      Session s;
      s.loadDeck(deckLines("rc_autostop.sp"));
      s.run(5e-9, bg);
      rep << "FAIL run() returned for a run that stopped early\n";
    });
    ASSERT_TRUE(refused.exited) << refused.describe();
    EXPECT_EQ(refused.code, gbw::testing::kChildError) << refused.describe();
    EXPECT_NE(refused.out.find("tstop 5e-09 s"), std::string::npos) << refused.describe();
  }
  // A run that goes beyond tstop is refused even when it may stop early.
  const ChildResult beyond = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("rc.sp"));
    s.run(4e-9, false, "", true);
    rep << "FAIL run() returned for a run beyond tstop\n";
  });
  ASSERT_TRUE(beyond.exited) << beyond.describe();
  EXPECT_EQ(beyond.code, gbw::testing::kChildError) << beyond.describe();
  EXPECT_NE(beyond.out.find("ends at 5e-09 s, tstop 4e-09 s"), std::string::npos) << beyond.describe();
  // A run that reaches tstop is accepted with may_stop_early too.
  expectClean(runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("rc.sp"));
    const auto wf = s.run(5e-9, true, "", true);
    if (std::fabs(wf.column("time").back() - 5e-9) > 1e-15) rep << "FAIL ends at " << wf.column("time").back() << "\n";
  }));
}

TEST(ChildHelper, CrashingChildIsNotAPass) {
  const ChildResult r = runInChild([](std::ostream&) { std::abort(); });
  EXPECT_FALSE(r.ok());
  EXPECT_FALSE(r.exited);
  const ChildResult e = runInChild([](std::ostream&) { throw gbw::Error("planted"); });
  EXPECT_FALSE(e.ok());
  EXPECT_EQ(e.code, gbw::testing::kChildError);
}

// ---- The bounded wait for the background thread (spice/bgwait.h): limits by count, never by
// seconds; every way the wait can end is tested, on real ngspice runs where ngspice can produce
// it and on threads of this test where it cannot (a lost end report).

TEST(PointBound, CountFromSpanAndLargestStep) {
  using gbw::spice::pointBound;
  EXPECT_EQ(pointBound(100e-9, 1e-9), 100u * 20u + 2000u);
  EXPECT_EQ(pointBound(5e-9, 10e-12), 500u * 20u + 2000u);
  EXPECT_EQ(pointBound(1e-9, 3e-10), 4u * 20u + 2000u);  // ceil(3.33) = 4
  EXPECT_THROW(pointBound(0, 1e-9), gbw::Error);
  EXPECT_THROW(pointBound(1e-9, 0), gbw::Error);
  EXPECT_THROW(pointBound(1.0, 1e-15), gbw::Error);  // 1e15 steps: beyond any run of the bench
}

TEST(PointBound, ParseTranAsNgspiceDefaultsItsLargestStep) {
  using gbw::spice::parseTran;
  auto t = parseTran("tran 1p 4n 0 0.5p");
  EXPECT_DOUBLE_EQ(t.span_s, 4e-9);
  EXPECT_DOUBLE_EQ(t.tmax_s, 0.5e-12);
  t = parseTran(".tran 10p 5n");  // tmax = min(tstep, span / 50) = 10 ps
  EXPECT_DOUBLE_EQ(t.tmax_s, 10e-12);
  t = parseTran(".TRAN 1n 100n");  // min(1 ns, 2 ns)
  EXPECT_DOUBLE_EQ(t.tmax_s, 1e-9);
  t = parseTran(".tran 10n 100n 0");  // min(10 ns, 2 ns)
  EXPECT_DOUBLE_EQ(t.tmax_s, 2e-9);
  t = parseTran("tran 0.001n 2.5ns 0 4ps uic");
  EXPECT_DOUBLE_EQ(t.span_s, 2.5e-9);
  EXPECT_DOUBLE_EQ(t.tmax_s, 4e-12);
  EXPECT_DOUBLE_EQ(gbw::spice::parseSpiceNumber("2meg"), 2e6);
  for (const char* bad : {"op", "tran", "tran 1p", "tran 1p 2n 3n 4p 5p", "tran 1x 2n", "tran 1p 0", "tran 1p abc"})
    EXPECT_THROW(parseTran(bad), gbw::Error) << bad;
}

TEST(BackgroundWait, EndReportEndsTheWait) {
  auto w = std::make_shared<gbw::spice::BackgroundWait>();
  w->begin(10);
  std::thread t([w] {
    w->started(w);
    for (int k = 0; k < 10; ++k) EXPECT_TRUE(w->point());
    w->ended();
  });
  EXPECT_EQ(w->wait(), gbw::spice::BackgroundWait::Outcome::ended);
  t.join();
  EXPECT_EQ(w->points(), 10u);
}

// The thread ends without its end report: the guard its start report made ends the wait.
TEST(BackgroundWait, ThreadEndingWithoutItsEndReportEndsTheWaitAsAFailure) {
  auto w = std::make_shared<gbw::spice::BackgroundWait>();
  w->begin(100);
  std::thread t([w] {
    w->started(w);
    w->point();
  });  // no ended()
  EXPECT_EQ(w->wait(), gbw::spice::BackgroundWait::Outcome::gone_without_report);
  t.join();
  EXPECT_TRUE(w->startReported());
}

// More accepted points than the bound: the wait ends at the first point past it; the halted
// thread's end (here without its report) ends the second wait.
TEST(BackgroundWait, PointsBeyondTheBoundEndTheWait) {
  auto w = std::make_shared<gbw::spice::BackgroundWait>();
  w->begin(5);
  std::promise<void> go_on;
  auto go = go_on.get_future();
  std::thread t([w, &go] {
    w->started(w);
    for (int k = 0; k < 5; ++k) EXPECT_TRUE(w->point());
    EXPECT_FALSE(w->point());  // the sixth
    go.wait();                 // the caller's halt
  });
  EXPECT_EQ(w->wait(), gbw::spice::BackgroundWait::Outcome::over_bound);
  EXPECT_EQ(w->points(), 6u);
  go_on.set_value();
  EXPECT_FALSE(w->waitForEnd());  // the thread ended without its end report
  t.join();
}

TEST(BackgroundWait, ExitRequestEndsTheWait) {
  auto w = std::make_shared<gbw::spice::BackgroundWait>();
  w->begin(5);
  std::thread t([w] { w->exitRequested(); });
  EXPECT_EQ(w->wait(), gbw::spice::BackgroundWait::Outcome::exit_requested);
  t.join();
}

// A thread of an earlier run that exits after the next run began is not the next run's thread.
TEST(BackgroundWait, AnEarlierRunsThreadExitingLaterDoesNotEndTheNextWait) {
  auto w = std::make_shared<gbw::spice::BackgroundWait>();
  w->begin(5);
  std::promise<void> release;
  auto hold = release.get_future();
  std::thread first([w, &hold] {
    w->started(w);
    w->ended();
    hold.wait();
  });
  EXPECT_EQ(w->wait(), gbw::spice::BackgroundWait::Outcome::ended);
  w->begin(5);
  release.set_value();
  first.join();  // its guard fires now, for the earlier run
  std::thread second([w] {
    w->started(w);
    w->point();
    w->ended();
  });
  EXPECT_EQ(w->wait(), gbw::spice::BackgroundWait::Outcome::ended);
  second.join();
}

// A real background run past its bound: halted with bg_halt, failing with a message that names
// the count and the bound; the foreground run of the same deck fails after it returns.
TEST(Session, BackgroundRunBeyondItsPointBoundIsHaltedAndFailsNamingTheCount) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("pulse_train.sp"));
    try {
      s.run(100e-9, true);
      rep << "FAIL the run past its bound returned\n";
    } catch (const gbw::Error& e) {
      rep << "message: " << e.what() << "\n";
      const std::string m = e.what();
      if (m.find("halted") == std::string::npos) rep << "FAIL the message does not say the run was halted\n";
      if (m.find("beyond the bound of 4000") == std::string::npos) rep << "FAIL the message does not name the bound\n";
      if (m.find(std::to_string(s.lastPoints()) + " accepted time points") == std::string::npos)
        rep << "FAIL the message does not name the count " << s.lastPoints() << "\n";
    }
    if (s.lastPointBound() != 4000u) rep << "FAIL bound " << s.lastPointBound() << "\n";
    if (!(s.lastPoints() > 4000u)) rep << "FAIL only " << s.lastPoints() << " points counted\n";
    // Halted long before its end (about 88000 points).
    if (!(s.lastPoints() < 40000u)) rep << "FAIL the halt came after " << s.lastPoints() << " points\n";
    const auto& st = s.threadStates();
    if (st.size() != 2 || st[0] || !st[1]) rep << "FAIL thread states are not (start, end)\n";
  });
  expectClean(r);
  const ChildResult fg = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("pulse_train.sp"));
    s.run(100e-9, false);
    rep << "FAIL the foreground run past its bound returned\n";
  });
  ASSERT_TRUE(fg.exited) << fg.describe();
  EXPECT_EQ(fg.code, gbw::testing::kChildError) << fg.describe();
  EXPECT_NE(fg.out.find("beyond the bound of 4000"), std::string::npos) << fg.describe();
}

// A background command sent while ngspice's thread still runs is refused by ngspice ("cannot
// execute"): no thread starts, so no report would ever come; the run fails at once.
TEST(Session, BackgroundRunRefusedWhileAThreadRunsFailsAtOnce) {
  const ChildResult r = runInChild([](std::ostream& rep) {
    Session s;
    s.loadDeck(deckLines("pulse_train_long.sp"));
    s.command("bg_run");  // a thread the session does not wait for
    // Until its start is reported (a count of polls, not a time).
    std::size_t polls = 0;
    while (s.threadStates().empty() && polls < 1000000000u) {
      ++polls;
      std::this_thread::yield();
    }
    if (s.threadStates().empty()) {
      rep << "FAIL the first background thread never reported its start\n";
      return;
    }
    try {
      s.run(4000e-9, true);
      rep << "FAIL a refused background run returned\n";
    } catch (const gbw::Error& e) {
      rep << "message: " << e.what() << "\n";
      if (std::string(e.what()).find("refused the background run") == std::string::npos) rep << "FAIL message\n";
    }
    // The first thread is halted before the child ends.
    s.command("bg_halt");
  });
  expectClean(r);
}
