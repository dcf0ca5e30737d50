// A small committed file of one arc's measured samples, run through the writer and judged by L9
// and the sense check (the GuardbandWatch specification, section 13: until a part of the CI set is
// built, its faults are caught on the nearest built arc, for example F8 on a committed small file
// of measured samples of a negative-unate arc, run through the writer).
//
// The file (docs/formats.md, "Sample file"): `#` comment lines, then rows whose first field says
// what they are:
//   run     KEY  VALUE                       library, cell (short), corner, related, output, arc,
//                                            samples, seed, sample_set, source
//   level   TAG  OUT_START_V  OUT_END_V       the output's level at the first and last point of the
//                                            source run's nominal pilot, per copy (r<i>_<j> /
//                                            f<i>_<j>: the related pin rising / falling)
//   sample  K    TAG  EDGE  DELAY_NS  TRANSITION_NS   one measured value pair per sample and copy;
//                                            EDGE the output edge the bench measured (rise|fall)
#pragma once
#include <string>
#include <vector>

#include "signoff/gate.h"
#include "spice/worker.h"

namespace gbw::bench {

struct SampleFile {
  std::string path;
  std::string library, cell, corner, related, output, arc, seed, sample_set, source;
  std::size_t samples = 0;
  struct Level {
    std::string tag;  // "r3_4"
    double out_start_v = 0, out_end_v = 0;
  };
  std::vector<Level> levels;
  std::vector<spice::PointResult> rows;  // arc index 0
};

// Reads the file; throws gbw::Error naming the file and line on an unknown row type, a row with the
// wrong field count or a number that does not parse, a run key given twice or missing, a copy tag
// that does not parse, a sample outside `samples`, or no level or sample row.
SampleFile readSampleFile(const std::string& path);

// Writes the file of arc `arc` ("A>Y") of a characterized run folder: its run record's settings,
// the pilot's levels of the arc's copies and the first `samples` samples of every copy from the
// workers' results. Throws gbw::Error when the run lacks any of them.
void writeSampleFile(const std::string& run_dir, const std::string& arc, std::size_t samples, const std::string& out,
                     const std::vector<std::string>& comments);

// Runs the file through the writer (the bench's own estimates and buildLibrary, on the shipped
// cell's grids and header) into <out_dir>/<cell>__<corner>.lib, reads it back and judges it:
// L9 (header, templates and the written group against the shipped one) and F8sense (the written
// timing_sense against the sense the file's levels show). Writes <out_dir>/run.tsv (the observed
// sense) and, when report_path is set, the report. A file that cannot be read or written gives
// one failed verdict naming the reason.
std::vector<signoff::Verdict> checkSampleFile(const std::string& sample_file, const std::string& out_dir,
                                              const std::string& report_path);

}  // namespace gbw::bench
