// The independent check's corner table and kit files. See kit_files.h.
#include "signoff/independent/kit_files.h"

#include <filesystem>

#include "core/error.h"

namespace gbw::independent {

namespace fs = std::filesystem;

const IndepCorner& cornerOf(const std::string& name) {
  static const std::vector<IndepCorner> table = {
      {"tt", "tt", 25.0, 1.80, "tt_025C_1v80"},
      {"ss", "ss", -40.0, 1.44, "ss_n40C_1v44"},
      {"ff", "ff", 100.0, 1.95, "ff_100C_1v95"},
  };
  for (const auto& c : table)
    if (c.name == name) return c;
  throw Error("corner '" + name + "' is not tt, ss or ff");
}

std::string libraryFolder(const std::string& library) {
  if (library == "hd") return "sky130_fd_sc_hd";
  if (library == "hdll") return "sky130_fd_sc_hdll";
  throw Error("library '" + library + "' is not hd or hdll");
}

std::string fullCellName(const std::string& library, const std::string& cell) {
  const std::string prefix = libraryFolder(library) + "__";
  if (cell.empty()) throw Error("empty cell name");
  if (cell.rfind(prefix, 0) == 0) {
    if (cell.size() == prefix.size()) throw Error("cell name '" + cell + "' has no cell after the prefix");
    return cell;
  }
  if (cell.find("__") != std::string::npos)
    throw Error("cell '" + cell + "' is not a cell of " + libraryFolder(library) +
                " (give the short name, as or4_2, or " + prefix + "<cell>)");
  return prefix + cell;
}

namespace {

bool isFile(const fs::path& p) {
  std::error_code ec;
  return fs::is_regular_file(p, ec);
}

}  // namespace

KitFiles findKitFiles(const std::string& pdk_root, const std::string& library,
                      const IndepCorner& corner, const std::string& cdl,
                      const std::string& liberty) {
  if (pdk_root.empty())
    throw Error("the kit is found through $PDK_ROOT or --pdk-root: neither is set");
  const std::string ln = libraryFolder(library);
  const fs::path root(pdk_root), kit = root / kKitName;
  std::error_code ec;
  if (!fs::is_directory(kit, ec))
    throw Error("kit " + std::string(kKitName) + " not found: no folder " + kit.string() +
                " (PDK root " + pdk_root + ")");
  KitFiles k;
  k.pdk_root = pdk_root;
  auto first = [&](const std::vector<fs::path>& places, const std::string& what) {
    std::string list;
    for (const auto& p : places) {
      k.looked.push_back(p.string());
      if (isFile(p)) return p.string();
      list += (list.empty() ? "" : ", ") + p.string();
    }
    throw Error(what + " not found; looked at " + list);
  };
  auto given = [&](const std::string& path, const std::string& what) {
    if (!isFile(path)) throw Error(what + " '" + path + "' not found");
    k.looked.push_back(path);
    return path;
  };
  k.cdl = !cdl.empty() ? given(cdl, "the CDL (--cdl)")
                       : first({kit / "libs.ref" / ln / "cdl" / (ln + ".cdl"), root / ln / "cdl" / (ln + ".cdl")},
                               "the CDL of " + ln);
  if (!liberty.empty()) {
    k.liberty = given(liberty, "the shipped Liberty (--liberty)");
  } else {
    const std::string base = ln + "__" + corner.liberty_suffix + ".lib";
    std::vector<fs::path> places;
    for (const fs::path& dir : {kit / "libs.ref" / ln / "lib", root / ln / "nldm", root / ln / "lib"})
      for (const std::string& name : {base, base + ".gz"}) places.push_back(dir / name);
    k.liberty = first(places, "the shipped Liberty of " + ln + " at " + corner.name);
  }
  const fs::path combined = kit / "libs.tech" / "combined";
  k.model_lib = first({combined / "sky130.lib.spice"}, "the kit's combined model library");
  k.models_fet = first({combined / "continuous" / "models_fet.spice"}, "the kit's device models");
  return k;
}

std::string shownPath(const std::string& path, const std::string& pdk_root) {
  if (pdk_root.empty()) return path;
  std::string r = pdk_root;
  while (r.size() > 1 && r.back() == '/') r.pop_back();
  if (path.size() > r.size() && path.compare(0, r.size(), r) == 0 && path[r.size()] == '/')
    return "$PDK_ROOT" + path.substr(r.size());
  return path;
}

}  // namespace gbw::independent
