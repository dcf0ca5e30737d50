// The main job over a cell set: every cell characterized and signed off on its own (a whole
// `gbw run` per cell, in <run>/<cell>/), the cells that pass every gate merged into the library of
// the library and corner, the library's own gates (L5 over every written arc, the second timed path
// of L12, Yosys) and one short report holding every verdict and the library's hash
// (specification, sections 6, 7, 12 and 13).
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "bench/characterize.h"
#include "liberty/model.h"
#include "signoff/gate.h"

namespace gbw::bench {

// The hd read-port set the main job writes at one corner (issue 8): the combinational cells of the
// specification, section 2 (ebufn_2, three-state, is not built; unmet.tsv).
std::vector<std::string> readPortCells();

struct LibraryJobOptions {
  std::string library = "hd", corner = "tt";
  std::vector<std::string> cells = readPortCells();
  std::size_t samples = kCiSamples;
  std::uint64_t seed = kCiSeed;
  std::size_t workers = 2;
  std::size_t max_groups = Options{}.max_groups;
  std::string run_dir = "run/main";  // <run>/<cell>/ per cell; the library and report at the top
  std::string out_lib;               // default <run>/sky130_fd_sc_<lib>__<corner suffix>.lib
  std::string report;                // default <run>/report.tsv
  std::string program;               // this executable
  std::string command_line;
  // A folder of an earlier library job of the same sample set: a cell's independent results
  // (<reuse>/<cell>/signoff/independent with its sibling pincap/ and path/) are reused when there.
  std::string reuse_root;
};

struct LibraryJobResult {
  std::string library_path, report_path;
  std::vector<signoff::Verdict> verdicts;  // every cell's and the library's
  std::vector<std::string> written_cells, left_out_cells;
  std::vector<std::string> notes;  // what was not run or is reported beside the verdicts
  bool pass = false;
};

// Runs the job. A cell whose characterization or sign-off fails (an exception, or any failed
// verdict of L1-L12) is left out of the library whole and named with its failed verdicts in
// <run>/left_out.tsv (specification, section 6); the job then fails.
LibraryJobResult runLibraryJob(const LibraryJobOptions& o);

// The written library of several cells: the first library's header and templates, every cell of
// every library in order. Throws gbw::Error when the libraries' names, header attributes, operating
// conditions or templates of one name differ, or a cell is given twice.
liberty::Library mergeLibraries(const std::vector<liberty::Library>& libs);

// The written timing group of a shipped one: same related pin, timing_type, timing_sense and when
// (nullptr when there is none).
const liberty::TimingGroup* matchingGroup(const liberty::Pin& pin, const liberty::TimingGroup& g);

// L5 per library and corner (specification, section 7): the median over cell_rise and cell_fall at
// all 49 points of every written timing group of every cell, against the shipped group of the same
// key. A written group without a shipped one fails the verdict.
signoff::Verdict libraryL5(const std::string& item, const liberty::Library& written, const liberty::Library& shipped);

// The median of L5 per written timing group (cell_rise and cell_fall, all points, the same error
// as L5's), one line per group: "<cell> <related>><pin> <sense>: median ... over 98 values ...". A
// group without a shipped one is named so. Reported beside the library's L5, not gated.
std::vector<std::string> libraryL5PerArc(const liberty::Library& written, const liberty::Library& shipped);

// The report of a library: comment lines (`# GuardbandWatch sign-off report`, `# library: <file>`,
// `# library_hash: <16 hex>` = FNV-1a 64 of the library file's bytes, then `comments`), the header
// `# gate pass item measured limit` and one row per verdict.
void writeLibraryReport(const std::string& path, const std::string& library_path,
                        const std::vector<signoff::Verdict>& verdicts, const std::vector<std::string>& comments);

}  // namespace gbw::bench
