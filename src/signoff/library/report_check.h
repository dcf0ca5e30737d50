// The main job's report check (the GuardbandWatch specification, section 13: "CI fails if a
// committed library and its report disagree, if the report is missing, or if any written arc's
// reported error misses a limit").
//
// A report is the sign-off report format (results/*.report.tsv): comment lines starting with '#',
// then rows `gate<TAB>PASS|FAIL<TAB>item<TAB>measured<TAB>limit`. The library-level report adds
// the comment line `# library_hash: <hash>`, the hash being gbw::textHash of the library file's
// bytes (src/core/hash.h), written "fnv1a64:" and 16 lower-case hex digits or the 16 hex digits
// alone.
//
// The check fails (one failed verdict naming what is wrong each) when: the report or the library
// is missing or unreadable; the report has no library_hash line, several, or one that differs
// from the library's; a row is FAIL; a line does not parse as a row; the report has no row; the
// library (read with the project's Liberty reader) has no cell, a cell without a timing group, a
// timing group that cannot be given an arc name, or a timing group without L1, L2 and L3 rows.
// A row belongs to an arc when its item is "<full cell name> <arc> <corner>" or starts with that
// and a space; arc is "A>X", or for a related pin with two groups to one output "S>X.pos" (the
// positive_unate group) and "S>X.neg" (the negative_unate one).
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"
#include "signoff/gate.h"

namespace gbw::signoff::library {

inline constexpr const char* kGate = "Report";
inline constexpr const char* kHashKey = "library_hash";

struct ReportRow {
  int line = 0;  // 1-based line of the report
  Verdict v;
};

struct BadLine {
  int line = 0;
  std::string text;
  std::string reason;
};

struct ParsedReport {
  std::vector<std::string> hashes;  // values of every `# library_hash:` line, as written
  std::vector<ReportRow> rows;
  std::vector<BadLine> bad;
};

// Parse a report's text; never throws: lines that are not rows go to `bad`.
ParsedReport parseReport(const std::string& text);

// "fnv1a64:<16 hex>" from a hash line's value written either way; nullopt when it is neither.
std::optional<std::string> normalizeHash(const std::string& value);

struct Arc {
  std::string cell;  // full cell name
  std::string arc;   // "A>X", "S>X.pos"
};

// The arcs of every timing group of every cell, in file order. A group that cannot be named
// (several groups of one related pin to one output without one positive_unate and one
// negative_unate) goes to `errors` as a sentence; so does a cell without a timing group.
std::vector<Arc> libraryArcs(const liberty::Library& lib, std::vector<std::string>& errors);

// The corner name ("tt") of a library file name "sky130_fd_sc_<lib>__<suffix>.lib" by the kit's
// corner table (suffix "tt_025C_1v80"); throws gbw::Error when the name has another form or the
// suffix is no corner's.
std::string cornerOfLibraryFile(const std::string& file_name);

// True for a multi-cell library file name: sky130_fd_sc_<lib>__<corner suffix>.lib, the suffix
// being <letters>_<n?digits>C_<digits>v<digits> ("tt_025C_1v80", "ss_n40C_1v44"). A one-cell file
// (sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib) is not one.
bool isMultiCellLibraryName(const std::string& file_name);

// The report of a library: its name with ".lib" replaced by ".report.tsv".
std::string reportPathOf(const std::string& library_path);

// The whole check of one library and its report at `corner` (the corner name in the items).
std::vector<Verdict> checkLibraryReport(const std::string& library_path,
                                        const std::string& report_path, const std::string& corner);

// Every multi-cell library of `results_dir` with its report (corner from the file name). When the
// folder holds none, one failed verdict says so, naming `expected_library` (a file name).
std::vector<Verdict> checkCommittedLibraries(const std::string& results_dir,
                                             const std::string& expected_library);

}  // namespace gbw::signoff::library
