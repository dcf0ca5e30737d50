// A small worker job that needs no kit: an inverter of two BSIM4 devices wrapped like the kit's
// device subcircuits (tests/cases/spice/inv_bsim4.sp), one slew and two loads, four samples.
#pragma once
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "core/error.h"
#include "spice/worker.h"
#include "stats/samples.h"

namespace gbw::testing {

// A fresh, empty folder under the test temp folder, unique to this process.
inline std::string freshDir(const std::string& name) {
  const std::string d = ::testing::TempDir() + "gbw_spice_" + std::to_string(getpid()) + "_" + name;
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d;
}

constexpr std::size_t kMiniSamples = 4;

// Writes deck.sp, samples.tsv and job.tsv into dir; extra_line goes into the deck before .tran.
// Returns the job path.
inline std::string writeMiniJob(const std::string& dir, const std::string& extra_line = "") {
  const std::string src = std::string(GBW_CASES_DIR) + "/inv_bsim4.sp";
  std::ifstream in(src);
  if (!in) throw Error("test case deck not found: " + src);
  {
    std::ofstream out(dir + "/deck.sp");
    for (std::string l; std::getline(in, l);) {
      if (l.rfind(".tran", 0) == 0 && !extra_line.empty()) out << extra_line << '\n';
      out << l << '\n';
    }
  }
  const auto ss = stats::drawSamples(11, kMiniSamples, {"XMMN0", "XMMP0"}, "gbw_tinv");
  stats::writeSamples(dir + "/samples.tsv", ss);
  spice::Job j;
  j.deck = "deck.sp";
  j.samples = "samples.tsv";
  j.corner = "tt";
  j.section = "bsim4-default";
  j.temperature_c = 27;
  j.supply_v = 1.8;
  j.probe_nfet_delvto = 0;
  j.probe_pfet_delvto = 0;
  j.tstop_ns = 2.2;
  spice::JobArc arc;
  arc.name = "A>Y";
  arc.timing_sense = "negative_unate";
  arc.n_slews = 1;
  arc.n_loads = 2;
  arc.stimulus.push_back(spice::JobStimulus{0.1, 0.2, 1.1, 1.2});
  j.arcs = {arc};
  // Shifts per unit draw of the size of the kit's (test values, not the kit's expression).
  j.devices = {{"XMMN0", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 0.0322},
               {"XMMP0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 0.0142}};
  j.background = true;
  const std::string job = dir + "/job.tsv";
  spice::writeJob(job, j);
  return job;
}

// writeMiniJob with a `steps` line: the worker runs every transient as `tran` at these settings
// (the deck's own .tran stays for a job without one). The job holds no copy lines (every copy).
inline std::string writeMiniJobWithSteps(const std::string& dir, const spice::RunSettings& rs,
                                         const std::string& extra_line = "") {
  const std::string job = writeMiniJob(dir, extra_line);
  spice::Job j = spice::readJob(job);
  j.deck = "deck.sp";
  j.samples = "samples.tsv";
  j.copies.clear();
  j.has_settings = true;
  j.settings = rs;
  spice::writeJob(job, j);
  return job;
}

}  // namespace gbw::testing
