// L10: the converted netlist against the kit's layout (the GuardbandWatch specification,
// sections 2 and 7). Magic extracts the layout copied into a run folder; netgen compares.
#pragma once
#include <string>

#include "kit/kit.h"
#include "signoff/gate.h"

namespace gbw::signoff::lvs {

struct Options {
  // Executables: a bare name is looked up in $PATH, a name with '/' is used as given.
  std::string magic = "magic";
  std::string netgen = "netgen";
  // Layout to copy into the run folder; empty means the kit's own (hd .mag, hdll .gds).
  std::string layout;
};

// What netgen's output says, read line by line.
struct NetgenResult {
  bool finished = false;          // "LVS Done." was printed
  bool final_result_seen = false; // a "Final result:" line was printed
  bool unique_match = false;      // the final result is "Circuits match uniquely."
  bool property_errors = false;   // "Property errors were found." or "... with property errors."
  std::string final_result;       // the text after "Final result:" (first non-empty line)
  std::string detail;             // property error lines or mismatch text, for the verdict
};

// Reads netgen's standard output (and its report file text, may be empty).
NetgenResult parseNetgenOutput(const std::string& stdout_text, const std::string& report_text);

// The verdict of L10 for one cell: pass only on a unique match with no property errors. Every
// failure to run (missing tool, layout or output file, a crash, unparsed output) is a FAIL that
// names the reason. Files go in run_dir: the layout copy, script.tcl, magic.out, ext.spice,
// ref.spice, netgen.out, netgen.report.
Verdict runLvs(const std::string& run_dir, const kit::Kit& kit, kit::CellLibrary lib,
               const std::string& cell, const kit::Netlist& netlist, const Options& opt = {});

// The netlist the bench simulated, read from its text: the subcircuit of `full_cell` (its ports in
// order and its devices). Accepted: comment lines ('*'), blank lines, '+' continuations, one
// `.subckt <full_cell> <ports>` and its `.ends`, and inside it device lines
// `X<name> <d> <g> <s> <b> <model> key=value ...` with numeric values (SPICE scale suffixes
// allowed), `w` and `l` required, each key once. Anything else, a second subcircuit, a missing
// `.ends` or no device throws gbw::Error naming the source and line.
kit::Netlist parseSimulatedNetlist(const std::string& text, const std::string& source,
                                   const std::string& full_cell);

// L10 on the netlist file the bench simulated (the GuardbandWatch specification, section 7: the
// netlist that was simulated, not a fresh conversion). The file is read by parseSimulatedNetlist
// and handed to netgen byte for byte (ref.spice is a copy of it). A missing, empty or garbled file
// fails the verdict with "not run: ..." and the reason, never a pass.
Verdict runLvsOnFile(const std::string& run_dir, const kit::Kit& kit, kit::CellLibrary lib,
                     const std::string& cell, const std::string& netlist_path,
                     const Options& opt = {});

}  // namespace gbw::signoff::lvs
