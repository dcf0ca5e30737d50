// Small text helpers shared by the bench's file readers and writers: numbers written so that a
// reader gets the same double back, and numbers read strictly (the whole field, finite), so that an
// unparsed field is an error, never a zero.
#pragma once
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "core/error.h"

namespace gbw {

// The tab-separated fields of one line, empty fields kept ("a\t\tb" -> "a", "", "b").
inline std::vector<std::string> tabFields(const std::string& l) {
  std::vector<std::string> c;
  std::size_t a = 0;
  for (;;) {
    const auto b = l.find('\t', a);
    c.push_back(l.substr(a, b == std::string::npos ? std::string::npos : b - a));
    if (b == std::string::npos) break;
    a = b + 1;
  }
  return c;
}

// 17 significant digits: read back as the same double.
inline std::string exactNumber(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

// The whole of `s` as a finite number; throws gbw::Error "<where>: not a number '<s>'".
inline double parseNumber(const std::string& s, const std::string& where) {
  std::size_t used = 0;
  double v = 0;
  try {
    v = std::stod(s, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (s.empty() || used != s.size() || !std::isfinite(v)) throw Error(where + ": not a number '" + s + "'");
  return v;
}

}  // namespace gbw
