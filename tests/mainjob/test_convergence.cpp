// A1 (specification, section 5): every value of the CI run's group decks, the nominal run and one
// Monte-Carlo sample, at the bench's settings against the reference run at a quarter of the
// largest step and a tenth of reltol, within 0.05 ps. The values come from `gbw converge`
// (tests/mainjob/convergence.sh, fixture `convergence`), read back by signoff::readConvergence.
// The ConvergenceFile tests run the reader and the verdicts on made-up files.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>
#include <unistd.h>

#include "core/error.h"
#include "signoff/gates/convergence.h"
#include "signoff/gates/gates.h"

namespace {

// The CI run characterizes the four arcs of hd or4_2 (A, B, C, D -> X) in one deck set; each is a
// 7 x 7 table (specification, section 7), both input edges.
constexpr std::size_t kArcs = 4;
constexpr std::size_t kCopies = kArcs * 7 * 7 * 2;

std::string tempFile(const std::string& name, const std::string& text) {
  const std::string p = ::testing::TempDir() + "gbw_a1_" + std::to_string(getpid()) + "_" + name;
  std::ofstream(p) << text;
  return p;
}

const char* kHeader = "group\trun\tcopy\tquantity\tvalue_ns\treference_ns\ttmax_ps\treltol\tref_tmax_ps\tref_reltol\n";

// A complete file for `copies` copies r0_0, r0_1, ... whose every value equals its reference,
// except the ones `edit` changes.
std::string complete(std::size_t copies, double offset_ps = 0, std::size_t offset_at = 0, double ref_step = 0.5,
                     double ref_reltol = 1e-5) {
  std::string t = kHeader;
  std::size_t row = 0;
  for (const char* run : {"nominal", "sample 0"})
    for (std::size_t c = 0; c < copies; ++c)
      for (const char* q : {"delay", "transition"}) {
        const double v = 0.1 + 0.001 * static_cast<double>(row);
        const double ref = row == offset_at ? v + offset_ps * 1e-3 : v;
        char b[256];
        std::snprintf(b, sizeof b, "%zu\t%s\tr0_%zu\t%s\t%.17g\t%.17g\t2\t0.0001\t%.17g\t%.17g\n", c % 3, run, c, q, v, ref, ref_step,
                      ref_reltol);
        t += b;
        ++row;
      }
  return t;
}

std::size_t failures(const std::vector<gbw::signoff::Verdict>& v) {
  std::size_t n = 0;
  for (const auto& x : v) n += !x.pass;
  return n;
}

}  // namespace

TEST(Convergence, EveryValueOfTheCiRunsGroupDecksWithinA1) {
  const char* path = std::getenv("GBW_CONVERGENCE_TSV");
  ASSERT_NE(path, nullptr) << "GBW_CONVERGENCE_TSV not set";
  const auto rows = gbw::signoff::readConvergence(path);
  const auto v = gbw::signoff::convergenceVerdicts(rows, kCopies);
  double worst = -1;
  std::string worst_item;
  std::size_t failed = 0;
  for (const auto& x : v) {
    if (!x.pass) {
      ++failed;
      ADD_FAILURE() << x.text();
    }
  }
  {
    const auto& r = rows[gbw::signoff::largestDifference(rows)];
    worst = std::abs(r.value_ns - r.reference_ns) * 1e3;
    worst_item = "group " + r.group + " " + r.run + " " + r.copy + " " + r.quantity;
  }
  EXPECT_EQ(rows.size(), kCopies * 4);
  std::cout << "A1: " << rows.size() << " values compared, " << failed << " failed verdicts; largest difference " << worst << " ps ("
            << worst_item << ")\n";
}

TEST(ConvergenceFile, CompleteFilePasses) {
  const auto v = gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("ok", complete(5))), 5);
  EXPECT_EQ(failures(v), 0u);
}

// One value just past 0.05 ps on either side fails alone; just inside passes.
TEST(ConvergenceFile, OneValueJustPastTheLimitFailsAlone) {
  for (const double off : {0.051, -0.051}) {
    const auto v = gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("past", complete(5, off, 7))), 5);
    EXPECT_EQ(failures(v), 1u) << off;
  }
  for (const double off : {0.049, -0.049}) {
    const auto v = gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("inside", complete(5, off, 7))), 5);
    EXPECT_EQ(failures(v), 0u) << off;
  }
}

// A reference that is not a quarter of the step and a tenth of reltol fails.
TEST(ConvergenceFile, WrongReferenceSettingsFail) {
  EXPECT_GT(failures(gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("s", complete(3, 0, 0, 1.0))), 3)), 0u);
  EXPECT_GT(failures(gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("r", complete(3, 0, 0, 0.5, 1e-4))), 3)), 0u);
}

// Missing rows, a missing run or copy, or a repeated row fail the coverage verdict.
TEST(ConvergenceFile, IncompleteOrRepeatedRowsFail) {
  std::string t = complete(4);
  const std::string dropped = t.substr(0, t.rfind('\n', t.size() - 2) + 1);  // last row removed
  EXPECT_EQ(failures(gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("drop", dropped)), 4)), 1u);
  const std::string last = t.substr(t.rfind('\n', t.size() - 2) + 1);
  EXPECT_EQ(failures(gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("dup", dropped + last + last)), 4)), 1u);
  EXPECT_EQ(failures(gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("fewer", complete(3))), 4)), 1u);
}

TEST(ConvergenceFile, MissingOrGarbledFileThrows) {
  using gbw::signoff::readConvergence;
  EXPECT_THROW(readConvergence(::testing::TempDir() + "gbw_a1_no_such_file.tsv"), gbw::Error);
  EXPECT_THROW(readConvergence(tempFile("empty", "")), gbw::Error);
  EXPECT_THROW(readConvergence(tempFile("header_only", kHeader)), gbw::Error);
  std::string t = complete(2);
  EXPECT_THROW(readConvergence(tempFile("noheader", t.substr(t.find('\n') + 1))), gbw::Error);
  std::string bad = t;
  bad.replace(bad.find("\t2\t0.0001"), 9, "\tx\t0.0001");
  EXPECT_THROW(readConvergence(tempFile("nan", bad)), gbw::Error);
  bad = t;
  bad.replace(bad.find("\tdelay\t"), 7, "\tdelays\t");
  EXPECT_THROW(readConvergence(tempFile("quantity", bad)), gbw::Error);
  bad = t;
  bad.replace(bad.find("\tnominal\t"), 9, "\tnominl\t");
  EXPECT_THROW(readConvergence(tempFile("run", bad)), gbw::Error);
  bad = t;
  bad.insert(bad.find('\n', bad.find('\n') + 1), "\textra");
  EXPECT_THROW(readConvergence(tempFile("fields", bad)), gbw::Error);
  EXPECT_THROW(readConvergence(tempFile("truncated", t.substr(0, t.rfind('\t')) + "\n")), gbw::Error);
}

// The failing verdict names the value that missed (group, run, copy, quantity) and carries both
// values; in the nominal run and in the Monte-Carlo sample, on a delay and on a transition.
TEST(ConvergenceFile, TheFailingVerdictNamesItsValue) {
  // Rows in file order: nominal r0_0 delay (row 0), r0_0 transition (1), r0_1 delay (2), ...;
  // then "sample 0" from row 2 x copies.
  struct Case {
    std::size_t row;
    const char* item;
  };
  const std::size_t copies = 5;
  for (const Case& c : {Case{7, "group 0 nominal r0_3 transition"}, Case{4, "group 2 nominal r0_2 delay"},
                        Case{2 * copies + 2, "group 1 sample 0 r0_1 delay"},
                        Case{2 * copies + 9, "group 1 sample 0 r0_4 transition"}}) {
    const auto v = gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("named", complete(copies, 0.0505, c.row))), copies);
    std::vector<gbw::signoff::Verdict> f;
    for (const auto& x : v)
      if (!x.pass) f.push_back(x);
    ASSERT_EQ(f.size(), 1u) << c.item;
    EXPECT_EQ(f[0].gate, "A1");
    EXPECT_EQ(f[0].item.rfind(c.item, 0), 0u) << f[0].text();
    EXPECT_NE(f[0].measured.find("= 0.0505 ps"), std::string::npos) << f[0].text();
    EXPECT_NE(f[0].limit.find("0.0500 ps"), std::string::npos) << f[0].text();
  }
}

// Values that are not finite numbers are garbled input, never a pass.
TEST(ConvergenceFile, NonFiniteValuesThrow) {
  const std::string t = complete(2);
  for (const char* bad : {"nan", "inf", "-inf", "", "0.1.2"}) {
    std::string g = t;
    const auto line2 = g.find('\n') + 1;  // the first data row
    const auto f4 = [&] {
      std::size_t p = line2;
      for (int k = 0; k < 4; ++k) p = g.find('\t', p) + 1;
      return p;
    }();
    g.replace(f4, g.find('\t', f4) - f4, bad);
    EXPECT_THROW(gbw::signoff::readConvergence(tempFile("nonfinite", g)), gbw::Error) << bad;
  }
}

// The largest difference, reported by the coverage verdict, on unequal differences in both orders.
TEST(ConvergenceFile, LargestDifferenceInBothOrders) {
  using gbw::signoff::ConvergenceRow;
  std::vector<ConvergenceRow> rows(3);
  for (std::size_t k = 0; k < 3; ++k) {
    rows[k].copy = "r0_" + std::to_string(k);
    rows[k].value_ns = 0.1;
  }
  rows[0].reference_ns = 0.1 + 0.01e-3;
  rows[1].reference_ns = 0.1 - 0.04e-3;  // the largest, below its value
  rows[2].reference_ns = 0.1 + 0.02e-3;
  EXPECT_EQ(gbw::signoff::largestDifference(rows), 1u);
  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(gbw::signoff::largestDifference(rows), 1u);
  std::swap(rows[1], rows[2]);
  EXPECT_EQ(gbw::signoff::largestDifference(rows), 2u);
  EXPECT_THROW(gbw::signoff::largestDifference({}), gbw::Error);
  const auto v = gbw::signoff::convergenceVerdicts(gbw::signoff::readConvergence(tempFile("largest", complete(5, 0.03, 6))), 5);
  EXPECT_NE(v.back().measured.find("largest difference 0.03 ps (group 0 nominal r0_3 delay)"), std::string::npos) << v.back().text();
}
