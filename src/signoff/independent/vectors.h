// The independent nominal runs of the worst-vector check (GuardbandWatch specification, section 5:
// the worst side-input vector; `gbw-independent --vectors`, docs/formats.md, "The independent
// check's command line"). For one arc (the related pin's timing group of --sense), the check's own
// enumeration of the candidate vectors (liberty_scan.h: senseGroups), each run with the devices
// at z = 0 (no sample set) at the check points (0,0) (3,3) (6,6) (0,6) (6,0) of the shipped grid,
// both input edges; per output edge (rise: cell_rise, fall: cell_fall), vector and point the
// delay in ns. Per vector a pilot deck (stop times and time steps, as the delay check's) and a
// rise and a fall deck holding the five points; one thread per ngspice, --jobs decks at a time.
#pragma once
#include <cstddef>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "signoff/independent/independent.h"

namespace gbw::independent {

// The check points of the worst-vector check: (slew index, load index) of the shipped grid.
inline constexpr int kVectorCheckPoints[5][2] = {{0, 0}, {3, 3}, {6, 6}, {0, 6}, {6, 0}};

// The five points ("i_j", i and j the grid indexes) of a grid of `slews_ns` and `loads_pf`;
// throws when a grid has fewer than 7 values.
std::vector<Point> vectorCheckPoints(const std::vector<double>& slews_ns,
                                     const std::vector<double>& loads_pf, const std::string& what);

struct VectorsConfig {
  std::string library, cell, corner, related, output;
  std::string sense;  // --sense ("" where not given)
  std::string run_dir, out;
  std::string pdk_root, cdl, liberty;
  int jobs = 1;
  std::string ngspice = "ngspice";
  bool kit_devices = false;  // test setting: the kit's own devices
  double tstop_ns = 0;       // test setting: one stop time for every deck, no pilot (fixed step)
};

// One row: OUTPUT edge (rise: cell_rise; fall: cell_fall), vector text, point "i_j", delay (ns).
struct VectorRow {
  Edge edge = Edge::rise;
  std::string vector, point;
  double delay_ns = 0;
};

// The file written by --vectors: its `run` rows (cell, arc, corner, sense, candidates, in this
// order) and its rows (output edge rise then fall, vectors in candidate order, points in the order
// of kVectorCheckPoints).
struct VectorsFile {
  std::vector<std::pair<std::string, std::string>> run;
  std::vector<VectorRow> rows;
  // The value of a run key; throws when missing.
  const std::string& need(const std::string& key) const;
};
inline const char* kVectorsRunKeys[5] = {"cell", "arc", "corner", "sense", "candidates"};

// The text: comment lines `comments` (each prefixed "# "), the run rows, the header
// `edge	vector	point	delay_ns`, the rows (delays to 12 significant digits).
std::string formatVectors(const VectorsFile& f, const std::vector<std::string>& comments);
// Reads the text back. Throws gbw::Error naming `source` and the line for a run row after the
// header or given twice or with another key than those five (in their order), a missing run row,
// a missing header, a line that does not have 4 fields, an edge other than rise and fall, an
// empty vector, a point that is not "i_j", a delay that is not a finite number > 0, a row given
// twice; and naming what is missing when the rows are not every output edge x candidate x point
// of the five points, or the vectors are not `candidates` many.
VectorsFile parseVectors(const std::string& text, const std::string& source);

// Prepares (kit, CDL, shipped Liberty, candidates, grid), makes the run folder, runs the pilots
// and the decks, writes `out` and returns what it wrote. Nothing is written unless every delay was
// measured. Progress goes to `progress`.
VectorsFile runVectors(const VectorsConfig& c, std::ostream& progress);

}  // namespace gbw::independent
