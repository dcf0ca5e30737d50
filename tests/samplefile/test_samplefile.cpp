// The sample file of F8: the committed measured samples of hd nor4_2 A>Y read back, run through
// the writer and judged (L9, F8sense), and garbled variants of it refused with the file and line.
#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

#include "bench/samplefile.h"
#include "core/error.h"

namespace {

const std::string kFile = std::string(GBW_SOURCE_DIR) + "/tests/cases/f8/nor4_2_A_Y_samples.tsv";

std::string slurp(const std::string& p) {
  std::ifstream f(p);
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}

std::string tempDir(const std::string& name) {
  const std::string d = ::testing::TempDir() + "gbw_samplefile_" + name;
  std::string cmd = "rm -rf '" + d + "' && mkdir -p '" + d + "'";
  if (std::system(cmd.c_str()) != 0) throw std::runtime_error("cannot make " + d);
  return d;
}

std::string writeVariant(const std::string& name, const std::string& text) {
  const std::string p = tempDir(name) + "/samples.tsv";
  std::ofstream(p) << text;
  return p;
}

// Replaces the first occurrence of `from` (which must be there).
std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the sample file");
  return text.replace(at, from.size(), to);
}

void expectRefused(const std::string& name, const std::string& text, const std::string& words) {
  const std::string p = writeVariant(name, text);
  try {
    gbw::bench::readSampleFile(p);
    ADD_FAILURE() << name << ": read without error";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find(words), std::string::npos) << name << ": " << e.what();
  }
}

TEST(SampleFile, CommittedFileReads) {
  const auto f = gbw::bench::readSampleFile(kFile);
  EXPECT_EQ(f.cell, "nor4_2");
  EXPECT_EQ(f.arc, "A>Y");
  EXPECT_EQ(f.levels.size(), 98u);
  EXPECT_EQ(f.rows.size(), 98u * f.samples);
}

TEST(SampleFile, GarbledFilesAreRefused) {
  const std::string t = slurp(kFile);
  expectRefused("type", replaced(t, "\nlevel\t", "\nlevle\t"), "unknown row type");
  expectRefused("fields", replaced(t, "\nsample\t0\t", "\nsample\t0\tx\t"), "6 fields");
  expectRefused("number", replaced(t, "\nlevel\tr0_0\t", "\nlevel\tr0_0\tzz"), "");
  expectRefused("key", replaced(t, "run\tseed\t", "run\tseeds\t"), "unknown run key");
  expectRefused("missing", replaced(t, "run\tsample_set\t", "# run\tsample_set\t"), "no run key 'sample_set'");
  expectRefused("outside", replaced(t, "\nsample\t0\t", "\nsample\t99\t"), "outside the file's");
  expectRefused("tag", replaced(t, "\nlevel\tr0_0\t", "\nlevel\tq0_0\t"), "copy 'q0_0'");
}

TEST(SampleFile, WrittenLibraryPassesL9AndTheSenseCheck) {
  const std::string d = tempDir("check");
  const auto v = gbw::bench::checkSampleFile(kFile, d, d + "/report.tsv");
  ASSERT_FALSE(v.empty());
  bool sense = false;
  for (const auto& x : v) {
    EXPECT_TRUE(x.pass) << x.text();
    if (x.gate == "F8sense") {
      sense = true;
      EXPECT_NE(x.measured.find("negative_unate"), std::string::npos) << x.text();
    }
  }
  EXPECT_TRUE(sense) << "no F8sense verdict";
  EXPECT_NE(slurp(d + "/report.tsv").find("F8sense\tPASS"), std::string::npos);
}

// Levels that show the output rising with the input (a positive-unate simulation) must fail the
// sense check against the written negative_unate (and the shipped one), naming the values.
TEST(SampleFile, LevelsOfTheOtherSenseFailTheSenseCheck) {
  std::string t = slurp(kFile);
  std::string out;
  std::istringstream in(t);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("level\t", 0) == 0) {
      std::vector<std::string> c;
      std::istringstream fl(line);
      for (std::string x; std::getline(fl, x, '\t');) c.push_back(x);
      line = c[0] + "\t" + c[1] + "\t" + c[3] + "\t" + c[2];  // the output's edge reversed
    }
    out += line + "\n";
  }
  const std::string p = writeVariant("reversed", out);
  const auto v = gbw::bench::checkSampleFile(p, tempDir("reversed_out"), "");
  bool caught = false;
  for (const auto& x : v)
    if (x.gate == "F8sense" && !x.pass) {
      caught = true;
      EXPECT_EQ(x.measured.find("could not run"), std::string::npos) << x.text();
    }
  EXPECT_TRUE(caught);
}

TEST(SampleFile, MissingFileFailsAsAVerdict) {
  const auto v = gbw::bench::checkSampleFile(tempDir("none") + "/none.tsv", tempDir("none_out"), "");
  ASSERT_EQ(v.size(), 1u);
  EXPECT_FALSE(v[0].pass);
  EXPECT_NE(v[0].measured.find("cannot read"), std::string::npos) << v[0].text();
}

}  // namespace
