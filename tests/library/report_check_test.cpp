// The main job's report check on planted cases: the committed one-cell library (hd or4_2 at tt)
// and its committed report, given a library_hash line, pass; the same without the hash, with the
// hash off by one character, with one FAIL row, without one arc's L2 rows, with a garbled row,
// with no report or no library each fail. A small library with two timing groups of one related
// pin checks the arc names "S>X.pos" and "S>X.neg".
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "core/hash.h"
#include "signoff/library/report_check.h"

namespace fs = std::filesystem;
using namespace gbw::signoff;
using namespace gbw::signoff::library;

namespace {

const std::string kSrc = GBW_SOURCE_DIR;
const std::string kRun = GBW_RUN_DIR;
const std::string kLib = kSrc + "/results/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib";
const std::string kReport = kSrc + "/results/sky130_fd_sc_hd__or4_2__tt_025C_1v80.report.tsv";
const std::string kOr4 = "sky130_fd_sc_hd__or4_2";

std::string dirFor(const std::string& name) {
  const std::string d = kRun + "/" + name;
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

void write(const std::string& path, const std::string& text) {
  std::ofstream o(path, std::ios::binary);
  o << text;
  ASSERT_TRUE(o.good()) << path;
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> v;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) v.push_back(l);
  return v;
}

std::string joinLines(const std::vector<std::string>& v) {
  std::string t;
  for (const auto& l : v) t += l + "\n";
  return t;
}

// The committed report with `# library_hash: <hash>` after its first comment lines.
std::string reportWithHash(const std::string& hash) {
  auto v = lines(gbw::fileBytes(kReport));
  v.insert(v.begin() + 2, "# library_hash: " + hash);
  return joinLines(v);
}

struct Case {
  std::string lib, report;
};

// A folder holding the committed library and the given report text.
Case makeCase(const std::string& name, const std::string& report_text) {
  const std::string d = dirFor(name);
  Case c{d + "/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib",
         d + "/sky130_fd_sc_hd__or4_2__tt_025C_1v80.report.tsv"};
  fs::copy_file(kLib, c.lib);
  write(c.report, report_text);
  return c;
}

std::vector<Verdict> failures(const std::vector<Verdict>& v) {
  std::vector<Verdict> f;
  for (const auto& x : v)
    if (!x.pass) f.push_back(x);
  return f;
}

std::string allText(const std::vector<Verdict>& v) {
  std::string t;
  for (const auto& x : v) t += x.text() + "\n";
  return t;
}

}  // namespace

TEST(ReportCheck, CommittedLibraryWithItsHashPasses) {
  const std::string hash = gbw::fileHash(kLib);
  ASSERT_EQ(hash.rfind("fnv1a64:", 0), 0u);
  for (const std::string& written : {hash, hash.substr(8)}) {
    const Case c = makeCase("pass", reportWithHash(written));
    const auto v = checkLibraryReport(c.lib, c.report, "tt");
    EXPECT_TRUE(allPass(v)) << allText(failures(v));
    int arcs = 0;
    for (const auto& x : v)
      if (x.item.find(" L1 L2 L3 rows") != std::string::npos) {
        ++arcs;
        EXPECT_EQ(x.gate, "Report");
      }
    EXPECT_EQ(arcs, 4);  // A, B, C, D > X
  }
}

TEST(ReportCheck, NoHashLineFails) {
  const Case c = makeCase("no_hash", gbw::fileBytes(kReport));
  const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
  ASSERT_EQ(f.size(), 1u) << allText(f);
  EXPECT_NE(f[0].measured.find("no `# library_hash:` line"), std::string::npos) << f[0].text();
}

TEST(ReportCheck, HashOffByOneCharacterFails) {
  std::string hash = gbw::fileHash(kLib);
  hash.back() = hash.back() == '0' ? '1' : '0';
  const Case c = makeCase("hash_off", reportWithHash(hash));
  const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
  ASSERT_EQ(f.size(), 1u) << allText(f);
  EXPECT_NE(f[0].item.find("library_hash"), std::string::npos) << f[0].text();
  EXPECT_NE(f[0].measured.find(hash), std::string::npos) << f[0].text();
  // The library changed by one byte after the report was written fails the same way.
  const Case d = makeCase("lib_changed", reportWithHash(gbw::fileHash(kLib)));
  std::string text = gbw::fileBytes(d.lib);
  text += "\n";
  write(d.lib, text);
  EXPECT_EQ(failures(checkLibraryReport(d.lib, d.report, "tt")).size(), 1u);
}

TEST(ReportCheck, HashLineMalformedOrTwiceFails) {
  const std::string hash = gbw::fileHash(kLib);
  for (const std::string& bad : {hash.substr(0, hash.size() - 1), hash + "0", "FNV1A64:" + hash.substr(8),
                                 hash.substr(8, 15) + "G", std::string("")}) {
    const Case c = makeCase("hash_bad", reportWithHash(bad));
    EXPECT_FALSE(allPass(checkLibraryReport(c.lib, c.report, "tt"))) << bad;
  }
  auto v = lines(reportWithHash(hash));
  v.insert(v.begin() + 3, "# library_hash: " + hash);
  const Case c = makeCase("hash_twice", joinLines(v));
  const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
  ASSERT_EQ(f.size(), 1u) << allText(f);
  EXPECT_NE(f[0].measured.find("2 hash lines"), std::string::npos) << f[0].text();
}

TEST(ReportCheck, OneFailRowFails) {
  auto v = lines(reportWithHash(gbw::fileHash(kLib)));
  int changed = 0;
  for (std::size_t i = 0; i < v.size(); ++i)
    if (v[i].rfind("L1\tPASS\t" + kOr4 + " C>X tt", 0) == 0) {
      v[i].replace(3, 4, "FAIL");
      changed = static_cast<int>(i) + 1;
      break;
    }
  ASSERT_GT(changed, 0);
  const Case c = makeCase("fail_row", joinLines(v));
  const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
  ASSERT_EQ(f.size(), 1u) << allText(f);
  EXPECT_NE(f[0].item.find(":" + std::to_string(changed) + " L1 " + kOr4 + " C>X tt"),
            std::string::npos)
      << f[0].text();
  EXPECT_NE(f[0].measured.find("reported FAIL"), std::string::npos);
}

TEST(ReportCheck, MissingL2RowsOfOneArcFail) {
  std::vector<std::string> kept;
  int dropped = 0;
  for (const auto& l : lines(reportWithHash(gbw::fileHash(kLib))))
    if (l.rfind("L2\t", 0) == 0 && l.find("\t" + kOr4 + " B>X tt ") != std::string::npos) ++dropped;
    else kept.push_back(l);
  ASSERT_GT(dropped, 0);
  const Case c = makeCase("no_l2", joinLines(kept));
  const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
  ASSERT_EQ(f.size(), 1u) << allText(f);
  EXPECT_EQ(f[0].item, kOr4 + " B>X tt L1 L2 L3 rows");
  EXPECT_NE(f[0].measured.find("no L2 row"), std::string::npos) << f[0].text();
  // A report at another corner has no row of any arc at ss.
  const Case d = makeCase("other_corner", reportWithHash(gbw::fileHash(kLib)));
  EXPECT_EQ(failures(checkLibraryReport(d.lib, d.report, "ss")).size(), 4u);
}

TEST(ReportCheck, GarbledRowFails) {
  const auto base = lines(reportWithHash(gbw::fileHash(kLib)));
  std::size_t row = 0;
  while (row < base.size() && base[row][0] == '#') ++row;
  ASSERT_LT(row, base.size());
  const std::string r = base[row];
  for (const std::string& garbled :
       {r.substr(0, r.rfind('\t')),                      // 4 fields
        r + "\textra",                                   // 6 fields
        std::string(r).replace(r.find("PASS"), 4, "Pass"),  // pass field
        std::string(r).replace(r.find('\t'), 1, " "),    // tab turned into a space
        std::string(""),                                 // empty line
        std::string("\tPASS\titem\tm\tl")}) {            // empty gate
    auto v = base;
    v[row] = garbled;
    const Case c = makeCase("garbled", joinLines(v));
    const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
    ASSERT_FALSE(f.empty()) << garbled;
    bool named = false;
    for (const auto& x : f)
      named = named || (x.item == c.report.substr(c.report.rfind('/') + 1) + ":" +
                                      std::to_string(row + 1) &&
                        x.measured.find("does not parse") != std::string::npos);
    EXPECT_TRUE(named) << garbled << "\n" << allText(f);
  }
}

TEST(ReportCheck, MissingReportOrLibraryFails) {
  const Case c = makeCase("missing", reportWithHash(gbw::fileHash(kLib)));
  fs::remove(c.report);
  const auto v = checkLibraryReport(c.lib, c.report, "tt");
  ASSERT_EQ(failures(v).size(), 1u) << allText(v);
  EXPECT_NE(failures(v)[0].measured.find("is missing"), std::string::npos);
  const Case d = makeCase("missing_lib", reportWithHash(gbw::fileHash(kLib)));
  fs::remove(d.lib);
  EXPECT_FALSE(allPass(checkLibraryReport(d.lib, d.report, "tt")));
  // A report of comments only.
  const Case e = makeCase("empty", "# GuardbandWatch sign-off report\n# library_hash: " +
                                       gbw::fileHash(kLib) + "\n");
  const auto fe = failures(checkLibraryReport(e.lib, e.report, "tt"));
  EXPECT_EQ(fe.size(), 5u) << allText(fe);  // no row; four arcs without rows
}

TEST(ReportCheck, GarbledLibraryFails) {
  const Case c = makeCase("garbled_lib", reportWithHash(gbw::fileHash(kLib)));
  const std::string text = gbw::fileBytes(c.lib);
  write(c.lib, text.substr(0, text.size() / 2));
  const auto f = failures(checkLibraryReport(c.lib, c.report, "tt"));
  bool read_failed = false;
  for (const auto& x : f) read_failed = read_failed || x.item.find(" read") != std::string::npos;
  EXPECT_TRUE(read_failed) << allText(f);
}

namespace {

const char* kTwoGroupLib = R"(library (gbw_test_arcs) {
  cell (gbw_test_mux) {
    pin (A0) { direction : input; }
    pin (S) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A0&!S) | S";
      timing () { related_pin : "A0"; timing_sense : positive_unate; }
      timing () { related_pin : "S"; timing_sense : positive_unate; }
      timing () { related_pin : "S"; timing_sense : negative_unate; }
    }
  }
  cell (gbw_test_tie) {
    pin (X) { direction : output; function : "1"; }
  }
}
)";

std::string rows(const std::string& cell, const std::string& arc) {
  std::string t;
  for (const char* g : {"L1", "L2", "L3"})
    t += std::string(g) + "\tPASS\t" + cell + " " + arc + " tt cell_rise g0_0\t1 ps\t2 ps\n";
  return t;
}

}  // namespace

TEST(ReportCheck, ArcNamesOfTwoGroupsOfOnePin) {
  const std::string d = dirFor("two_groups");
  const std::string lib = d + "/x.lib";
  write(lib, kTwoGroupLib);
  std::vector<std::string> errors;
  const auto arcs = libraryArcs(gbw::liberty::readLibraryFile(lib), errors);
  ASSERT_EQ(arcs.size(), 3u);
  EXPECT_EQ(arcs[0].arc, "A0>X");
  EXPECT_EQ(arcs[1].arc, "S>X.pos");
  EXPECT_EQ(arcs[2].arc, "S>X.neg");
  ASSERT_EQ(errors.size(), 1u);
  EXPECT_NE(errors[0].find("gbw_test_tie has no timing group"), std::string::npos);

  const std::string head = "# library_hash: " + gbw::fileHash(lib) + "\n";
  // Rows for "S>X" alone belong to neither group; rows for "S>X.pos" do not cover "S>X.neg".
  write(d + "/r.tsv", head + rows("gbw_test_mux", "A0>X") + rows("gbw_test_mux", "S>X") +
                          rows("gbw_test_mux", "S>X.pos"));
  auto f = failures(checkLibraryReport(lib, d + "/r.tsv", "tt"));
  ASSERT_EQ(f.size(), 2u) << allText(f);  // S>X.neg, and the tie cell
  EXPECT_EQ(f[1].item, "gbw_test_mux S>X.neg tt L1 L2 L3 rows") << allText(f);
  EXPECT_NE(f[0].measured.find("gbw_test_tie has no timing group"), std::string::npos);
  // "A0>X" rows do not count for an arc "A0>X.pos" and the reverse: prefix up to a space.
  write(d + "/r2.tsv", head + rows("gbw_test_mux", "A0>X.pos") + rows("gbw_test_mux", "S>X.pos") +
                           rows("gbw_test_mux", "S>X.neg"));
  f = failures(checkLibraryReport(lib, d + "/r2.tsv", "tt"));
  ASSERT_EQ(f.size(), 2u) << allText(f);
  EXPECT_EQ(f[1].item, "gbw_test_mux A0>X tt L1 L2 L3 rows");
}

TEST(ReportCheck, GroupsWithoutAName) {
  std::string text = kTwoGroupLib;
  text.replace(text.find("negative_unate"), 14, "positive_unate");
  const std::string d = dirFor("unnamed");
  write(d + "/x.lib", text);
  std::vector<std::string> errors;
  const auto arcs = libraryArcs(gbw::liberty::readLibraryFile(d + "/x.lib"), errors);
  EXPECT_EQ(arcs.size(), 1u);
  ASSERT_EQ(errors.size(), 2u);
  EXPECT_NE(errors[0].find("S>X: 2 timing groups"), std::string::npos) << errors[0];
}

TEST(ReportCheck, LibraryFileNames) {
  EXPECT_TRUE(isMultiCellLibraryName("sky130_fd_sc_hd__tt_025C_1v80.lib"));
  EXPECT_TRUE(isMultiCellLibraryName("sky130_fd_sc_hdll__ss_n40C_1v44.lib"));
  EXPECT_FALSE(isMultiCellLibraryName("sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib"));
  EXPECT_FALSE(isMultiCellLibraryName("sky130_fd_sc_hd__tt_025C_1v80.report.tsv"));
  EXPECT_FALSE(isMultiCellLibraryName("sky130_fd_sc_hd__tt_025C_1v80.lib.gz"));
  EXPECT_EQ(cornerOfLibraryFile("sky130_fd_sc_hd__tt_025C_1v80.lib"), "tt");
  EXPECT_EQ(cornerOfLibraryFile("sky130_fd_sc_hdll__ss_n40C_1v44.lib"), "ss");
  EXPECT_EQ(cornerOfLibraryFile("sky130_fd_sc_hd__ff_100C_1v95.lib"), "ff");
  EXPECT_THROW(cornerOfLibraryFile("sky130_fd_sc_hd__tt_100C_1v80.lib"), gbw::Error);
  EXPECT_THROW(cornerOfLibraryFile("sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib"), gbw::Error);
  EXPECT_EQ(reportPathOf("results/sky130_fd_sc_hd__tt_025C_1v80.lib"),
            "results/sky130_fd_sc_hd__tt_025C_1v80.report.tsv");
  EXPECT_THROW(reportPathOf("results/x.tsv"), gbw::Error);
}

TEST(ReportCheck, CommittedLibrariesOfAFolder) {
  const std::string d = dirFor("results_none");
  fs::copy_file(kLib, d + "/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib");  // a one-cell library
  auto v = checkCommittedLibraries(d, "sky130_fd_sc_hd__tt_025C_1v80.lib");
  ASSERT_EQ(v.size(), 1u);
  EXPECT_FALSE(v[0].pass);
  EXPECT_NE(v[0].measured.find("missing sky130_fd_sc_hd__tt_025C_1v80.lib"), std::string::npos);
  // The or4_2 library under a multi-cell name with its report: passes; without the report: fails.
  const std::string e = dirFor("results_one");
  fs::copy_file(kLib, e + "/sky130_fd_sc_hd__tt_025C_1v80.lib");
  write(e + "/sky130_fd_sc_hd__tt_025C_1v80.report.tsv", reportWithHash(gbw::fileHash(kLib)));
  v = checkCommittedLibraries(e, "sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_TRUE(allPass(v)) << allText(failures(v));
  fs::remove(e + "/sky130_fd_sc_hd__tt_025C_1v80.report.tsv");
  EXPECT_FALSE(allPass(checkCommittedLibraries(e, "sky130_fd_sc_hd__tt_025C_1v80.lib")));
}

TEST(ReportParse, RowsCommentsAndBadLines) {
  const auto r = parseReport("# c\n# library_hash: abc\nL1\tPASS\ti\tm\tl\nL2\tFAIL\ti\tm\tl\nbad\n"
                             "# library_hash fnv1a64:0\n");
  ASSERT_EQ(r.hashes.size(), 1u);
  EXPECT_EQ(r.hashes[0], "abc");
  ASSERT_EQ(r.rows.size(), 2u);
  EXPECT_TRUE(r.rows[0].v.pass);
  EXPECT_FALSE(r.rows[1].v.pass);
  EXPECT_EQ(r.rows[1].line, 4);
  ASSERT_EQ(r.bad.size(), 2u);
  EXPECT_EQ(r.bad[0].line, 5);
  EXPECT_EQ(r.bad[1].line, 6);
  EXPECT_EQ(normalizeHash("0123456789abcdef"), "fnv1a64:0123456789abcdef");
  EXPECT_EQ(normalizeHash("fnv1a64:0123456789abcdef"), "fnv1a64:0123456789abcdef");
  EXPECT_FALSE(normalizeHash("0123456789ABCDEF"));
  EXPECT_FALSE(normalizeHash("fnv1a64:0123456789abcde"));
}
