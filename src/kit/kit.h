// The kit: found through $PDK_ROOT, its cell libraries, corners and netlists.
#pragma once
#include <optional>
#include <string>
#include <vector>

namespace gbw::kit {

// One corner of the GuardbandWatch specification, section 3: section, temperature and supply
// together, and the shipped Liberty's corner suffix.
struct Corner {
  std::string name;        // "tt", "ss", "ff"
  std::string section;     // model section of libs.tech/combined/sky130.lib.spice
  double temperature_c;    // °C
  double supply_v;         // V
  std::string lib_suffix;  // "tt_025C_1v80"
  // The wire RC paired with the corner in timed paths (specification, section 13: wires are
  // ideal, every pair is "none").
  std::string wire_rc = "none";
};

// The corner table (the only place it is written). Throws gbw::Error for an unknown name.
const std::vector<Corner>& corners();
const Corner& corner(const std::string& name);

// Cell libraries of the specification, section 2.
enum class CellLibrary { hd, hdll };
std::string libraryName(CellLibrary lib);            // "sky130_fd_sc_hd"
CellLibrary parseLibrary(const std::string& name);   // "hd"/"sky130_fd_sc_hd" -> hd; throws

// Paths of one kit, found through $PDK_ROOT. Every accessor checks the file exists and throws
// gbw::Error naming the path and what was looked for.
class Kit {
 public:
  // kit_name "sky130A"; throws gbw::Error when $PDK_ROOT is unset or the kit is missing.
  static Kit find(const std::string& kit_name = "sky130A");
  const std::string& root() const { return root_; }          // $PDK_ROOT/sky130A
  std::string combinedModelLibrary() const;                  // libs.tech/combined/sky130.lib.spice
  std::string modelFile(const std::string& relative) const;  // libs.tech/combined/<relative>
  std::string cdl(CellLibrary lib) const;
  std::string liberty(CellLibrary lib, const Corner& c) const;  // shipped Liberty (.lib or .lib.gz)
  std::string layout(CellLibrary lib, const std::string& cell) const;  // hd .mag, hdll .gds
  std::string magicRc() const;
  std::string netgenSetup() const;
  std::string fullCellName(CellLibrary lib, const std::string& cell) const;  // throws if unknown
  const std::string& pdkRoot() const { return pdk_root_; }   // $PDK_ROOT
  const std::string& name() const { return kit_name_; }      // "sky130A"

 private:
  std::string pdk_root_, root_, kit_name_;
};

// A transistor of a converted netlist (one per `m`).
struct Device {
  std::string name;    // instance name in the converted netlist, e.g. "XMMIN4_2"
  std::string cdl_name;  // the CDL line's device name, e.g. "MMIN4"
  std::string model;   // "sky130_fd_pr__nfet_01v8" or "sky130_fd_pr__pfet_01v8_hvt"
  std::string d, g, s, b;
  double w = 0, l = 0;         // µm
  double sa = 0, sb = 0, sd = 0;
};

struct Netlist {
  std::string cell;                // full cell name
  std::vector<std::string> ports;  // in the CDL's order
  std::vector<Device> devices;
  std::string spice() const;       // the `.subckt ... .ends` text
};

// A run-time rule that changes a converted netlist (committed as a rule, never as an edited copy).
struct NetlistRule {
  std::string device;   // CDL device name (e.g. "MMN0") or converted instance name
  double width_scale = 1.0;
};

// Convert the cell's CDL subcircuit per the specification, section 2. Throws gbw::Error naming the
// cell and the CDL file when the cell is not there, or an unknown device model.
// Rules as committed text, one a line: `device <name> width_scale <factor>`; `#` starts a comment.
// Throws gbw::Error naming the source and line for anything else.
std::vector<NetlistRule> parseNetlistRules(const std::string& text, const std::string& source);
std::vector<NetlistRule> readNetlistRules(const std::string& path);

Netlist convertCdl(const Kit& kit, CellLibrary lib, const std::string& cell,
                   const std::vector<NetlistRule>& rules = {});
Netlist convertCdlText(const std::string& cdl_text, const std::string& full_cell_name,
                       const std::vector<NetlistRule>& rules = {});

}  // namespace gbw::kit
