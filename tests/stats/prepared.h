// The prepared run folder of the statistics tests: hd sky130_fd_sc_hd__or4_2 at tt, every shipped
// arc (A, B, C, D -> X), made by the bench's own prepare() (netlist, samples.tsv, each arc's
// single deck and job in pilot/a<k>/) without simulating.
#pragma once
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "bench/characterize.h"
#include "core/error.h"

namespace gbw::testing {

inline std::string freshDir(const std::string& name) {
  const std::string d = ::testing::TempDir() + "gbw_stats_" + std::to_string(getpid()) + "_" + name;
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d;
}

// Throws (the test fails) when $PDK_ROOT is not set: these tests need the kit.
inline void requireKit() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) throw Error("$PDK_ROOT is not set: the statistics tests need the sky130A kit");
}

inline bench::Prepared prepareOr4(const std::string& dir, std::size_t samples) {
  requireKit();
  bench::Options o;
  o.library = "hd";
  o.cell = "or4_2";
  o.corner = "tt";
  o.samples = samples;
  o.workers = 1;
  o.run_dir = dir;
  return bench::prepare(o);
}

}  // namespace gbw::testing
