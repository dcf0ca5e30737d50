// No committed file holds an absolute path of the machine (issue 6, item 6): the committed files
// of the source tree (git ls-files) are scanned for the source tree's own path, the build
// folder's, $PDK_ROOT's and $HOME's values, and paths under /tmp/ and the folder above the source tree (tests/repo/path_check.h).
// Planted files of each kind must fail the same check; path-like text that names no machine path
// must pass it.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "path_check.h"

using namespace gbw::repo;

namespace {

const std::string kRoot = GBW_SOURCE_DIR;
const std::string kBuild = GBW_BUILD_DIR;

std::string plantDir() {
  const std::string d = std::string(GBW_TEST_DIR) + "/planted";
  std::filesystem::create_directories(d);
  return d;
}

std::string plant(const std::string& name, const std::string& text) {
  const std::string p = plantDir() + "/" + name;
  std::ofstream(p) << text;
  return p;
}

std::string report(const std::vector<Hit>& hits) {
  std::string s;
  for (const auto& h : hits) s += h.describe() + "\n";
  return s;
}

}  // namespace

TEST(RepoPaths, CommittedFilesHoldNoMachinePath) {
  const auto files = committedFiles(kRoot);
  const auto needles = machineNeedles(kRoot, kBuild);
  const auto allow = readAllow(kRoot + "/tests/repo/path_allow.tsv");
  const auto hits = scan(kRoot, files, needles, allow);
  EXPECT_TRUE(hits.empty()) << hits.size() << " machine paths in committed files:\n" << report(hits);
  std::string looked;
  for (const auto& n : needles) looked += " '" + n.text + "' (" + n.kind + ")";
  std::printf("scanned %zu committed files for%s\n", files.size(), looked.c_str());
  // Every accepted kind names a committed file (no stale row).
  for (const auto& a : allow)
    EXPECT_NE(std::find(files.begin(), files.end(), a.file), files.end()) << "path_allow.tsv names " << a.file << ", not committed";
}

// One planted file per kind of machine path, added to the committed files' list: the check fails
// on it, naming the file, the line and the kind.
TEST(RepoPaths, PlantedMachinePathOfEachKindFailsTheCheck) {
  const auto files = committedFiles(kRoot);
  const auto needles = machineNeedles(kRoot, kBuild);
  const auto allow = readAllow(kRoot + "/tests/repo/path_allow.tsv");
  std::vector<std::string> kinds;
  for (const auto& n : needles) {
    if (std::find(kinds.begin(), kinds.end(), n.kind) != kinds.end()) continue;
    kinds.push_back(n.kind);
    // The path is made here from the needle, so this source holds none.
    const std::string text = "# written by a writer that forgot core/paths.h\nmodel = \"" + n.text +
                             (n.text.back() == '/' ? "" : "/") + "planted/sky130.lib.spice\"\n";
    const std::string name = "planted_" + std::to_string(kinds.size()) + ".txt";
    const std::string p = plant(name, text);
    std::vector<std::string> list = files;
    list.push_back(p);
    const auto hits = scan(kRoot, list, needles, allow);
    ASSERT_FALSE(hits.empty()) << "a planted " << n.kind << " path passed the check";
    bool named = false;
    for (const auto& h : hits)
      if (h.file == p && h.line == 2 && h.kind == n.kind) named = true;
    EXPECT_TRUE(named) << n.kind << ":\n" << report(hits);
  }
  for (const char* k : {"source tree", "build folder", "$PDK_ROOT", "/tmp/", "folder above the source tree"})
    EXPECT_NE(std::find(kinds.begin(), kinds.end(), k), kinds.end()) << "no needle of kind " << k;
}

// The needle of the folder above the source tree ("/x/" for a tree at /x/tree).
std::string aboveTree(const std::vector<Needle>& needles) {
  for (const auto& n : needles)
    if (n.kind == "folder above the source tree") return n.text;
  return "/";
}

// Text that looks like a path but is no machine's: a shell variable before /tmp/, a bare /tmp, a
// word before the folder above the source tree, a longer name than $PDK_ROOT's, $PDK_ROOT written as a variable, paths
// relative to the repository.
TEST(RepoPaths, PathLikeTextThatNamesNoMachinePathPasses) {
  const auto needles = machineNeedles(kRoot, kBuild);
  const char* pdk = std::getenv("PDK_ROOT");
  ASSERT_TRUE(pdk && *pdk);
  const std::string text = std::string("TEST_TMPDIR=$out/tmp/ run\n") + "export TMPDIR=/tmp\n" + "see a" + aboveTree(needles) + "b\n" +
                           "${PDK_ROOT}/sky130A/libs.tech and $PDK_ROOT/sky130A\n" + trimSlash(pdk) + "2/other\n" +
                           "results/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib\n" + "x" + kRoot + "/y\n";
  const std::string p = plant("clean.txt", text);
  const auto hits = scan(kRoot, {p}, needles, {});
  EXPECT_TRUE(hits.empty()) << report(hits);
  // An accepted kind in a named file passes; the same text in another file does not.
  const std::string q = plant("accepted.txt", "cache " + std::string("/") + "tmp/gbw\n");
  EXPECT_TRUE(scan(kRoot, {q}, needles, {{q, "/tmp/", "test"}}).empty());
  EXPECT_EQ(scan(kRoot, {q}, needles, {{p, "/tmp/", "test"}}).size(), 1u);
}

// A check that cannot run fails: a folder git does not know, a listed file that is missing.
TEST(RepoPaths, CheckThatCannotListOrReadFilesFails) {
  const std::string d = plantDir() + "/not_a_repository";
  std::filesystem::create_directories(d);
  EXPECT_THROW(committedFiles(d), std::exception);
  EXPECT_THROW(scan(kRoot, {"no/such/committed_file.txt"}, machineNeedles(kRoot, kBuild), {}), std::exception);
}
