// Small helpers of the timed-path tests (tests/path): the committed cases, run folders, files and
// stand-in tools.
#pragma once
#include <sys/stat.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "core/error.h"
#include "signoff/path/path.h"

namespace gbw::signoff::path::test {

inline const std::string kSrc = GBW_SOURCE_DIR;
inline const std::string kCases = kSrc + "/tests/cases/path/";
inline const std::string kRunRoot = GBW_RUN_DIR;

// A fresh folder under the test's run folder.
inline std::string runDir(const std::string& name) {
  const std::string d = kRunRoot + "/" + name;
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d;
}

inline std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

inline void writeText(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

// The message of the gbw::Error that `f` throws; empty when it throws none.
inline std::string whatOf(const std::function<void()>& f) {
  try {
    f();
  } catch (const gbw::Error& e) {
    return e.what();
  }
  return "";
}

// An executable shell script `name` in `dir` with `body`.
inline std::string fakeTool(const std::string& dir, const std::string& name, const std::string& body) {
  const std::string p = dir + "/" + name;
  writeText(p, "#!/bin/sh\n" + body + "\n");
  chmod(p.c_str(), 0755);
  return p;
}

// The path of the committed case library: three gbw_test_or4_2 (made-up tables, tests/cases/path).
inline PathSetup caseSetup(const std::string& run, const std::string& lib = "gbw_test_or4_2.lib") {
  PathSetup s;
  s.liberty_path = kCases + lib;
  s.cell = "gbw_test_or4_2";
  s.run_dir = runDir(run);
  s.direct_results = kCases + "gbw_test_path_direct.tsv";
  return s;
}

// `s` with the first `from` replaced by `to` (the test fails when `from` is not there).
inline std::string replaceOnce(std::string s, const std::string& from, const std::string& to) {
  const auto i = s.find(from);
  if (i == std::string::npos) throw std::runtime_error("text to replace not found: " + from);
  s.replace(i, from.size(), to);
  return s;
}

}  // namespace gbw::signoff::path::test
