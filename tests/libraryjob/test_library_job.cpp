// The library job's parts: merge, matching groups, L5 per library and per arc, the report.
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "bench/library.h"
#include "core/error.h"
#include "core/hash.h"
#include "kit/kit.h"
#include "liberty/model.h"

namespace {

using gbw::liberty::Library;

const std::string kOr4 = std::string(GBW_SOURCE_DIR) + "/results/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib";
const std::string kTwo = std::string(GBW_SOURCE_DIR) + "/results/sky130_fd_sc_hd__tt_025C_1v80.lib";

Library shipped() {
  const auto kt = gbw::kit::Kit::find();
  return gbw::liberty::readLibraryFile(kt.liberty(gbw::kit::CellLibrary::hd, gbw::kit::corner("tt")));
}

// The committed two-cell library split into one-cell libraries.
std::vector<Library> oneCellLibraries() {
  const Library two = gbw::liberty::readLibraryFile(kTwo);
  std::vector<Library> out;
  for (const auto& c : two.cells) {
    Library l = two;
    l.cells = {c};
    out.push_back(l);
  }
  return out;
}

TEST(LibraryJob, MergeKeepsEveryCellInOrder) {
  const auto libs = oneCellLibraries();
  ASSERT_EQ(libs.size(), 2u);
  const Library m = gbw::bench::mergeLibraries(libs);
  ASSERT_EQ(m.cells.size(), 2u);
  EXPECT_EQ(m.cells[0].name, libs[0].cells[0].name);
  EXPECT_EQ(m.cells[1].name, libs[1].cells[0].name);
  const Library r = gbw::bench::mergeLibraries({libs[1], libs[0]});
  EXPECT_EQ(r.cells[0].name, libs[1].cells[0].name);
}

TEST(LibraryJob, MergeRefusesOtherHeadersAndTwins) {
  auto libs = oneCellLibraries();
  EXPECT_THROW(gbw::bench::mergeLibraries({libs[0], libs[0]}), gbw::Error);  // a cell twice
  Library other = libs[1];
  for (auto& [k, v] : other.attrs)
    if (k == "time_unit") v = "1ps";
  EXPECT_THROW(gbw::bench::mergeLibraries({libs[0], other}), gbw::Error);
  Library named = libs[1];
  named.name += "_x";
  EXPECT_THROW(gbw::bench::mergeLibraries({libs[0], named}), gbw::Error);
  EXPECT_THROW(gbw::bench::mergeLibraries({}), gbw::Error);
}

TEST(LibraryJob, MatchingGroupNeedsTheSameSense) {
  const Library s = shipped();
  const auto* mux = s.cell("sky130_fd_sc_hd__mux2_1");
  ASSERT_NE(mux, nullptr);
  const auto* x = mux->pin("X");
  ASSERT_NE(x, nullptr);
  for (const auto& g : x->timing) {
    const auto* m = gbw::bench::matchingGroup(*x, g);
    ASSERT_NE(m, nullptr);
    EXPECT_EQ(m->timing_sense, g.timing_sense);
    EXPECT_EQ(m->related_pin, g.related_pin);
  }
  gbw::liberty::TimingGroup none = x->timing[0];
  none.timing_sense = "non_unate";
  EXPECT_EQ(gbw::bench::matchingGroup(*x, none), nullptr);
}

TEST(LibraryJob, L5OfTheCommittedLibraryAndPerArc) {
  const Library s = shipped();
  const Library w = gbw::liberty::readLibraryFile(kTwo);
  const auto v = gbw::bench::libraryL5("hd tt", w, s);
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("over 784 values"), std::string::npos) << v.text();
  const auto per = gbw::bench::libraryL5PerArc(w, s);
  EXPECT_EQ(per.size(), 8u);
  for (const auto& line : per) EXPECT_NE(line.find("over 98 values"), std::string::npos) << line;
}

// Written delays scaled by 2 or by 0.5 (each side of the shipped values) move the library's median
// past 25 %; the shipped library against itself gives 0.
TEST(LibraryJob, L5FailsOnAScaledLibraryAndPassesOnTheShippedOne) {
  const Library s = shipped();
  for (const double f : {2.0, 0.5}) {
    Library w = gbw::liberty::readLibraryFile(kTwo);
    for (auto& c : w.cells)
      for (auto& p : c.pins)
        for (auto& g : p.timing)
          for (auto& t : g.tables)
            if (t.name == "cell_rise" || t.name == "cell_fall")
              for (auto& x : t.values) x *= f;
    const auto v = gbw::bench::libraryL5("hd tt", w, s);
    EXPECT_FALSE(v.pass) << "factor " << f << ": " << v.text();
  }
  Library cut = s;
  cut.cells.clear();
  for (const auto& c : gbw::liberty::readLibraryFile(kTwo).cells) cut.cells.push_back(*s.cell(c.name));
  const auto v = gbw::bench::libraryL5("hd tt shipped", cut, s);
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("median 0.00 %"), std::string::npos) << v.text();
}

TEST(LibraryJob, L5FailsOnAGroupWithoutAShippedOne) {
  Library w = gbw::liberty::readLibraryFile(kTwo);
  w.cells[0].pins.back().timing[0].timing_sense = "non_unate";
  const auto v = gbw::bench::libraryL5("hd tt", w, shipped());
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.measured.find("no shipped timing group"), std::string::npos) << v.text();
}

TEST(LibraryJob, ReportHoldsTheLibraryHash) {
  const std::string dir = ::testing::TempDir() + "gbw_libjob_report";
  ASSERT_EQ(std::system(("rm -rf '" + dir + "' && mkdir -p '" + dir + "'").c_str()), 0);
  const std::string lib = dir + "/lib.lib";
  {
    std::ifstream in(kOr4, std::ios::binary);
    std::ofstream out(lib, std::ios::binary);
    out << in.rdbuf();
  }
  gbw::bench::writeLibraryReport(dir + "/report.tsv", lib,
                                 {gbw::signoff::makeVerdict("L5", "x", true, "m", "l")}, {"a comment"});
  std::ifstream r(dir + "/report.tsv");
  std::stringstream ss;
  ss << r.rdbuf();
  std::ifstream l(lib, std::ios::binary);
  std::stringstream ls;
  ls << l.rdbuf();
  EXPECT_NE(ss.str().find("# library_hash: " + gbw::textHash(ls.str()) + "\n"), std::string::npos) << ss.str();
  EXPECT_NE(ss.str().find("# a comment\n"), std::string::npos);
  EXPECT_NE(ss.str().find("L5\tPASS\tx\tm\tl\n"), std::string::npos);
  EXPECT_THROW(gbw::bench::writeLibraryReport(dir + "/r2.tsv", dir + "/none.lib", {}, {}), gbw::Error);
}

}  // namespace
