// The command line of gbw-independent (docs/formats.md, "The independent check's command line") and its inputs removed or garbled: every bad value names its option, every
// missing or garbled input fails with a message naming it, before any ngspice run (the stand-in for
// ngspice of fake_run.h counts its runs), and no results are written. Also the run rows of
// independent.tsv (section 3) of a stand-in run, and the sample-set hash.
#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "fake_run.h"
#include "signoff/independent/independent.h"
#include "test_util.h"

namespace fs = std::filesystem;
using namespace gbw::independent;
using namespace gbw::independent::test;

namespace {

// The stand-in run's arguments with option `opt`'s value replaced by `value` (`value` empty: the
// option and its value left out).
std::string withOption(const FakeRun& f, const std::string& opt, const std::string& value) {
  std::string a = fakeArgs(f);
  const auto p = a.find(" " + opt + " ");
  if (p == std::string::npos) return a + " " + opt + " " + value;
  auto e = a.find(' ', p + opt.size() + 2);
  if (e == std::string::npos) e = a.size();
  a.replace(p, e - p, value.empty() ? "" : " " + opt + " " + value);
  return a;
}

// The error line of a failed run: it names `what`, no ngspice ran, no results were written.
void expectInputError(const FakeRun& f, const Cli& r, const std::string& what, const std::string& why) {
  EXPECT_NE(r.status, 0) << why << "\n" << r.log;
  EXPECT_NE(r.log.find("gbw-independent: error: "), std::string::npos) << why << "\n" << r.log;
  EXPECT_NE(r.log.find(what), std::string::npos) << why << ": expected '" << what << "' in\n" << r.log;
  EXPECT_EQ(fakeCalls(f), 0) << why << ": ngspice ran\n" << r.log;
  EXPECT_FALSE(fs::exists(f.dir / "independent.tsv")) << why;
}

}  // namespace

TEST(IndependentCli, HelpListsEveryOption) {
  const FakeRun f = fakeSetup("cli_help");
  const auto r = runIndependent(f, "--help");
  EXPECT_EQ(r.status, 0) << r.log;
  for (const char* opt : {"--library", "--cell", "--corner", "--related", "--output", "--samples",
                          "--points", "--run-dir", "--out", "--jobs", "--batch", "--bench-groups",
                          "--pdk-root", "--cdl", "--liberty", "--ngspice", "--stop"})
    EXPECT_NE(r.log.find(opt), std::string::npos) << opt << "\n" << r.log;
  EXPECT_EQ(fakeCalls(f), 0);
}

TEST(IndependentCli, BadValuesNameTheirOption) {
  struct Case {
    std::string opt, value, what;
  };
  const std::vector<Case> cases = {
      {"--jobs", "-5", "option --jobs: '-5' is not a whole number from 1 to 256"},
      {"--jobs", "abc", "option --jobs: 'abc' is not a whole number from 1 to 256"},
      {"--jobs", "0", "option --jobs: '0'"},
      {"--jobs", "2.5", "option --jobs: '2.5'"},
      {"--jobs", "99999999999999999999", "option --jobs: '99999999999999999999'"},
      {"--batch", "-5", "option --batch: '-5' is not a whole number"},
      {"--batch", "abc", "option --batch: 'abc'"},
      {"--batch", "0", "option --batch: '0'"},
      {"--library", "nokit", "option --library: 'nokit' is not one of hd, hdll"},
      {"--corner", "nokit", "option --corner: 'nokit' is not one of tt, ss, ff"},
      {"--stop", "measured", "option --stop: 'measured' is not one of pilot, formula"},
      {"--group", "points", "option --group: 'points'"},
      {"--tstop-ns", "-1", "option --tstop-ns: '-1' is not a number > 0"},
      {"--tstop-ns", "abc", "option --tstop-ns: 'abc'"},
      {"--cell", "sky130_fd_sc_hdll__or4_2", "option --cell: cell 'sky130_fd_sc_hdll__or4_2' is not a cell of sky130_fd_sc_hd"},
      {"--output", "A", "options --related and --output name the same pin A"},
  };
  for (const auto& k : cases) {
    const FakeRun f = fakeSetup("cli_bad_value");
    const auto r = runIndependent(f, withOption(f, k.opt, k.value));
    expectInputError(f, r, k.what, k.opt + " " + k.value);
  }
  // The parser's own errors name the option too: a missing value, a repeated option, an unknown
  // option, a missing required option.
  const FakeRun f = fakeSetup("cli_parser");
  Cli r = runIndependent(f, fakeArgs(f) + " --jobs");
  expectInputError(f, r, "--jobs", "no value");
  r = runIndependent(f, fakeArgs(f) + " --jobs 3");
  expectInputError(f, r, "--jobs", "given twice");
  r = runIndependent(f, fakeArgs(f) + " --netlist x.sp");
  expectInputError(f, r, "--netlist", "an option of the former command line");
  for (const char* opt : {"--library", "--cell", "--corner", "--related", "--output", "--samples",
                          "--points", "--run-dir", "--out"}) {
    r = runIndependent(f, withOption(f, opt, ""));
    expectInputError(f, r, std::string(opt) + " is required", opt);
  }
}

// Removed or garbled inputs of the check.
TEST(IndependentCli, MissingOrGarbledInputsFailNamingThem) {
  const FakeRun base = fakeSetup("cli_inputs");
  const std::string lib = readText(kFakeCases + "/tiny_cell.lib");
  const std::string cdl = readText(kFakeCases + "/tiny_cell.cdl");
  auto variant = [&](const std::string& name, const std::string& text) {
    const std::string p = (base.dir / name).string();
    writeText(p, text);
    return p;
  };
  auto cut = [](std::string t, const std::string& what) {
    const auto p = t.find(what);
    EXPECT_NE(p, std::string::npos) << what;
    if (p != std::string::npos) t.erase(p, what.size());
    return t;
  };
  struct Case {
    std::string why, opt, value, what;
  };
  const std::string missingSamples = (base.dir / "no-such-samples.tsv").string();
  const std::vector<Case> cases = {
      {"samples.tsv missing", "--samples", missingSamples,
       "cannot read sample set (--samples) '" + missingSamples + "'"},
      {"samples.tsv without the seed line", "--samples",
       variant("noseed.tsv", cut(readText(kFakeCases + "/tiny_samples.tsv"),
                                 "# generator: written out for the deck writer's tests, seed 0\n")),
       "has no comment line '# generator: ..., seed N'"},
      {"samples.tsv garbled", "--samples", variant("garbled.tsv", "sample\tXMP0\n7\tx\n"), "garbled.tsv line 2"},
      {"samples.tsv without a device of the cell", "--samples",
       variant("fewer.tsv", "# generator: x, seed 1\nsample\tXMP0\tXMP1\tXMN0_1\tXMN0_2\n7\t0\t0\t0\t0\n9\t0\t0\t0\t0\n"),
       "sample set has no column for device XMN1"},
      {"the CDL without the cell", "--cdl",
       variant("nocell.cdl", cdl.substr(0, cdl.find(".SUBCKT sky130_fd_sc_hd__tiny_cell"))),
       "cell sky130_fd_sc_hd__tiny_cell not found in the CDL"},
      {"the CDL missing", "--cdl", (base.dir / "no-such.cdl").string(), "the CDL (--cdl)"},
      {"the Liberty without the cell's function", "--liberty",
       variant("nofunction.lib", cut(lib, "            function : \"(!A) | (!B)\";\n")),
       "pin Y has no function"},
      {"the Liberty without the cell", "--liberty",
       variant("nocell.lib", cut(lib, "    cell (\"sky130_fd_sc_hd__tiny_cell\") {")),
       "nocell.lib"},
      {"the Liberty without a threshold", "--liberty",
       variant("nothreshold.lib", cut(lib, "    output_threshold_pct_fall : 60.000000000;\n")),
       "has no output_threshold_pct_fall"},
      {"the Liberty missing", "--liberty", (base.dir / "no-such.lib").string(), "the shipped Liberty (--liberty)"},
      {"points.tsv missing", "--points", (base.dir / "no-such-points.tsv").string(), "check points (--points)"},
      {"the kit root without sky130A", "--pdk-root", (base.dir / "nokit").string(), "kit sky130A not found"},
  };
  for (const auto& k : cases) {
    const FakeRun f = fakeSetup("cli_input_case");
    const auto r = runIndependent(f, withOption(f, k.opt, k.value));
    expectInputError(f, r, k.what, k.why);
  }
  // The kit's own files when no --cdl / --liberty is given: a stand-in kit without them.
  const FakeRun f = fakeSetup("cli_kit_files");
  std::string args = withOption(f, "--cdl", "");
  auto r = runIndependent(f, args);
  expectInputError(f, r, "the CDL of sky130_fd_sc_hd not found; looked at " +
                             (f.pdk / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl").string(),
                   "no CDL in the kit");
  args = withOption(f, "--liberty", "");
  r = runIndependent(f, args);
  expectInputError(f, r, "the shipped Liberty of sky130_fd_sc_hd at tt not found; looked at " +
                             (f.pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").string(),
                   "no Liberty in the kit");
  // No kit root at all: neither $PDK_ROOT nor --pdk-root.
  const std::string cmd = "env -u PDK_ROOT " + kFakeBin + withOption(f, "--pdk-root", "") + " > " +
                          (f.dir / "log.txt").string() + " 2>&1";
  r.status = std::system(cmd.c_str());
  r.log = readText((f.dir / "log.txt").string());
  expectInputError(f, r, "the kit is found through $PDK_ROOT or --pdk-root: neither is set", "no kit root");
}

// The run rows of a stand-in run (docs/formats.md, "Independent results"): before the header, each key once,
// in order; the sample set's hash is FNV-1a 64 of the file's bytes.
TEST(IndependentCli, RunRowsTieTheResultsToTheirRun) {
  // The hash against published FNV-1a 64 test values.
  EXPECT_EQ(fnv1a64(""), "fnv1a64:cbf29ce484222325");
  EXPECT_EQ(fnv1a64("a"), "fnv1a64:af63dc4c8601ec8c");
  EXPECT_EQ(fnv1a64("foobar"), "fnv1a64:85944171f73967e8");
  const FakeRun f = fakeSetup("cli_run_rows");
  const auto r = runFake(f, "");
  ASSERT_EQ(r.status, 0) << r.log;
  const std::string text = readText((f.dir / "independent.tsv").string());
  const std::string hash = fnv1a64(readText(kFakeCases + "/tiny_samples.tsv"));
  const std::string rows = "run\tcell\tsky130_fd_sc_hd__tiny_cell\nrun\tarc\tA>Y\nrun\tcorner\ttt\n"
                           "run\tsamples\t2\nrun\tseed\t0\nrun\tsample_set\t" + hash +
                           "\nrun\tside_inputs\tB=1\nrun\tsense\tnegative_unate\n"
                           "run\tside_inputs_rise\tB=1\nrun\tside_inputs_fall\tB=1\n"
                           "point\ttable\tn\tmean_ns\tsigma_ns\n";
  const auto at = text.find(rows);
  ASSERT_NE(at, std::string::npos) << text;
  EXPECT_EQ(text[at - 1], '\n');
  // Only comments before the run rows; every data row has n = 2.
  std::istringstream in(text.substr(0, at));
  for (std::string l; std::getline(in, l);) EXPECT_EQ(l[0], '#') << l;
  std::istringstream data(text.substr(at + rows.size()));
  int n = 0;
  for (std::string l; std::getline(data, l); ++n) EXPECT_NE(l.find("\t2\t"), std::string::npos) << l;
  EXPECT_EQ(n, 12 * 4);
  // The comments name the kit's files as given, the side inputs and the thresholds of each edge.
  EXPECT_NE(text.find("# side inputs B=1: the only vector that sensitizes A as negative_unate in the "
                      "function \"(!A) | (!B)\" (no when); the shipped timing_sense: negative_unate\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("# thresholds (% of the supply): rise: input 50, output 50, slew 20-80; fall: "
                      "input 40, output 60, slew 10-90\n"),
            std::string::npos)
      << text;
  // The decks carry the thresholds of each edge: a rising input ramps over slew / 0.6, a falling
  // one over slew / 0.8 (the file's fall thresholds 10-90 %).
  bool seen = false;
  for (const auto& j : fs::directory_iterator(f.dir / "run")) {
    if (!j.is_directory()) continue;
    for (const auto& e : fs::directory_iterator(j.path())) {
      if (e.path().filename() != "pilot.sp") continue;
      const std::string t = readText(e.path().string());
      seen = true;
      // g0_0: slew 0.01 ns; the falling input's delay trigger at 40 % (0.72 V), the rising
      // output's delay target at 50 % (0.9 V).
      std::smatch m;
      ASSERT_TRUE(std::regex_search(t, m, std::regex("\nVs0_p0_r i_s0_p0_r 0 PWL\\(0 0 0.1n 0 (\\S+)n 1.8\\)\n")))
          << t;
      EXPECT_DOUBLE_EQ(std::stod(m[1]), 0.1 + 0.01 / 0.6);
      ASSERT_TRUE(std::regex_search(t, m, std::regex("\nVs0_p0_f i_s0_p0_f 0 PWL\\(0 1.8 0.1n 1.8 (\\S+)n 0\\)\n")))
          << t;
      EXPECT_DOUBLE_EQ(std::stod(m[1]), 0.1 + 0.01 / 0.8);
      ASSERT_TRUE(std::regex_search(t, m, std::regex("\n\\.meas tran cr_s0_p0 TRIG v\\(i_s0_p0_f\\) VAL=(\\S+) "
                                                     "FALL=1 TARG v\\(o_s0_p0_f\\) VAL=(\\S+) RISE=1\n")))
          << t;
      EXPECT_DOUBLE_EQ(std::stod(m[1]), 0.4 * 1.8);
      EXPECT_DOUBLE_EQ(std::stod(m[2]), 0.5 * 1.8);
    }
  }
  EXPECT_TRUE(seen);
}
