// Every committed multi-cell library (results/sky130_fd_sc_<lib>__<corner>.lib) agrees with its
// committed report (results/<same base>.report.tsv): the report is there, its library_hash is the
// library's, every row passes and parses, and every timing group of every cell has L1, L2 and L3
// rows (the GuardbandWatch specification, section 13). With no such library committed the test
// fails, naming the library the main job writes at tt.
#include <gtest/gtest.h>

#include "signoff/library/report_check.h"

using namespace gbw::signoff;

TEST(CommittedReport, EveryLibraryAgreesWithItsReport) {
  const auto v = library::checkCommittedLibraries(std::string(GBW_SOURCE_DIR) + "/results",
                                                  "sky130_fd_sc_hd__tt_025C_1v80.lib");
  int failed = 0;
  for (const auto& x : v)
    if (!x.pass) {
      ++failed;
      ADD_FAILURE() << x.text();
    }
  EXPECT_TRUE(allPass(v)) << failed << " of " << v.size() << " verdicts failed";
}
