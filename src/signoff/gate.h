// A gate: a measured value in, the specification's limit, and a verdict that says both.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace gbw::signoff {

struct Verdict {
  std::string gate;      // "L1", "L3", "L9", ...
  std::string item;      // what was judged: "sky130_fd_sc_hd__or4_2 A>X tt ocv_sigma_cell_rise (3,3)"
  bool pass = false;
  std::string measured;  // the measured value or error, with its unit
  std::string limit;     // the specification's limit, with its unit
  std::string text() const {
    return gate + " " + (pass ? "PASS " : "FAIL ") + item + ": measured " + measured + ", limit " +
           limit;
  }
};

inline Verdict makeVerdict(std::string gate, std::string item, bool pass, std::string measured, std::string limit) {
  Verdict v;
  v.gate = std::move(gate);
  v.item = std::move(item);
  v.pass = pass;
  v.measured = std::move(measured);
  v.limit = std::move(limit);
  return v;
}

// True when every verdict passes and there is at least one (an empty check never passes).
inline bool allPass(const std::vector<Verdict>& v) {
  if (v.empty()) return false;
  for (const auto& x : v)
    if (!x.pass) return false;
  return true;
}

}  // namespace gbw::signoff
