// The independent check's own corner table and its own way to the kit's files through $PDK_ROOT
// (GuardbandWatch specification, sections 2 and 3), written apart from the bench's (src/kit).
#pragma once
#include <string>
#include <vector>

namespace gbw::independent {

// The kit and its two cell libraries of the specification, section 2.
inline const char* kKitName = "sky130A";

struct IndepCorner {
  std::string name;     // "tt"
  std::string section;  // section of libs.tech/combined/sky130.lib.spice
  double temp_c = 0;
  double vdd = 0;
  std::string liberty_suffix;  // "tt_025C_1v80"
};
// tt: section tt, 25 C, 1.80 V; ss: ss, -40 C, 1.44 V; ff: ff, 100 C, 1.95 V. Throws gbw::Error
// naming the known corners for another name.
const IndepCorner& cornerOf(const std::string& name);

// "hd" -> "sky130_fd_sc_hd", "hdll" -> "sky130_fd_sc_hdll"; throws gbw::Error for another name.
std::string libraryFolder(const std::string& library);
// The cell's full name: "or4_2" -> "sky130_fd_sc_hd__or4_2"; a name that already starts with the
// library's prefix is kept; a name with another library's prefix throws.
std::string fullCellName(const std::string& library, const std::string& cell);

struct KitFiles {
  std::string pdk_root;
  std::string cdl;         // the library's CDL
  std::string liberty;     // the shipped Liberty of the corner (.lib or .lib.gz)
  std::string model_lib;   // libs.tech/combined/sky130.lib.spice
  std::string models_fet;  // libs.tech/combined/continuous/models_fet.spice
  // Every place looked at, in order, for the messages and the results' comments.
  std::vector<std::string> looked;
};

// The files of `library` at `corner` under `pdk_root`: the CDL at
// $PDK_ROOT/sky130A/libs.ref/<lib>/cdl/<lib>.cdl, else $PDK_ROOT/<lib>/cdl/<lib>.cdl (where the
// kit holds hdll); the Liberty <lib>__<suffix>.lib or .lib.gz in $PDK_ROOT/sky130A/libs.ref/<lib>/lib,
// else in $PDK_ROOT/<lib>/nldm or $PDK_ROOT/<lib>/lib; the model files in
// $PDK_ROOT/sky130A/libs.tech/combined. `cdl` or `liberty` not empty: that file instead (it must
// exist). Throws gbw::Error naming what was looked for and every place looked at when a file is
// not there, or when pdk_root is empty or has no sky130A folder.
KitFiles findKitFiles(const std::string& pdk_root, const std::string& library,
                      const IndepCorner& corner, const std::string& cdl = "",
                      const std::string& liberty = "");

// A path under pdk_root written as "$PDK_ROOT/..." (for the results' comments), else as given.
std::string shownPath(const std::string& path, const std::string& pdk_root);

}  // namespace gbw::independent
