// The bench's spread equals the kit's mismatch (GuardbandWatch specification, section 4): over
// 1000 draws, the threshold shift the bench applies to one nfet_01v8 (0.42/0.15) and one
// pfet_01v8_hvt (0.42/0.15) of or4_2 (coefficient x z, its own sample generator and seed, applied
// by its own applySample and read back from ngspice) has the standard deviation of the kit's own
// `tt_mm` draws for 1000 instances of the same device and size (read back from ngspice, the kit's
// nominal subtracted): |s_bench / s_kit - 1| <= 3 sqrt(1/(2(n_bench-1)) + 1/(2(n_kit-1))).
// The kit's draws use a fixed seed (`setseed` after init). The two ngspice sessions run in two
// forked children (one session per process).
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>
#include <string>
#include <vector>

#include "../spice/child.h"
#include "kit/kit.h"
#include "prepared.h"
#include "spice/session.h"
#include "spice/worker.h"
#include "stats/estimates.h"
#include "stats/mismatch.h"
#include "stats/samples.h"

using namespace gbw;

namespace {

constexpr std::size_t kDraws = 1000;
constexpr int kKitSeed = 4217;

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

// The instance parameters of a device line of the converted netlist (the text after the model).
std::string instanceParams(const std::string& netlist_path, const std::string& device, const std::string& model) {
  std::ifstream in(netlist_path);
  if (!in) throw Error("cannot read the prepared netlist " + netlist_path);
  for (std::string l; std::getline(in, l);) {
    if (l.rfind(device + " ", 0) != 0) continue;
    const auto p = l.find(" " + model + " ");
    if (p == std::string::npos) throw Error("device line of " + device + " names no " + model + ": " + l);
    return l.substr(p + model.size() + 2);
  }
  throw Error("device " + device + " not found in " + netlist_path);
}

// The prepared job cut down to grid point (0, 0) of arc 0: the deck keeps only the copies xa0r0_0
// and xa0f0_0 (and no pin-capacitance source, whose copies are left out).
std::string onePointJob(const bench::Prepared& pr, const std::string& dir) {
  std::filesystem::create_directories(dir);
  std::ifstream in(pr.result.deck_path);
  if (!in) throw Error("cannot read the prepared deck " + pr.result.deck_path);
  std::ofstream out(dir + "/deck.sp");
  std::size_t kept = 0;
  for (std::string l; std::getline(in, l);) {
    const bool copy_line = l.rfind("Xa", 0) == 0 || l.rfind("Cloada", 0) == 0;
    if (copy_line) {
      const std::string name = l.substr(0, l.find(' '));
      if (name != "Xa0r0_0" && name != "Xa0f0_0" && name != "Cloada0r0_0" && name != "Cloada0f0_0") continue;
      ++kept;
    }
    if (l.rfind(".save", 0) == 0 || l.rfind("Vpin", 0) == 0) continue;
    // The stop measurements of the copies left out go with them.
    if (l.rfind(".meas tran stop_", 0) == 0 && l.rfind(".meas tran stop_a0r0_0 ", 0) != 0 && l.rfind(".meas tran stop_a0f0_0 ", 0) != 0)
      continue;
    out << l << '\n';
  }
  if (kept != 4) throw Error("the prepared deck does not hold the copies of grid point (0, 0)");
  std::filesystem::copy_file(pr.result.samples_path, dir + "/samples.tsv", std::filesystem::copy_options::overwrite_existing);
  spice::Job j = spice::readJob(pr.job_path);
  j.deck = "deck.sp";
  j.samples = "samples.tsv";
  j.arcs.resize(1);
  j.arcs[0].n_slews = 1;
  j.arcs[0].n_loads = 1;
  j.arcs[0].stimulus.resize(1);
  j.copies = {{0, 0, true}, {0, 0, false}};
  j.pincap.clear();
  spice::writeJob(dir + "/job.tsv", j);
  return dir + "/job.tsv";
}

std::size_t deviceIndex(const spice::Job& j, const std::string& model, double w, double l) {
  for (std::size_t d = 0; d < j.devices.size(); ++d)
    if (j.devices[d].model == model && std::fabs(j.devices[d].w - w) < 1e-9 && std::fabs(j.devices[d].l - l) < 1e-9) return d;
  throw Error("or4_2 has no " + model + " " + num(w) + "/" + num(l));
}

// Values of lines "<tag> <value>" in a child's report.
std::vector<double> column(const std::string& out, const std::string& tag) {
  std::vector<double> v;
  std::istringstream in(out);
  for (std::string l; std::getline(in, l);)
    if (l.rfind(tag + " ", 0) == 0) v.push_back(std::stod(l.substr(tag.size() + 1)));
  return v;
}

}  // namespace

TEST(Spread, BenchSpreadEqualsKitMismatch) {
  const std::string dir = gbw::testing::freshDir("spread");
  const bench::Prepared pr = gbw::testing::prepareOr4(dir + "/run", kDraws);
  const spice::Job job = spice::readJob(pr.job_path);
  const std::string nfet = "sky130_fd_pr__nfet_01v8", pfet = "sky130_fd_pr__pfet_01v8_hvt";
  const std::size_t dn = deviceIndex(job, nfet, 0.42, 0.15);
  const std::size_t dp = deviceIndex(job, pfet, 0.42, 0.15);
  const kit::Kit kt = kit::Kit::find("sky130A");
  const stats::MismatchModel mm = stats::MismatchModel::load(kt.combinedModelLibrary(), job.section);
  const double nom_n = mm.delvto(nfet, 0.42, 0.15, 0.0), nom_p = mm.delvto(pfet, 0.42, 0.15, 0.0);

  // The bench: its sample set, its coefficient, its applySample, read back from the loaded deck.
  const std::string job1 = onePointJob(pr, dir + "/one");
  const auto bench = gbw::testing::runInChild([&](std::ostream& rep) {
    spice::WorkerBench b(job1, dir + "/one");
    b.load();
    const double n0 = b.readDelvto(0, 0, 0, dn), p0 = b.readDelvto(0, 0, 0, dp);
    rep << "nominal_n " << num(n0) << "\nnominal_p " << num(p0) << "\n";
    if (b.sampleCount() != kDraws) rep << "FAIL " << b.sampleCount() << " samples\n";
    for (std::size_t k = 0; k < b.sampleCount(); ++k) {
      b.applySample(k);
      const double n = b.readDelvto(0, 0, 0, dn), p = b.readDelvto(0, 0, 0, dp);
      if (b.readDelvto(1, 0, 0, dn) != n || b.readDelvto(1, 0, 0, dp) != p) rep << "FAIL sample " << k << ": copies differ\n";
      rep << "bn " << num(n - n0) << "\nbp " << num(p - p0) << "\n";
    }
  });
  ASSERT_TRUE(bench.ok()) << bench.describe();
  ASSERT_EQ(gbw::testing::failures(bench.out), "") << bench.out.substr(0, 2000);

  // The kit: kDraws instances of each device and size under the tt_mm section, one draw each.
  const std::string kdir = dir + "/kit";
  std::filesystem::create_directories(kdir);
  std::vector<std::string> deck = {"* kit mismatch draws: instances of the or4_2 device sizes under the kit's tt_mm section",
                                   ".lib \"" + kt.combinedModelLibrary() + "\" tt_mm", "Vd a 0 0"};
  const std::string pn = instanceParams(pr.result.netlist_path, job.devices[dn].name, nfet);
  const std::string pp = instanceParams(pr.result.netlist_path, job.devices[dp].name, pfet);
  for (std::size_t q = 0; q < kDraws; ++q) {
    deck.push_back("Xn" + std::to_string(q) + " a a 0 0 " + nfet + " " + pn);
    deck.push_back("Xp" + std::to_string(q) + " a a a a " + pfet + " " + pp);
  }
  deck.push_back(".end");
  {
    std::ofstream f(kdir + "/kit_mm.sp");
    for (const auto& l : deck) f << l << '\n';
  }
  const auto kit_run = gbw::testing::runInChild([&](std::ostream& rep) {
    if (chdir(kdir.c_str()) != 0) throw Error("cannot enter " + kdir);
    std::ofstream(".spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
    spice::Session s;
    s.command("set ngbehavior=hsa");
    s.command("set ng_nomodcheck");
    s.command("setseed " + std::to_string(kKitSeed));
    s.loadDeck(deck);
    for (std::size_t q = 0; q < kDraws; ++q) {
      for (const auto& [tag, inst, model] : {std::tuple<const char*, std::string, std::string>{"kn", "xn", nfet},
                                              std::tuple<const char*, std::string, std::string>{"kp", "xp", pfet}}) {
        const std::string at = "@m." + inst + std::to_string(q) + ".m" + model + "[delvto]";
        s.command("let gbw_read = " + at);
        const auto v = s.vector("gbw_read");
        if (v.size() != 1) throw Error("reading " + at + " gave " + std::to_string(v.size()) + " values");
        rep << tag << ' ' << num(v[0]) << '\n';
      }
    }
  });
  ASSERT_TRUE(kit_run.ok()) << kit_run.describe().substr(0, 4000);

  const auto bn = column(bench.out, "bn"), bp = column(bench.out, "bp");
  auto kn = column(kit_run.out, "kn"), kp = column(kit_run.out, "kp");
  ASSERT_EQ(bn.size(), kDraws);
  ASSERT_EQ(bp.size(), kDraws);
  ASSERT_EQ(kn.size(), kDraws);
  ASSERT_EQ(kp.size(), kDraws);
  // The bench's loaded nominal is the kit's expression at z = 0 (the corner probe's figure).
  const auto bnom_n = column(bench.out, "nominal_n"), bnom_p = column(bench.out, "nominal_p");
  ASSERT_EQ(bnom_n.size(), 1u);
  ASSERT_EQ(bnom_p.size(), 1u);
  EXPECT_NEAR(bnom_n[0], nom_n, 1e-9);
  EXPECT_NEAR(bnom_p[0], nom_p, 1e-9);
  for (auto& v : kn) v -= nom_n;
  for (auto& v : kp) v -= nom_p;

  const double tol = 3.0 * std::sqrt(1.0 / (2.0 * (kDraws - 1)) + 1.0 / (2.0 * (kDraws - 1)));
  for (const auto& [name, b, k] : {std::tuple<std::string, const std::vector<double>*, const std::vector<double>*>{
                                       "nfet_01v8 0.42/0.15", &bn, &kn},
                                   std::tuple<std::string, const std::vector<double>*, const std::vector<double>*>{
                                       "pfet_01v8_hvt 0.42/0.15", &bp, &kp}}) {
    const double sb = stats::stddev(*b), sk = stats::stddev(*k);
    const double mk = stats::mean(*k), mb = stats::mean(*b);
    std::printf("%s: s_bench %.6g V, s_kit %.6g V, ratio %.5f (limit 1 +- %.4f); means bench %.3g V, kit - nominal %.3g V\n",
                name.c_str(), sb, sk, sb / sk, tol, mb, mk);
    EXPECT_LE(std::fabs(sb / sk - 1.0), tol) << name << ": s_bench " << sb << " V, s_kit " << sk << " V";
    // The kit's draws are centred on the nominal the bench starts from (4 standard errors).
    EXPECT_LE(std::fabs(mk), 4.0 * sk / std::sqrt(static_cast<double>(k->size()))) << name << ": kit mean - nominal " << mk;
    EXPECT_LE(std::fabs(mb), 4.0 * sb / std::sqrt(static_cast<double>(b->size()))) << name << ": bench mean shift " << mb;
  }
}
