// Real runs of the independent check: ngspice -b with the kit's full combined library ($PDK_ROOT).
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "fake_run.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/independent.h"
#include "signoff/independent/kit_files.h"
#include "test_util.h"

namespace fs = std::filesystem;
using namespace gbw::independent;
using namespace gbw::independent::test;

namespace {

const std::string kBin = GBW_INDEPENDENT_BIN;
const std::string kRunRoot = GBW_TEST_RUN_DIR;
const std::string kCases = GBW_CASES_DIR;
const std::string kCell = "sky130_fd_sc_hd__or4_2";

std::string combined() { return pdkRoot() + "/sky130A/libs.tech/combined"; }

fs::path freshDir(const std::string& name) {
  const fs::path d = fs::path(kRunRoot) / name;
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

struct Inputs {
  std::string points, groups;
  std::vector<std::string> devices;
};

// The devices of hd or4_2 (the independent check's own conversion of the kit's CDL: the columns of
// the sample set), the made-up check points and a made-up bench plan at 8 ps and reltol 1e-4 for
// every copy (coarse: every setting of the check is finer).
Inputs or4Inputs(const fs::path& dir) {
  const auto files = findKitFiles(pdkRoot(), "hd", cornerOf("tt"));
  const CellNetlist c = convertCdlCell(readText(files.cdl), kCell, files.cdl);
  Inputs in;
  for (const auto& d : c.devices) in.devices.push_back(d.name);
  in.points = kCases + "/or4_2_points.tsv";
  in.groups = (dir / "groups.tsv").string();
  writeText(in.groups, benchGroupsText([](const std::string&) { return std::pair{8.0, 1e-4}; }));
  return in;
}

std::string samplesText(const std::vector<std::string>& devices,
                        const std::vector<std::vector<double>>& z, const std::string& generator) {
  std::ostringstream o;
  o << "# GuardbandWatch sample set\n# generator: " << generator << "\n# cell: " << kCell
    << "\nsample";
  for (const auto& d : devices) o << "\t" << d;
  o << "\n";
  for (std::size_t s = 0; s < z.size(); ++s) {
    o << s;
    for (double v : z[s]) {
      char b[40];
      std::snprintf(b, sizeof b, "%.17g", v);
      o << "\t" << b;
    }
    o << "\n";
  }
  return o.str();
}

struct CliResult {
  int status = -1;
  std::string log;
  double seconds = 0;
};

CliResult runCli(const fs::path& dir, const Inputs& in, const std::string& samples,
                 const std::string& extra) {
  const std::string cmd = kBin + " --library hd --cell or4_2 --corner tt --related A --output X"
                          " --samples " + samples + " --points " + in.points + " --bench-groups " +
                          in.groups + " " + extra + " > " + (dir / "log.txt").string() + " 2>&1";
  const auto t0 = std::chrono::steady_clock::now();
  CliResult r;
  r.status = std::system(cmd.c_str());
  r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  r.log = readText((dir / "log.txt").string());
  return r;
}

struct ResultRow {
  std::string point, table, n, mean, sigma;
};

// Data rows of independent.tsv (comments and the header checked and left out).
std::vector<ResultRow> readResults(const std::string& path) {
  std::istringstream in(readText(path));
  std::string line;
  std::vector<ResultRow> rows;
  bool header = false;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '#') continue;
    if (line.rfind("run\t", 0) == 0) {
      EXPECT_FALSE(header) << "a run row after the header: " << line;
      continue;
    }
    if (!header) {
      EXPECT_EQ(line, "point\ttable\tn\tmean_ns\tsigma_ns");
      header = true;
      continue;
    }
    std::istringstream f(line);
    ResultRow r;
    std::getline(f, r.point, '\t');
    std::getline(f, r.table, '\t');
    std::getline(f, r.n, '\t');
    std::getline(f, r.mean, '\t');
    std::getline(f, r.sigma, '\t');
    rows.push_back(r);
  }
  return rows;
}

// "name = value" lines printed by ngspice's `print`.
std::map<std::string, double> printed(const std::string& out) {
  std::map<std::string, double> m;
  std::regex re("^(@\\S+)\\s*=\\s*(\\S+)");
  std::istringstream in(out);
  std::string line;
  while (std::getline(in, line)) {
    std::smatch s;
    if (std::regex_search(line, s, re)) m[s[1]] = std::stod(s[2]);
  }
  return m;
}

double kitParam(const std::string& text, const std::string& name) {
  std::smatch s;
  if (!std::regex_search(text, s, std::regex(name + "\\s*=\\s*([-+0-9.eE]+)")))
    throw std::runtime_error("kit parameter " + name + " not found");
  return std::stod(s[1]);
}

}  // namespace

// An instance's mmz reaches the BSIM4 instance's delvto through the kit's own expression.
TEST(IndependentRun, MmzReachesDelvto) {
  const fs::path dir = freshDir("delvto");
  const std::string L = combined();
  const std::string models = readText(L + "/continuous/models_fet.spice");
  writeText((dir / "indep_nfet_01v8.spice").string(), makeDeviceCopy(models, kNfet, kNfetCopy));
  writeText((dir / "indep_pfet_01v8_hvt.spice").string(),
            makeDeviceCopy(models, kPfetHvt, kPfetHvtCopy));
  writeText((dir / ".spiceinit").string(), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n");
  const std::string g = " w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28";
  std::ostringstream d;
  d << "* mmz reaches delvto\n.lib " << L << "/sky130.lib.spice tt\n"
    << ".include indep_nfet_01v8.spice\n.include indep_pfet_01v8_hvt.spice\n"
    << ".subckt cc a y vp vn\n"
    << "Xn1 y a vn vn indep_nfet_01v8" << g << " mmz=1\n"
    << "Xn2 y a vn vn indep_nfet_01v8" << g << " mmz=-2.5\n"
    << "Xn0 y a vn vn indep_nfet_01v8" << g << "\n"
    << "Xp1 y a vp vp indep_pfet_01v8_hvt" << g << " mmz=1\n"
    << "Xp2 y a vp vp indep_pfet_01v8_hvt" << g << " mmz=0.75\n"
    << "Xp0 y a vp vp indep_pfet_01v8_hvt" << g << "\n"
    << "Xk0 y a vn vn sky130_fd_pr__nfet_01v8" << g << "\n"
    << "Xk1 y a vp vp sky130_fd_pr__pfet_01v8_hvt" << g << "\n"
    << ".ends\nX1 a y vp 0 cc\nVp vp 0 1.8\nVa a 0 0.9\n.control\nop\n";
  for (const char* n : {"xn1", "xn2", "xn0", "xk0"})
    d << "print @m.x1." << n << ".msky130_fd_pr__nfet_01v8[delvto]\n";
  for (const char* n : {"xp1", "xp2", "xp0", "xk1"})
    d << "print @m.x1." << n << ".msky130_fd_pr__pfet_01v8_hvt[delvto]\n";
  d << ".endc\n.end\n";
  writeText((dir / "probe.sp").string(), d.str());
  const std::string cmd = "cd " + dir.string() + " && ngspice -b probe.sp > probe.out 2> probe.err";
  ASSERT_EQ(std::system(cmd.c_str()), 0) << readText((dir / "probe.err").string());
  const auto v = printed(readText((dir / "probe.out").string()));
  auto get = [&](const std::string& inst, const char* dev) {
    const std::string k = "@m.x1." + inst + ".m" + dev + "[delvto]";
    auto it = v.find(k);
    if (it == v.end()) throw std::runtime_error("not printed: " + k);
    return it->second;
  };
  // The kit's expressions evaluated in this test at l = 0.15, w = 0.42 (tt: mismatch_factor 1, corner
  // and process terms 0), with the coefficients read from the kit's models_global.spice.
  const std::string global = readText(L + "/continuous/models_global.spice");
  const double mmN = kitParam(global, "sw_mm_vth0_sky130_fd_pr__nfet_01v8");
  const double mmP = kitParam(global, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt");
  const double l = 0.15, w = 0.42;
  const double coefN = mmN / std::sqrt(l * w) * (0.008 * 8 / l + 0.992) *
                       (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999);
  const double coefP = mmP / std::sqrt(l * w);
  const double constP = -0.0025 / l + 4e-4 / (l * w);
  std::cout << "nfet 0.42/0.15: " << coefN * 1e3 << " mV per unit z; pfet_hvt 0.42/0.15: "
            << coefP * 1e3 << " mV per unit z, constant " << constP * 1e3 << " mV\n";
  EXPECT_NEAR(coefN, 0.0554, 0.0005);  // tool facts: about 55.4 mV
  EXPECT_NEAR(coefP, 0.0219, 0.0005);  // about 21.9 mV
  EXPECT_NEAR(constP, -0.0103, 0.0001);
  const double tol = 2e-6;  // ngspice prints 7 digits
  EXPECT_NEAR(get("xn1", kNfet), coefN, tol);
  EXPECT_NEAR(get("xn2", kNfet), -2.5 * coefN, tol);
  EXPECT_EQ(get("xn0", kNfet), 0.0);
  EXPECT_EQ(get("xk0", kNfet), 0.0);
  EXPECT_NEAR(get("xp1", kPfetHvt), constP + coefP, tol);
  EXPECT_NEAR(get("xp2", kPfetHvt), constP + 0.75 * coefP, tol);
  EXPECT_NEAR(get("xp0", kPfetHvt), constP, tol);
  EXPECT_EQ(get("xp0", kPfetHvt), get("xk1", kPfetHvt));
}

TEST(IndependentRun, Or4_2ThreeSamplesTwoPoints) {
  const fs::path dir = freshDir("or4_2_mc");
  const Inputs in = or4Inputs(dir);
  ASSERT_EQ(in.devices.size(), 12u);
  std::mt19937_64 rng(20240611);
  std::normal_distribution<double> gauss(0.0, 1.0);
  std::vector<std::vector<double>> z(3, std::vector<double>(in.devices.size()));
  for (auto& row : z)
    for (auto& x : row) x = gauss(rng);
  const std::string samples = (dir / "samples.tsv").string();
  writeText(samples, samplesText(in.devices, z, "std::mt19937_64 normal, seed 20240611"));
  const std::string out = (dir / "independent.tsv").string();
  // Grouped by point (the default): a rise deck and a fall deck per point, each holding all 3
  // samples.
  const auto r = runCli(dir, in, samples,
                        "--jobs 2 --run-dir " + (dir / "run").string() + " --out " + out);
  ASSERT_EQ(r.status, 0) << r.log;
  EXPECT_NE(r.log.find("decks done 1/4"), std::string::npos) << r.log;
  EXPECT_NE(r.log.find("decks done 4/4"), std::string::npos) << r.log;
  EXPECT_NE(r.log.find("last output crossing"), std::string::npos) << r.log;
  // Each job folder's .spiceinit was read (ngspice notes the compatibility mode it sets).
  for (const char* job : {"job0", "job1"}) {
    std::string err;
    for (const auto& e : fs::directory_iterator(dir / "run" / job))
      if (e.path().extension() == ".err" || e.path().extension() == ".out")
        err += readText(e.path().string());
    EXPECT_NE(err.find("Compatibility modes selected: hs a"), std::string::npos) << job;
    EXPECT_TRUE(fs::exists(dir / "run" / job / ".spiceinit")) << job;
  }
  const auto rows = readResults(out);
  ASSERT_EQ(rows.size(), 8u);
  // Each point's time step on each input edge from the pilot, in steps.tsv, the log and
  // independent.tsv's header; without --bench-groups the check against the bench is not made,
  // and the log says so.
  const std::string steps = readText((dir / "run/steps.tsv").string());
  std::cout << steps;
  for (const char* p : {"g0_3", "g1_4"}) {
    for (const char* e : {"rise", "fall"}) {
      const std::string pe = std::string(p) + " " + e;
      std::smatch m;
      ASSERT_TRUE(std::regex_search(steps, m, std::regex(std::string("\n") + p + "\t" + e +
                                                         "\t(\\S+)\t5e-06\t(\\S+)\n")))
          << steps;
      const double tmax = std::stod(m[1]), edge = std::stod(m[2]);
      EXPECT_EQ(tmax, stepOfTransitionPs(edge * 1e-3)) << pe;
      EXPECT_GT(edge, 5.0) << pe;  // ps: a plausible output transition of or4_2
      EXPECT_LT(edge, 200.0) << pe;
      EXPECT_NE(r.log.find("time step of " + pe + ": largest step "), std::string::npos);
      EXPECT_NE(readText(out).find("# step " + pe + ": largest step "), std::string::npos);
    }
  }
  EXPECT_NE(r.log.find("finer than the bench: point g0_3, rise deck: "), std::string::npos) << r.log;
  // Its own choice from the shipped Liberty's function, and the run rows of its results.
  EXPECT_NE(r.log.find("12 devices converted from the CDL $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/"
                       "cdl/sky130_fd_sc_hd.cdl; side inputs B=0 C=0 D=0"),
            std::string::npos)
      << r.log;
  {
    std::uint64_t h = 0xcbf29ce484222325ull;  // FNV-1a 64 of the file's bytes, written out here
    for (unsigned char ch : readText(samples)) h = (h ^ ch) * 0x100000001b3ull;
    char hex[40];
    std::snprintf(hex, sizeof hex, "fnv1a64:%016llx", static_cast<unsigned long long>(h));
    const std::string text = readText(out);
    const auto head = text.find("\npoint\ttable\t");
    EXPECT_NE(text.find("\nrun\tcell\tsky130_fd_sc_hd__or4_2\nrun\tarc\tA>X\nrun\tcorner\ttt\n"
                        "run\tsamples\t3\nrun\tseed\t20240611\nrun\tsample_set\t" + std::string(hex) +
                        "\nrun\tside_inputs\tB=0 C=0 D=0\nrun\tsense\tpositive_unate\n"
                        "run\tside_inputs_rise\tB=0 C=0 D=0\nrun\tside_inputs_fall\tB=0 C=0 D=0\npoint\t"),
              std::string::npos)
        << text;
    EXPECT_NE(head, std::string::npos);
  }
  const char* tables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  for (std::size_t i = 0; i < rows.size(); ++i) {
    EXPECT_EQ(rows[i].point, i < 4 ? "g0_3" : "g1_4");
    EXPECT_EQ(rows[i].table, tables[i % 4]);
    EXPECT_EQ(rows[i].n, "3");
    const double m = std::stod(rows[i].mean), s = std::stod(rows[i].sigma);
    EXPECT_GT(m, 0.0) << rows[i].point << " " << rows[i].table;
    EXPECT_LT(m, 1.5) << rows[i].point << " " << rows[i].table;
    EXPECT_GT(s, 0.0) << rows[i].point << " " << rows[i].table;
    EXPECT_LT(s, 0.25 * m) << rows[i].point << " " << rows[i].table;
    std::cout << rows[i].point << "\t" << rows[i].table << "\tmean " << rows[i].mean
              << " ns\tsigma " << rows[i].sigma << " ns\n";
  }
  // The shipped tt table's cell_rise near slew 0.0123 ns, load 0.0125 pF is about 0.127 ns;
  // plausible here is within a factor of 2 of it.
  const double cr = std::stod(rows[0].mean);
  EXPECT_GT(cr, 0.0635);
  EXPECT_LT(cr, 0.254);
  std::cout << "cost: " << r.seconds << " s wall for 3 samples x 2 points (2 decks, 2 jobs): "
            << r.seconds * 2 / 6 << " s per sample per point in process time\n"
            << r.log;
}

namespace {
// The deck (deck<k>.sp) of `dir`/run that holds point index `p` on input edge `edge` ('r' or 'f';
// decks of one point and edge each).
std::string deckOfPoint(const fs::path& runDir, std::size_t p, char edge) {
  std::string found;
  for (const auto& j : fs::directory_iterator(runDir)) {
    if (!j.is_directory()) continue;
    for (const auto& e : fs::directory_iterator(j.path())) {
      if (e.path().extension() != ".sp" || e.path().filename().string().rfind("deck", 0) != 0)
        continue;  // the pilot deck holds every point
      const std::string t = readText(e.path().string());
      if (t.find("_p" + std::to_string(p) + "_" + edge + " ") != std::string::npos) {
        EXPECT_TRUE(found.empty()) << "point " << p << " edge " << edge << " in two decks";
        found = t;
      }
    }
  }
  return found;
}

std::vector<std::vector<double>> zDraws(std::size_t n, std::size_t devices) {
  std::mt19937_64 rng(20240611);
  std::normal_distribution<double> gauss(0.0, 1.0);
  std::vector<std::vector<double>> z(n, std::vector<double>(devices));
  for (auto& row : z)
    for (auto& x : row) x = gauss(rng);
  return z;
}
}  // namespace

// Decks grouped by point against the former run (grouped by sample: per input edge one deck of all
// 3 samples at both points, stop time from the longest ramp and the largest load), the explicit
// stop time of each point against one long stop time for every deck, and the pilot's stop times
// and time steps (per point and input edge) against the explicit stop times at the fixed step.
TEST(IndependentRun, GroupingByPointMatchesGroupingBySample) {
  const fs::path dir = freshDir("or4_2_grouping");
  const Inputs in = or4Inputs(dir);
  const std::string samples = (dir / "samples.tsv").string();
  writeText(samples, samplesText(in.devices, zDraws(3, in.devices.size()),
                                 "std::mt19937_64 normal, seed 20240611"));
  const std::vector<Point> pts = parsePoints(readText(in.points), in.points);
  ASSERT_EQ(pts.size(), 2u);
  struct Variant {
    std::string name, options;
  };
  const Variant variants[4] = {{"point", "--jobs 2"},
                               {"sample", "--jobs 2 --group sample --batch 3 --stop formula"},
                               {"formula", "--jobs 2 --stop formula"},
                               {"long", "--jobs 2 --tstop-ns 10.3"}};
  std::map<std::string, std::vector<ResultRow>> rows;
  std::map<std::string, std::string> logs;
  for (const auto& v : variants) {
    const fs::path d = dir / v.name;
    fs::create_directories(d);
    const auto r = runCli(d, in, samples,
                          v.options + " --run-dir " + (d / "run").string() + " --out " +
                              (d / "independent.tsv").string());
    ASSERT_EQ(r.status, 0) << v.name << "\n" << r.log;
    rows[v.name] = readResults((d / "independent.tsv").string());
    ASSERT_EQ(rows[v.name].size(), 8u) << v.name;
    logs[v.name] = r.log;
    std::cout << v.name << ": " << r.seconds << " s wall\n" << r.log;
  }
  EXPECT_NE(logs["point"].find("pilot deck done 1/1"), std::string::npos) << logs["point"];
  EXPECT_EQ(logs["formula"].find("pilot deck"), std::string::npos) << logs["formula"];
  EXPECT_EQ(logs["long"].find("pilot deck"), std::string::npos) << logs["long"];
  EXPECT_NE(logs["sample"].find("decks done 2/2"), std::string::npos) << logs["sample"];
  // Each point deck holds that point on one input edge only and stops at its own time: from the
  // pilot's last output crossing of that point and edge (as the log reports it) or ramp start +
  // its ramp + 3 ns + 15 ns/pF x its load; its largest step is the point's own on that edge: from
  // the pilot's transition (steps.tsv), else 0.5 ps.
  auto tran = [](const std::string& deck) -> std::pair<double, double> {
    std::smatch m;
    if (!std::regex_search(deck, m, std::regex("\n\\.tran \\S+p (\\S+)n 0 (\\S+)p\n")))
      return {NAN, NAN};
    return {std::stod(m[1]), std::stod(m[2])};
  };
  auto tranStop = [&](const std::string& deck) { return tran(deck).first; };
  // steps.tsv of the pilot's run: point, edge, tmax_ps, reltol, pilot_transition_ps.
  std::map<std::string, double> pilotStep;  // "<point> <edge>" -> tmax_ps
  {
    std::istringstream in(readText((dir / "point/run/steps.tsv").string()));
    std::string line;
    while (std::getline(in, line)) {
      if (line.empty() || line[0] == '#' || line.rfind("point\t", 0) == 0) continue;
      std::istringstream f(line);
      std::string name, edge, tmax, reltol, transition;
      std::getline(f, name, '\t');
      std::getline(f, edge, '\t');
      std::getline(f, tmax, '\t');
      std::getline(f, reltol, '\t');
      std::getline(f, transition, '\t');
      EXPECT_TRUE(edge == "rise" || edge == "fall") << line;
      pilotStep[name + " " + edge] = std::stod(tmax);
      EXPECT_EQ(reltol, "5e-06") << line;
      EXPECT_EQ(std::stod(tmax), stepOfTransitionPs(std::stod(transition) * 1e-3)) << line;
      std::cout << "pilot step of " << name << " " << edge << ": " << tmax
                << " ps (output transition " << transition << " ps)\n";
    }
  }
  ASSERT_EQ(pilotStep.size(), 4u);
  for (std::size_t p = 0; p < pts.size(); ++p) {
    for (const char* v : {"point", "formula"}) {
      for (const char edge : {'r', 'f'}) {
        const std::string what = std::string(v) + " point " + pts[p].name + " edge " + edge;
        const std::string deck = deckOfPoint(dir / v / "run", p, edge);
        ASSERT_FALSE(deck.empty()) << what << ": no deck";
        EXPECT_EQ(deck.find("_p" + std::to_string(1 - p) + "_"), std::string::npos) << deck;
        EXPECT_EQ(deck.find(std::string("_p") + std::to_string(p) + "_" + (edge == 'r' ? 'f' : 'r')),
                  std::string::npos)
            << deck;
        double t = kRampStartNs + pts[p].slew_ns / 0.6 + 3.0 + 15.0 * pts[p].load_pf;
        if (std::string(v) == "point") {
          std::smatch m;
          ASSERT_TRUE(std::regex_search(logs["point"], m,
                                        std::regex(" " + pts[p].name + " ([0-9.]+) / ([0-9.]+) ns")))
              << logs["point"];
          t = std::stod(m[edge == 'r' ? 1 : 2]);
          // The pilot's stop time is shorter than the explicit one here.
          EXPECT_LT(t, kRampStartNs + pts[p].slew_ns / 0.6 + 3.0 + 15.0 * pts[p].load_pf);
          EXPECT_GT(t, 0.3);
        }
        EXPECT_NEAR(tranStop(deck), t, 1e-12) << what;
        EXPECT_EQ(tran(deck).second,
                  std::string(v) == "point"
                      ? pilotStep[pts[p].name + (edge == 'r' ? " rise" : " fall")]
                      : 0.5)
            << what;
        EXPECT_NE(deck.find("\n.options reltol=5e-06\n"), std::string::npos) << deck;
      }
    }
  }
  const auto& a = rows["formula"];
  const auto& b = rows["sample"];
  const auto& c = rows["point"];
  double worst = 0, worstStep = 0;
  for (std::size_t i = 0; i < a.size(); ++i) {
    EXPECT_EQ(a[i].point, b[i].point);
    EXPECT_EQ(a[i].table, b[i].table);
    EXPECT_EQ(a[i].n, b[i].n);
    EXPECT_EQ(a[i].point, c[i].point);
    EXPECT_EQ(a[i].table, c[i].table);
    // The stop time only ends the run earlier: the same time points up to the last crossing, so
    // the same numbers to the last digit with the explicit and a 10.3 ns stop time (both at the
    // fixed step).
    EXPECT_EQ(a[i].mean, rows["long"][i].mean) << a[i].point << " " << a[i].table;
    EXPECT_EQ(a[i].sigma, rows["long"][i].sigma) << a[i].point << " " << a[i].table;
    // Against the grouping by sample (the same decks as before the grouping by point, at the
    // same step and reltol): ngspice steps the whole deck at once, so the other point's instances
    // (its ramp end, a PWL breakpoint, and its output edges) change the time points. At the former
    // 2 ps and reltol 1e-4 the largest difference on this test's draws was 3.5e-6 ns; on the first
    // 3 samples of an or4_2 sign-off set 3.9e-6 ns (an off-grid point's cell_fall mean), the same
    // size as between decks of 1 and of 3 samples grouped by point (3.1e-6 ns), and 1.5e-5 ns at
    // ngspice's default reltol (1e-3); at the fixed 0.5 ps and reltol 1e-5 on this test's draws:
    // 3.8e-7 ns (3.7e-7 ns with a deck per input edge in both groupings); at 0.5 ps and reltol
    // 5e-6: 3.8e-7 ns (2026-12-17).
    // Bound: 1e-5 ns (0.01 ps).
    // The pilot's steps (here 0.75 ps at both points and edges, the rule's largest: output
    // transitions 67 / 119 ps at g0_3, 109 / 146 ps at g1_4, rise / fall deck) against the fixed
    // 0.5 ps, both at reltol 5e-6: 1.8e-6 ns on this test's draws (2026-12-17; at the former rule's
    // 2 ps and reltol 1e-5, 2.2e-5 ns); bound: the A1 figure of the specification, section 5
    // (0.05 ps = 5e-5 ns).
    for (const auto& [x, y, z, what] :
         {std::tuple{a[i].mean, b[i].mean, c[i].mean, "mean"},
          std::tuple{a[i].sigma, b[i].sigma, c[i].sigma, "sigma"}}) {
      const double d = std::fabs(std::stod(x) - std::stod(y));
      const double ds = std::fabs(std::stod(x) - std::stod(z));
      worst = std::max(worst, d);
      worstStep = std::max(worstStep, ds);
      EXPECT_LE(d, 1e-5) << a[i].point << " " << a[i].table << " " << what << ": " << x
                         << " (by point) against " << y << " (by sample)";
      EXPECT_LE(ds, 5e-5) << a[i].point << " " << a[i].table << " " << what << ": " << x
                          << " (fixed 0.5 ps) against " << z << " (the pilot's step)";
    }
  }
  std::cout << "largest difference, grouping by point against by sample: " << worst << " ns\n"
            << "largest difference, fixed 0.5 ps against the pilot's steps: " << worstStep
            << " ns\n";
}

// One planted sample far slower than the rest (z = -20 on the four series pfets): with the stop
// time from the pilot its output has not crossed, and the run fails naming that sample and the
// point; with the explicit stop time it is measured.
TEST(IndependentRun, PilotStopFailsOnAPlantedSlowSample) {
  const fs::path dir = freshDir("or4_2_slow");
  const Inputs in = or4Inputs(dir);
  auto z = zDraws(3, in.devices.size());
  int planted = 0;
  for (std::size_t i = 0; i < in.devices.size(); ++i)
    for (const char* d : {"XMMP0", "XMMP1", "XMMP2", "XMMP3"})
      if (in.devices[i] == d) {
        z[1][i] = -20;
        ++planted;
      }
  ASSERT_EQ(planted, 4);
  const std::string samples = (dir / "samples.tsv").string();
  writeText(samples, samplesText(in.devices, z, "std::mt19937_64 normal, sample 1 planted (z = -20), seed 20240611"));
  const fs::path dp = dir / "pilot", df = dir / "formula";
  fs::create_directories(dp);
  fs::create_directories(df);
  const auto rp = runCli(dp, in, samples,
                         "--jobs 2 --run-dir " + (dp / "run").string() + " --out " +
                             (dp / "independent.tsv").string());
  EXPECT_NE(rp.status, 0) << rp.log;
  EXPECT_TRUE(rp.log.find("sample 1, point g0_3, cell_fall") != std::string::npos ||
              rp.log.find("sample 1, point g1_4, cell_fall") != std::string::npos)
      << rp.log;
  EXPECT_NE(rp.log.find("(pilot); an output that has not crossed by then fails"), std::string::npos)
      << rp.log;
  EXPECT_FALSE(fs::exists(dp / "independent.tsv"));
  const auto rf = runCli(df, in, samples,
                         "--jobs 2 --stop formula --run-dir " + (df / "run").string() + " --out " +
                             (df / "independent.tsv").string());
  ASSERT_EQ(rf.status, 0) << rf.log;
  const auto rows = readResults((df / "independent.tsv").string());
  ASSERT_EQ(rows.size(), 8u);
  EXPECT_EQ(rows[1].table, "cell_fall");
  EXPECT_GT(std::stod(rows[1].sigma), 0.1) << "the planted sample's cell_fall";
}

// z = 0 on every device: sigma 0, and the same numbers as the kit's own device names.
TEST(IndependentRun, CopiesAtZeroEqualTheKitDevices) {
  const fs::path dir = freshDir("or4_2_zero");
  const Inputs in = or4Inputs(dir);
  const std::string samples = (dir / "zero.tsv").string();
  writeText(samples, samplesText(in.devices, std::vector<std::vector<double>>(
                                                 3, std::vector<double>(in.devices.size(), 0.0)),
                                 "all zero, seed 0"));
  const fs::path dc = dir / "copies", dk = dir / "kit";
  fs::create_directories(dc);
  fs::create_directories(dk);
  const auto rc = runCli(dc, in, samples,
                         "--jobs 1 --batch 3 --run-dir " + (dc / "run").string() + " --out " +
                             (dc / "independent.tsv").string());
  ASSERT_EQ(rc.status, 0) << rc.log;
  const auto rk = runCli(dk, in, samples,
                         "--kit-devices --jobs 1 --batch 3 --run-dir " + (dk / "run").string() +
                             " --out " + (dk / "independent.tsv").string());
  ASSERT_EQ(rk.status, 0) << rk.log;
  const std::string deckC = readText((dc / "run/job0/deck0.sp").string());
  const std::string deckK = readText((dk / "run/job0/deck0.sp").string());
  EXPECT_NE(deckC.find(" indep_nfet_01v8 "), std::string::npos);
  EXPECT_EQ(deckK.find("indep_"), std::string::npos);
  const auto a = readResults((dc / "independent.tsv").string());
  const auto b = readResults((dk / "independent.tsv").string());
  ASSERT_EQ(a.size(), 8u);
  ASSERT_EQ(b.size(), 8u);
  for (std::size_t i = 0; i < a.size(); ++i) {
    EXPECT_EQ(a[i].table, b[i].table);
    EXPECT_EQ(a[i].mean, b[i].mean) << a[i].point << " " << a[i].table;
    EXPECT_EQ(a[i].sigma, "0") << a[i].point << " " << a[i].table;
    EXPECT_EQ(b[i].sigma, "0") << b[i].point << " " << b[i].table;
    EXPECT_GT(std::stod(a[i].mean), 0.0);
  }
}

// An output that has not crossed by the stop time fails, naming the sample and the point, and
// writes no results.
TEST(IndependentRun, UnfinishedOutputFailsNamingSampleAndPoint) {
  const fs::path dir = freshDir("or4_2_short");
  const Inputs in = or4Inputs(dir);
  const std::string samples = (dir / "zero.tsv").string();
  writeText(samples, samplesText(in.devices, std::vector<std::vector<double>>(
                                                 2, std::vector<double>(in.devices.size(), 0.0)),
                                 "all zero, seed 0"));
  const std::string out = (dir / "independent.tsv").string();
  const auto r = runCli(dir, in, samples,
                        "--tstop-ns 0.15 --jobs 1 --batch 2 --run-dir " + (dir / "run").string() +
                            " --out " + out);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.log.find("sample 0, point g0_3"), std::string::npos) << r.log;
  EXPECT_FALSE(fs::exists(out));
}

TEST(IndependentRun, MissingProgramOrKitFails) {
  const fs::path dir = freshDir("or4_2_missing");
  const Inputs in = or4Inputs(dir);
  const std::string samples = (dir / "zero.tsv").string();
  writeText(samples, samplesText(in.devices, std::vector<std::vector<double>>(
                                                 2, std::vector<double>(in.devices.size(), 0.0)),
                                 "all zero, seed 0"));
  const std::string out = (dir / "independent.tsv").string();
  auto r = runCli(dir, in, samples,
                  "--ngspice nosuchprogram-gbw --run-dir " + (dir / "run").string() + " --out " + out);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.log.find("not found"), std::string::npos) << r.log;
  EXPECT_FALSE(fs::exists(out));
  // A made-up kit root (no sky130A folder in it).
  fs::create_directories(dir / "nokit");
  r = runCli(dir, in, samples,
             "--pdk-root " + (dir / "nokit").string() + " --run-dir " + (dir / "run2").string() +
                 " --out " + out);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.log.find("kit sky130A not found: no folder " + (dir / "nokit" / "sky130A").string()),
            std::string::npos)
      << r.log;
  EXPECT_FALSE(fs::exists(out));
  // A missing option.
  EXPECT_NE(std::system((kBin + " --library hd > /dev/null 2>&1").c_str()), 0);
}
