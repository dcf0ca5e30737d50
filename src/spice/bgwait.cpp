#include "spice/bgwait.h"

#include <cmath>
#include <limits>

#include "core/error.h"

namespace gbw::spice {

std::size_t pointBound(double span_s, double tmax_s) {
  if (!(span_s > 0) || !(tmax_s > 0) || !std::isfinite(span_s) || !std::isfinite(tmax_s))
    throw Error("the bound of a transient's time points needs a positive span and largest step");
  const double steps = std::ceil(span_s / tmax_s * (1 - 1e-12));
  const double bound = steps * static_cast<double>(kPointsPerLargestStep) + static_cast<double>(kPointAllowance);
  if (bound > 1e12) throw Error("the bound of a transient's time points is beyond any run the bench makes");
  return static_cast<std::size_t>(bound);
}

// Made on the background thread by its start report; destroyed when that thread exits.
struct ThreadExitGuard {
  std::weak_ptr<BackgroundWait> wait;
  unsigned generation = 0;
  ~ThreadExitGuard() {
    if (auto w = wait.lock()) {
      std::lock_guard<std::mutex> lk(w->mu_);
      if (w->generation_ == generation) {
        w->gone_ = true;
        w->cv_.notify_all();
      }
    }
  }
};

namespace {
thread_local ThreadExitGuard t_guard;
}

void BackgroundWait::begin(std::size_t max_points) {
  std::lock_guard<std::mutex> lk(mu_);
  ++generation_;
  max_points_ = max_points;
  points_ = 0;
  started_ = ended_ = exit_ = gone_ = false;
}

void BackgroundWait::started(const std::shared_ptr<BackgroundWait>& self) {
  std::lock_guard<std::mutex> lk(mu_);
  started_ = true;
  // Touching the thread_local constructs it on this thread; its destructor runs at the thread's
  // exit, after the thread's last callback.
  t_guard.wait = self;
  t_guard.generation = generation_;
}

bool BackgroundWait::point() {
  std::lock_guard<std::mutex> lk(mu_);
  ++points_;
  if (points_ > max_points_) {
    cv_.notify_all();
    return false;
  }
  return true;
}

void BackgroundWait::ended() {
  std::lock_guard<std::mutex> lk(mu_);
  ended_ = true;
  cv_.notify_all();
}

void BackgroundWait::exitRequested() {
  std::lock_guard<std::mutex> lk(mu_);
  exit_ = true;
  cv_.notify_all();
}

void BackgroundWait::gone() {
  std::lock_guard<std::mutex> lk(mu_);
  gone_ = true;
  cv_.notify_all();
}

BackgroundWait::Outcome BackgroundWait::wait() {
  std::unique_lock<std::mutex> lk(mu_);
  cv_.wait(lk, [&] { return ended_ || exit_ || gone_ || points_ > max_points_; });
  if (ended_) return Outcome::ended;
  if (exit_) return Outcome::exit_requested;
  if (points_ > max_points_) return Outcome::over_bound;
  return Outcome::gone_without_report;
}

bool BackgroundWait::waitForEnd() {
  std::unique_lock<std::mutex> lk(mu_);
  cv_.wait(lk, [&] { return ended_ || exit_ || gone_; });
  return ended_;
}

std::size_t BackgroundWait::points() const {
  std::lock_guard<std::mutex> lk(mu_);
  return points_;
}

std::size_t BackgroundWait::bound() const {
  std::lock_guard<std::mutex> lk(mu_);
  return max_points_;
}

bool BackgroundWait::startReported() const {
  std::lock_guard<std::mutex> lk(mu_);
  return started_;
}

const char* outcomeName(BackgroundWait::Outcome o) {
  switch (o) {
    case BackgroundWait::Outcome::ended: return "ended";
    case BackgroundWait::Outcome::exit_requested: return "exit requested";
    case BackgroundWait::Outcome::over_bound: return "over the bound";
    case BackgroundWait::Outcome::gone_without_report: return "thread gone without its end report";
  }
  return "?";
}

}  // namespace gbw::spice
