// Small helpers of the independent check's tests: files and the kit's root.
#pragma once
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "core/error.h"

namespace gbw::independent::test {

// $PDK_ROOT, or throws when it is unset or empty.
inline std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) throw std::runtime_error("PDK_ROOT is not set: the kit is needed for this test");
  return p;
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

}  // namespace gbw::independent::test
