// The independent check's own conversion of the kit's CDL (GuardbandWatch specification, section
// 2), written apart from the bench's converter (src/kit) and sharing no code with it, so that a
// converter error of the bench (a device's l, sa or sd; netgen's sky130 set-up drops sa sb sd, so
// LVS cannot see them) shows in the independent check's values.
#pragma once
#include <string>

#include "signoff/independent/independent.h"

namespace gbw::independent {

// The CDL's device models and the kit's device subcircuits they become.
inline const char* kCdlNfet = "nfet_01v8";
inline const char* kCdlPfetHvt = "pfet_01v8_hvt";

// The subcircuit `full_cell_name` of the CDL text `cdl_text` (read from `source`, named in every
// message) as a cell netlist: the `.SUBCKT` line's ports in order; each `M` line
//   M<name> d g s b <model> m=N w= l= sa= sb= sd= [mult= topography= area= perim=]
// becomes N devices (each its own mismatch draw), named X<name> for N = 1 and X<name>_1 ...
// X<name>_N for N > 1 (the names of the bench's netlist and of samples.tsv's columns), of the
// kit's subcircuit sky130_fd_pr__nfet_01v8 (CDL nfet_01v8) or sky130_fd_pr__pfet_01v8_hvt
// (pfet_01v8_hvt), pins d g s b, parameters w l sa sb sd as the CDL writes them (µm: the kit's
// `.option scale=1.0u`); `mult`, `topography`, `area` and `perim` are dropped. Lines starting with
// `+` continue the line before; `*` lines (also `*.PININFO`) are comments.
// Throws gbw::Error naming the source (and the CDL line) when the cell is not there or is there
// twice, has no `.ENDS`, no ports or no devices, or for any other statement in it, an unknown
// model or parameter, a parameter given twice or missing, a value that is not a number (w and l
// not > 0, sa sb sd not >= 0), an `m` that is not a whole count from 1 to 64, or a device name
// given twice.
CellNetlist convertCdlCell(const std::string& cdl_text, const std::string& full_cell_name,
                           const std::string& source);

}  // namespace gbw::independent
