// Test-only converter of one cell of the kit's CDL into the converted-netlist format of "Files that
// pass between the parts of GuardbandWatch" (`X<name>` per device, `X<name>_<k>` per `m` when
// m > 1, the kit's full device names, w l sa sb sd). Throws std::runtime_error naming what is
// missing.
#pragma once
#include <string>
#include <vector>

namespace gbw::independent::test {

struct Converted {
  std::string text;                  // .subckt ... .ends
  std::vector<std::string> devices;  // instance names in order
};

Converted convertCdlCell(const std::string& cdl_text, const std::string& full_cell_name);

// $PDK_ROOT, or throws when it is unset or empty.
std::string pdkRoot();
std::string readText(const std::string& path);
void writeText(const std::string& path, const std::string& text);

}  // namespace gbw::independent::test
