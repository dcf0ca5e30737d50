// File and number helpers of the independent check (gbw-independent), shared by its parts
// (the L1-L3 run, the pin capacitance, the worst-vector runs); nothing of the bench.
#pragma once
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include "core/error.h"

namespace gbw::independent {

// The shortest text of 15 to 17 significant digits that reads back as the same double.
inline std::string num(double v) {
  char buf[64];
  for (int prec = 15; prec <= 17; ++prec) {
    std::snprintf(buf, sizeof buf, "%.*g", prec, v);
    if (std::strtod(buf, nullptr) == v) break;
  }
  return buf;
}

// The whole file; throws gbw::Error "cannot read <what> '<path>'".
inline std::string readFile(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + what + " '" + path + "'");
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// Writes the text; throws gbw::Error "cannot write '<path>'".
inline void writeFile(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw Error("cannot write '" + path + "'");
}

}  // namespace gbw::independent
