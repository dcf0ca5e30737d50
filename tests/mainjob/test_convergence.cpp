// A1 (specification, section 5): every value of the CI run's group decks, the nominal run and one
// Monte-Carlo sample, at the bench's settings against the reference run at a quarter of the
// largest step and a tenth of reltol, within 0.05 ps. The values come from `gbw converge`
// (tests/mainjob/convergence.sh, fixture `convergence`), read back by signoff::readConvergence.
// The ConvergenceFile tests run the reader and the verdicts on made-up files.
#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>
#include <unistd.h>

#include "core/error.h"
#include "signoff/gates/convergence.h"
#include "signoff/gates/gates.h"

namespace {

// The arcs of the set are 7 x 7 tables (specification, section 7), both input edges.
constexpr std::size_t kCopies = 7 * 7 * 2;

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
  for (const auto& r : rows) {
    const double d = std::abs(r.value_ns - r.reference_ns) * 1e3;
    if (d > worst) {
      worst = d;
      worst_item = "group " + r.group + " " + r.run + " " + r.copy + " " + r.quantity;
    }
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
