// Paths of the kit, found through $PDK_ROOT.
#include "kit/kit.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>

#include "core/error.h"

namespace fs = std::filesystem;

namespace gbw::kit {

namespace {

std::string upper(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::toupper(c); });
  return s;
}

// The path if it is a regular file; otherwise gbw::Error naming it and what was looked for.
std::string requireFile(const fs::path& p, const std::string& what) {
  std::error_code ec;
  if (!fs::is_regular_file(p, ec))
    throw Error(what + " not found: " + p.string());
  return p.string();
}

// A file of the given name anywhere under dir (the first in path order), or gbw::Error.
std::string findUnder(const fs::path& dir, const std::vector<std::string>& names,
                      const std::string& what) {
  std::error_code ec;
  if (!fs::is_directory(dir, ec)) throw Error(what + ": folder not found: " + dir.string());
  std::vector<std::string> hits;
  for (auto it = fs::recursive_directory_iterator(dir, ec); !ec && it != fs::end(it);
       it.increment(ec)) {
    if (!it->is_regular_file(ec)) continue;
    const std::string base = it->path().filename().string();
    for (const auto& n : names)
      if (base == n) hits.push_back(it->path().string());
  }
  if (ec) throw Error(what + ": cannot read folder " + dir.string() + ": " + ec.message());
  if (hits.empty()) {
    std::string list;
    for (const auto& n : names) list += (list.empty() ? "" : " or ") + n;
    throw Error(what + " not found: no " + list + " under " + dir.string());
  }
  // Prefer the first name given, then path order, so the choice does not depend on the walk.
  std::sort(hits.begin(), hits.end(), [&](const std::string& a, const std::string& b) {
    auto rank = [&](const std::string& p) {
      const std::string base = fs::path(p).filename().string();
      return std::find(names.begin(), names.end(), base) - names.begin();
    };
    return rank(a) != rank(b) ? rank(a) < rank(b) : a < b;
  });
  return hits.front();
}

// Names of the subcircuits a CDL file defines (read once per path).
const std::set<std::string>& cdlSubcircuits(const std::string& path) {
  static std::mutex mu;
  static std::map<std::string, std::set<std::string>> cache;
  std::lock_guard<std::mutex> lock(mu);
  auto it = cache.find(path);
  if (it != cache.end()) return it->second;
  std::ifstream in(path);
  if (!in) throw Error("cannot read CDL " + path);
  std::set<std::string> names;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string kw, name;
    if (ls >> kw >> name && upper(kw) == ".SUBCKT") names.insert(name);
  }
  return cache.emplace(path, std::move(names)).first->second;
}

}  // namespace

std::string libraryName(CellLibrary lib) {
  switch (lib) {
    case CellLibrary::hd: return "sky130_fd_sc_hd";
    case CellLibrary::hdll: return "sky130_fd_sc_hdll";
  }
  throw Error("unknown cell library value " + std::to_string(static_cast<int>(lib)));
}

CellLibrary parseLibrary(const std::string& name) {
  if (name == "hd" || name == "sky130_fd_sc_hd") return CellLibrary::hd;
  if (name == "hdll" || name == "sky130_fd_sc_hdll") return CellLibrary::hdll;
  throw Error("unknown cell library '" + name +
              "' (known: hd, sky130_fd_sc_hd, hdll, sky130_fd_sc_hdll)");
}

Kit Kit::find(const std::string& kit_name) {
  const char* env = std::getenv("PDK_ROOT");
  if (env == nullptr || std::string(env).empty())
    throw Error("$PDK_ROOT is not set: cannot find the kit '" + kit_name + "'");
  if (kit_name.empty() || kit_name.find('/') != std::string::npos)
    throw Error("bad kit name '" + kit_name + "' (looked for it under $PDK_ROOT=" + env + ")");
  const fs::path dir = fs::path(env) / kit_name;
  std::error_code ec;
  if (!fs::is_directory(dir, ec))
    throw Error("kit '" + kit_name + "' not found under $PDK_ROOT=" + env + " (no folder " +
                dir.string() + ")");
  if (!fs::is_directory(dir / "libs.tech", ec) || !fs::is_directory(dir / "libs.ref", ec))
    throw Error("kit '" + kit_name + "' under $PDK_ROOT=" + env +
                " has no libs.tech and libs.ref folders: " + dir.string());
  Kit k;
  k.pdk_root_ = env;
  k.root_ = dir.string();
  k.kit_name_ = kit_name;
  return k;
}

std::string Kit::combinedModelLibrary() const {
  return requireFile(fs::path(root_) / "libs.tech" / "combined" / "sky130.lib.spice",
                     "combined model library of kit " + kit_name_);
}

std::string Kit::modelFile(const std::string& relative) const {
  if (relative.empty() || relative.front() == '/' || relative.find("..") != std::string::npos)
    throw Error("model file '" + relative + "' must be a plain path inside libs.tech/combined");
  return requireFile(fs::path(root_) / "libs.tech" / "combined" / relative,
                     "model file " + relative + " of kit " + kit_name_);
}

std::string Kit::cdl(CellLibrary lib) const {
  const std::string ln = libraryName(lib);
  if (lib == CellLibrary::hd)
    return requireFile(fs::path(root_) / "libs.ref" / ln / "cdl" / (ln + ".cdl"), "CDL of " + ln);
  std::error_code ec;
  const fs::path in_kit = fs::path(root_) / "libs.ref" / ln / "cdl" / (ln + ".cdl");
  if (fs::is_regular_file(in_kit, ec)) return in_kit.string();
  return findUnder(fs::path(pdk_root_) / ln, {ln + ".cdl"}, "CDL of " + ln);
}

std::string Kit::liberty(CellLibrary lib, const Corner& c) const {
  const std::string ln = libraryName(lib);
  const std::string base = ln + "__" + c.lib_suffix + ".lib";
  if (lib == CellLibrary::hd)
    return requireFile(fs::path(root_) / "libs.ref" / ln / "lib" / base,
                       "shipped Liberty of " + ln + " at " + c.name);
  std::error_code ec;
  for (const auto& name : {base, base + ".gz"}) {
    const fs::path in_kit = fs::path(root_) / "libs.ref" / ln / "lib" / name;
    if (fs::is_regular_file(in_kit, ec)) return in_kit.string();
  }
  return findUnder(fs::path(pdk_root_) / ln, {base, base + ".gz"},
                   "shipped Liberty of " + ln + " at " + c.name);
}

std::string Kit::layout(CellLibrary lib, const std::string& cell) const {
  const std::string full = fullCellName(lib, cell);
  const std::string ln = libraryName(lib);
  if (lib == CellLibrary::hd)
    return requireFile(fs::path(root_) / "libs.ref" / ln / "mag" / (full + ".mag"),
                       "mag layout of " + full);
  std::error_code ec;
  std::string gds;
  const fs::path in_kit = fs::path(root_) / "libs.ref" / ln / "gds" / (ln + ".gds");
  if (fs::is_regular_file(in_kit, ec))
    gds = in_kit.string();
  else
    gds = findUnder(fs::path(pdk_root_) / ln, {ln + ".gds"}, "GDS layout of " + ln);
  // The library GDS must hold the cell's structure (its name is stored as plain bytes).
  std::ifstream in(gds, std::ios::binary);
  if (!in) throw Error("cannot read GDS " + gds);
  std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  if (bytes.find(full) == std::string::npos)
    throw Error("GDS layout of " + full + " not found: " + gds + " holds no structure of that name");
  return gds;
}

std::string Kit::magicRc() const {
  return requireFile(fs::path(root_) / "libs.tech" / "magic" / (kit_name_ + ".magicrc"),
                     "Magic startup file of kit " + kit_name_);
}

std::string Kit::netgenSetup() const {
  return requireFile(fs::path(root_) / "libs.tech" / "netgen" / (kit_name_ + "_setup.tcl"),
                     "netgen setup of kit " + kit_name_);
}

std::string Kit::fullCellName(CellLibrary lib, const std::string& cell) const {
  const std::string ln = libraryName(lib);
  const std::string prefix = ln + "__";
  if (cell.empty()) throw Error("empty cell name for " + ln);
  const std::string full = cell.rfind(prefix, 0) == 0 ? cell : prefix + cell;
  const std::string path = cdl(lib);
  if (cdlSubcircuits(path).count(full) == 0)
    throw Error("cell " + full + " not found in the CDL " + path);
  return full;
}

}  // namespace gbw::kit
