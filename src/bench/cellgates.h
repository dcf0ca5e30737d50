// Cell gates of the sign-off beyond the arcs' tables: L11 (input pin capacitance against the
// independent check's own measurement) and L12 (the timed path of section 12 in OpenSTA against a
// direct transistor-level Monte Carlo). Each runs its independent program (`gbw-independent
// --pin-cap`, `gbw-path direct`) as a process, unless a result file of the same run is given to
// reuse (writer faults re-aggregate the CI run's samples and reuse its results), then judges the
// written library read back through the project's reader. A check that cannot run is a failed
// verdict naming the reason.
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"
#include "signoff/gate.h"
#include "signoff/record/run_record.h"

namespace gbw::bench {

struct CellGateSetup {
  std::string library = "hd", cell_short = "or4_2", corner = "tt";
  std::string cell;               // full name
  std::string liberty_path;       // the written library
  std::string run_dir;            // the characterization's run folder (samples.tsv, run.tsv)
  std::string sign_dir;           // <run folder>/signoff
  std::string program_dir;        // the folder of gbw-independent and gbw-path
  std::size_t jobs = 1;
  std::string reuse_pincap;       // an independent_pincap.tsv of the same run (empty: run it)
  std::string reuse_path_direct;  // a path_direct.tsv (empty: run the direct Monte Carlo)
};

// L11: three verdicts per input pin of the written cell (capacitance, rise_capacitance,
// fall_capacitance) against <sign_dir>/pincap/independent_pincap.tsv, refused when its run
// fields differ from the run record. gbw-independent --pin-cap is given the bench's side inputs
// per pin and input edge (pinSideArgs of <run_dir>/pincap.tsv).
std::vector<signoff::Verdict> pinCapGates(const CellGateSetup& s, const liberty::Library& written,
                                          const signoff::RunRecord* record, const std::string& record_error);

// The --pin-side arguments of gbw-independent --pin-cap from the bench's pincap.tsv: per row
// "--pin-side" "<pin> <rise|fall> <side_inputs>" (the INPUT edge of the pin and the vector the
// bench held while measuring it). Throws gbw::Error naming the file and line on a missing file,
// header or side_inputs column, a row that does not parse or has an empty vector, a pin and edge
// given twice, a pin without both edges, or no row.
std::vector<std::string> pinSideArgs(const std::string& pincap_tsv);

// True for the cell whose sign-off runs the three-or4_2 path of L12: hd or4_2 only.
bool runsOr4Path(const CellGateSetup& s);

// L12: the three-or4_2 path (specification, section 12), four verdicts (mean and mean + 3 sigma
// arrival of each output edge), the direct Monte Carlo in <sign_dir>/path/direct (400 samples,
// its fixed seed), OpenSTA's sessions in <sign_dir>/path/sta. Only for hd or4_2 (runsOr4Path);
// no verdict for another cell, whose L12 is the library's second path (the main job's).
std::vector<signoff::Verdict> pathGates(const CellGateSetup& s);

}  // namespace gbw::bench
