// Yosys sign-off of a written Liberty (the GuardbandWatch specification, section 12): Yosys reads
// the library with `read_liberty -lib` without error or warning, and `stat -liberty` gives the
// cell the area the library is meant to carry (the shipped area), to 1e-9 relative.
#pragma once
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

}  // namespace gbw::signoff::yosys
