#include "signoff/library/report_check.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/hash.h"
#include "kit/kit.h"

namespace gbw::signoff::library {

namespace fs = std::filesystem;

static std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t\r");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t\r");
  return s.substr(b, e - b + 1);
}

static std::vector<std::string> splitTabs(const std::string& s) {
  std::vector<std::string> f;
  std::size_t b = 0;
  while (true) {
    const auto e = s.find('\t', b);
    f.push_back(s.substr(b, e == std::string::npos ? std::string::npos : e - b));
    if (e == std::string::npos) break;
    b = e + 1;
  }
  return f;
}

ParsedReport parseReport(const std::string& text) {
  ParsedReport r;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  const std::string hash_prefix = std::string("# ") + kHashKey + ":";
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line[0] == '#') {
      if (line.rfind(hash_prefix, 0) == 0) r.hashes.push_back(trim(line.substr(hash_prefix.size())));
      else if (line.find(kHashKey) != std::string::npos)
        r.bad.push_back({n, line, "a comment naming " + std::string(kHashKey) +
                                      " that is not `# " + kHashKey + ": <hash>`"});
      continue;
    }
    const auto f = splitTabs(line);
    std::string reason;
    if (f.size() != 5)
      reason = std::to_string(f.size()) + " tab-separated field(s), a row has 5";
    else if (f[1] != "PASS" && f[1] != "FAIL")
      reason = "pass field '" + f[1] + "' is neither PASS nor FAIL";
    else {
      static const char* names[] = {"gate", "pass", "item", "measured", "limit"};
      for (int i = 0; i < 5 && reason.empty(); ++i)
        if (trim(f[i]).empty()) reason = std::string("empty ") + names[i] + " field";
    }
    if (!reason.empty()) {
      r.bad.push_back({n, line, reason});
      continue;
    }
    ReportRow row;
    row.line = n;
    row.v = makeVerdict(f[0], f[2], f[1] == "PASS", f[3], f[4]);
    r.rows.push_back(std::move(row));
  }
  return r;
}

std::optional<std::string> normalizeHash(const std::string& value) {
  static const std::regex form("(fnv1a64:)?([0-9a-f]{16})");
  std::smatch m;
  if (!std::regex_match(value, m, form)) return std::nullopt;
  return "fnv1a64:" + m[2].str();
}

static std::string senseSuffix(const std::string& sense) {
  if (sense == "positive_unate") return ".pos";
  if (sense == "negative_unate") return ".neg";
  return "";
}

std::vector<Arc> libraryArcs(const liberty::Library& lib, std::vector<std::string>& errors) {
  std::vector<Arc> arcs;
  for (const auto& cell : lib.cells) {
    bool any = false;
    for (const auto& pin : cell.pins) {
      // Groups per related pin of this output, in file order.
      std::map<std::string, std::vector<const liberty::TimingGroup*>> by_related;
      std::vector<std::string> order;
      for (const auto& g : pin.timing) {
        const std::string rel = trim(g.related_pin);
        if (rel.empty() || rel.find_first_of(" \t") != std::string::npos) {
          errors.push_back("cell " + cell.name + " pin " + pin.name + ": timing group (line " +
                           std::to_string(g.line) + ") with related_pin '" + g.related_pin +
                           "' (one pin expected)");
          continue;
        }
        if (!by_related.count(rel)) order.push_back(rel);
        by_related[rel].push_back(&g);
      }
      for (const auto& rel : order) {
        const auto& groups = by_related[rel];
        any = true;
        const std::string base = rel + ">" + pin.name;
        if (groups.size() == 1) {
          arcs.push_back({cell.name, base});
          continue;
        }
        std::set<std::string> suffixes;
        bool ok = groups.size() == 2;
        for (const auto* g : groups) {
          const std::string s = senseSuffix(g->timing_sense);
          ok = ok && !s.empty() && suffixes.insert(s).second;
        }
        if (!ok) {
          errors.push_back("cell " + cell.name + " " + base + ": " +
                           std::to_string(groups.size()) +
                           " timing groups that are not one positive_unate and one negative_unate"
                           " (no arc name)");
          continue;
        }
        for (const auto* g : groups) arcs.push_back({cell.name, base + senseSuffix(g->timing_sense)});
      }
    }
    if (!any) errors.push_back("cell " + cell.name + " has no timing group");
  }
  return arcs;
}

static const std::regex& multiCellName() {
  static const std::regex re("sky130_fd_sc_[a-z]+__([a-z]+_n?[0-9]+C_[0-9]+v[0-9]+)\\.lib");
  return re;
}

bool isMultiCellLibraryName(const std::string& file_name) {
  return std::regex_match(file_name, multiCellName());
}

std::string cornerOfLibraryFile(const std::string& file_name) {
  std::smatch m;
  if (!std::regex_match(file_name, m, multiCellName()))
    throw Error("library file name '" + file_name +
                "' is not of the form sky130_fd_sc_<lib>__<corner>.lib");
  for (const auto& c : kit::corners())
    if (c.lib_suffix == m[1].str()) return c.name;
  throw Error("library file name '" + file_name + "': corner suffix '" + m[1].str() +
              "' is no corner of the specification's table");
}

std::string reportPathOf(const std::string& library_path) {
  const std::string ext = ".lib";
  if (library_path.size() <= ext.size() ||
      library_path.compare(library_path.size() - ext.size(), ext.size(), ext) != 0)
    throw Error("library path '" + library_path + "' does not end in .lib");
  return library_path.substr(0, library_path.size() - ext.size()) + ".report.tsv";
}

static bool itemOfArc(const std::string& item, const std::string& prefix) {
  return item.size() >= prefix.size() && item.compare(0, prefix.size(), prefix) == 0 &&
         (item.size() == prefix.size() || item[prefix.size()] == ' ');
}

std::vector<Verdict> checkLibraryReport(const std::string& library_path,
                                        const std::string& report_path,
                                        const std::string& corner) {
  std::vector<Verdict> out;
  const std::string lib_name = fs::path(library_path).filename().string();
  const std::string rep_name = fs::path(report_path).filename().string();
  auto fail = [&](const std::string& item, const std::string& measured, const std::string& limit) {
    out.push_back(makeVerdict(kGate, item, false, measured, limit));
  };

  // The report.
  std::string report_text;
  bool have_report = false;
  try {
    if (!fs::exists(report_path)) throw Error("report " + report_path + " is missing");
    report_text = fileBytes(report_path);
    have_report = true;
    out.push_back(makeVerdict(kGate, rep_name + " present", true, "read " + report_path,
                              "the report of " + lib_name + " is committed beside it"));
  } catch (const std::exception& e) {
    fail(rep_name + " present", std::string("error: ") + e.what(),
         "the report of " + lib_name + " is committed beside it");
  }

  // The library.
  std::string lib_bytes;
  bool have_lib_bytes = false;
  std::optional<liberty::Library> lib;
  try {
    if (!fs::exists(library_path)) throw Error("library " + library_path + " is missing");
    lib_bytes = fileBytes(library_path);
    have_lib_bytes = true;
    lib = liberty::readLibraryFile(library_path);
    if (lib->cells.empty()) throw Error("library " + library_path + " holds no cell");
  } catch (const std::exception& e) {
    fail(lib_name + " read", std::string("error: ") + e.what(),
         "the library reads with the project's Liberty reader and holds cells");
    lib.reset();
  }

  if (!have_report) return out;
  const ParsedReport rep = parseReport(report_text);

  // The hash.
  {
    const std::string item = rep_name + " " + kHashKey + " of " + lib_name;
    const std::string limit = "one `# " + std::string(kHashKey) +
                              ": <hash>` line equal to textHash of the library file's bytes";
    if (rep.hashes.empty()) {
      fail(item, "error: no `# " + std::string(kHashKey) + ":` line", limit);
    } else if (rep.hashes.size() > 1) {
      fail(item, "error: " + std::to_string(rep.hashes.size()) + " hash lines", limit);
    } else if (!normalizeHash(rep.hashes[0])) {
      fail(item, "error: hash '" + rep.hashes[0] + "' is not fnv1a64:<16 hex> or <16 hex>", limit);
    } else if (have_lib_bytes) {
      const std::string want = textHash(lib_bytes);
      const std::string got = *normalizeHash(rep.hashes[0]);
      out.push_back(makeVerdict(kGate, item, got == want,
                                "report " + got + ", library file " + want, limit));
    } else {
      fail(item, "error: no library file to hash", limit);
    }
  }

  // Rows.
  for (const auto& b : rep.bad)
    fail(rep_name + ":" + std::to_string(b.line), "row does not parse (" + b.reason + "): " + b.text,
         "every line a comment or a row gate, PASS|FAIL, item, measured, limit");
  int failed = 0;
  for (const auto& r : rep.rows)
    if (!r.v.pass) {
      ++failed;
      fail(rep_name + ":" + std::to_string(r.line) + " " + r.v.gate + " " + r.v.item,
           "reported FAIL: measured " + r.v.measured, "reported limit " + r.v.limit);
    }
  if (rep.rows.empty())
    fail(rep_name + " rows", "error: no row", "at least one row, every row PASS");
  else if (failed == 0)
    out.push_back(makeVerdict(kGate, rep_name + " rows", true,
                              std::to_string(rep.rows.size()) + " rows, all PASS",
                              "every row PASS"));

  // Every timing group of every cell has L1, L2 and L3 rows.
  if (lib) {
    std::vector<std::string> errors;
    const auto arcs = libraryArcs(*lib, errors);
    for (const auto& e : errors) fail(lib_name + " arcs", "error: " + e, "every timing group named");
    for (const auto& a : arcs) {
      const std::string prefix = a.cell + " " + a.arc + " " + corner;
      std::map<std::string, int> n{{"L1", 0}, {"L2", 0}, {"L3", 0}};
      for (const auto& r : rep.rows)
        if (n.count(r.v.gate) && itemOfArc(r.v.item, prefix)) ++n[r.v.gate];
      std::string missing, counts;
      for (const auto& [g, k] : n) {
        counts += (counts.empty() ? "" : ", ") + g + " " + std::to_string(k);
        if (k == 0) missing += (missing.empty() ? "" : ", ") + g;
      }
      out.push_back(makeVerdict(
          kGate, prefix + " L1 L2 L3 rows", missing.empty(),
          missing.empty() ? counts + " rows" : "no " + missing + " row in " + rep_name + " (" + counts + ")",
          "at least one L1, one L2 and one L3 row whose item starts with \"" + prefix + "\""));
    }
  }
  return out;
}

std::vector<Verdict> checkCommittedLibraries(const std::string& results_dir,
                                             const std::string& expected_library) {
  std::vector<Verdict> out;
  std::vector<std::string> libs;
  std::error_code ec;
  if (fs::is_directory(results_dir, ec))
    for (const auto& e : fs::directory_iterator(results_dir, ec))
      if (e.is_regular_file() && isMultiCellLibraryName(e.path().filename().string()))
        libs.push_back(e.path().string());
  std::sort(libs.begin(), libs.end());
  if (libs.empty()) {
    out.push_back(makeVerdict(kGate, "committed libraries in " + results_dir, false,
                              "error: no multi-cell library (sky130_fd_sc_<lib>__<corner>.lib); "
                              "missing " + expected_library,
                              "at least " + expected_library + " with its report"));
    return out;
  }
  for (const auto& lib : libs) {
    const std::string name = fs::path(lib).filename().string();
    try {
      const auto v = checkLibraryReport(lib, reportPathOf(lib), cornerOfLibraryFile(name));
      out.insert(out.end(), v.begin(), v.end());
    } catch (const std::exception& e) {
      out.push_back(makeVerdict(kGate, name, false, std::string("error: ") + e.what(),
                                "a library file name with a corner of the specification's table"));
    }
  }
  return out;
}

}  // namespace gbw::signoff::library
