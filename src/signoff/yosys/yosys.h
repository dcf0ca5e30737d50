// Yosys sign-off of a written Liberty (the GuardbandWatch specification, section 12): Yosys reads
// the library with `read_liberty -lib` without error or warning, and `stat -liberty` gives the
// cell the area the library is meant to carry (the shipped area), to 1e-9 relative.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "signoff/gate.h"

namespace gbw::signoff::yosys {

// Relative limit of the area comparison: a gating constant. It stands beside the GuardbandWatch
// specification, section 7, row L9 (header match: numbers to 1e-9 relative; limits.tsv row L9
// header_num_rel): the area a written cell carries is a header number of section 5 taken from the
// shipped Liberty, so Yosys's `stat -liberty` area of it is held to the same figure.
inline constexpr double kAreaRel = 1e-9;

// Largest difference between the one-instance module's area as `stat` prints it (six decimals)
// and the per-cell area of the 10^kAreaLevels copies: half of the last printed digit (5e-7), with
// 1e-9 for the printing's own rounding. A check of Yosys's output, not a limit of the
// specification.
inline constexpr double kOneInstanceRoundingAbs = 5.01e-7;

// `stat` prints areas with six decimals. The netlist holds the one-instance module of the cell
// and kAreaLevels levels of ten copies each above it, so the total carries
// 10^kAreaLevels times the cell's area and the per-cell area has far finer resolution than 1e-9.
inline constexpr int kAreaLevels = 5;

struct AreaSetup {
  std::string liberty_path;
  std::string cell;
  std::vector<std::string> inputs;   // every input pin of the cell
  std::vector<std::string> outputs;  // every output pin of the cell
  double expected_area = 0;          // the shipped area of the cell
  std::string run_dir;
  std::string yosys_executable = "yosys";  // found on PATH unless it holds a '/'
};

struct AreaResult {
  long long count = 0;         // instances of the cell that stat counted
  double total_area = 0;       // their area, as stat printed it
  double one_instance_area = 0;  // the one-instance module's area, as stat printed it
  std::string log;             // Yosys's whole output
  double area() const { return total_area / static_cast<double>(count); }
};

inline constexpr const char* kOneInstanceModule = "gbw_yosys_l0";

std::string renderAreaNetlist(const AreaSetup& s);
std::string renderAreaScript(const AreaSetup& s);

// Parse the `stat -json -hierarchy` output written to stat.json. Throws gbw::Error when the design
// section, the cell's entry or a number cannot be read.
AreaResult parseStatJson(const std::string& json, const std::string& cell);

// Lines of Yosys's output that report an error or a warning.
std::vector<std::string> yosysDiagnostics(const std::string& text);

// Write the netlist and script to run_dir, run Yosys there (TMPDIR=/tmp) and read stat.json.
// Throws gbw::Error when yosys is missing, fails or crashes, prints an error or a warning, or its
// statistics do not parse or count a number of instances other than 10^kAreaLevels.
AreaResult runYosysArea(const AreaSetup& s);

// Gate "Yosys": any error above, or an area off the expected one by more than kAreaRel relative,
// fails.
Verdict checkYosys(const AreaSetup& s);

// ---- Mapping a small design onto a written library (the GuardbandWatch specification, section 12)
//
// Two methods:
// - Abc: `read_liberty -lib FILE`, the design, `libcache -scl -disable`, then
//   `abc -liberty FILE -script "+strash;map;topo"`. ABC refuses a library of fewer than three
//   function classes, and its `map` needs a 2-input AND, NAND, OR or NOR among the cells (with only
//   an XOR as 2-input gate it stops with "Could not match both phases of AIG node"; run
//   2026-12-17 on tests/cases/yosys/gbw_test_map.lib with the NAND2 turned into an XOR2).
// - Extract: `read_liberty FILE` (no -lib) turns each cell's `function` into a module of
//   generic gates, kept with `design -stash`; the design goes through
//   `proc; flatten; opt; techmap; opt -purge` and `extract -map %<stash>` replaces each subgraph
//   that matches a cell's logic by that cell.
// Both end with `opt_clean -purge` and `stat -json`; the verdict compares every cell type of the
// mapped design and its count with the expected ones (a generic cell left over is a difference).
enum class MapMethod { Abc, Extract };
std::string mapMethodText(MapMethod m);  // the Yosys commands of the method, for verdicts

inline constexpr const char* kAbcScript = "+strash;map;topo";

struct MapDesign {
  std::string name;     // "or4_inv"
  std::string top;      // top module name
  std::string verilog;  // the design
  std::map<std::string, long long> expected;  // cell type -> count after mapping
};

// y = a|b|c|d, z = ~e: one or4_cell and one inv_cell (full cell names).
MapDesign or4InvDesign(const std::string& or4_cell, const std::string& inv_cell);
// y = a|b|c|d, w = e|f|g|h: two or4_cell.
MapDesign twoOr4Design(const std::string& or4_cell);

struct MapSetup {
  std::string liberty_path;
  MapMethod method = MapMethod::Abc;
  MapDesign design;
  std::string run_dir;
  std::string yosys_executable = "yosys";  // found on PATH unless it holds a '/'
};

struct MapResult {
  std::map<std::string, long long> counts;  // every cell type of the mapped top module
  std::string log;                          // Yosys's whole output
};

std::string renderMapScript(const MapSetup& s);

// `num_cells_by_type` of the "design" section of `stat -json` output. Throws gbw::Error when it
// cannot be read.
std::map<std::string, long long> parseStatCounts(const std::string& json);

// "A 1, B 2" (types in name order); "no cells" when empty.
std::string countsText(const std::map<std::string, long long>& counts);

// Write the design and script to run_dir and run Yosys there (TMPDIR=/tmp). Throws gbw::Error
// when yosys is missing, exits non-zero or by a signal, prints an error or warning line, or its
// statistics are missing or do not parse.
MapResult runYosysMap(const MapSetup& s);

// Gate "Yosys", item "<library file name> design <name> mapped by <method>", measured the mapped
// cell counts, limit the expected ones. Fails on any error above, on a library that does not
// parse with the project's Liberty reader or lacks an expected cell (named in the message), or on
// any count that differs (a missing, extra or left-over generic cell type included).
Verdict checkYosysMap(const MapSetup& s);

// The mapping the specification asks of a written library: where it holds <prefix>inv_8,
// <prefix>or4_2 and a cell with two inputs, Abc on or4InvDesign; otherwise Extract on
// twoOr4Design. The prefix is taken from the or4_2 cell's name ("sky130_fd_sc_hd__"). Throws
// gbw::Error when the library cannot be read or holds no cell named *__or4_2.
MapSetup libraryMapSetup(const std::string& liberty_path, const std::string& run_dir);

}  // namespace gbw::signoff::yosys
