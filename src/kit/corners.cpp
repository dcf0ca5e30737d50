// The corner table of the GuardbandWatch specification, section 3. This file is the only place
// where it is written.
#include "core/error.h"
#include "kit/kit.h"

namespace gbw::kit {

const std::vector<Corner>& corners() {
  static const std::vector<Corner> table = {
      {"tt", "tt", 25.0, 1.80, "tt_025C_1v80", "none"},
      {"ss", "ss", -40.0, 1.44, "ss_n40C_1v44", "none"},
      {"ff", "ff", 100.0, 1.95, "ff_100C_1v95", "none"},
  };
  return table;
}

const Corner& corner(const std::string& name) {
  for (const auto& c : corners())
    if (c.name == name) return c;
  std::string known;
  for (const auto& c : corners()) known += (known.empty() ? "" : ", ") + c.name;
  throw Error("unknown corner '" + name + "' (the specification's corners are " + known + ")");
}

}  // namespace gbw::kit
