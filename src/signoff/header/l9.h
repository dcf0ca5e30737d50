// L9, header match (the GuardbandWatch specification, sections 5 and 7): every attribute of
// section 5 in the written Liberty equals the shipped Liberty's, on every written group. Numbers
// agree to kHeaderNumRel relative to the shipped value; `when` strings are compared as Boolean
// expressions.
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"
#include "signoff/gate.h"

namespace gbw::signoff {

// L9 header_num_rel (limits table): |written - shipped| / |shipped| must not exceed this; a
// shipped zero must be written as zero.
constexpr double kHeaderNumRel = 1e-9;

// Relative difference as L9 judges it: |written - shipped| / |shipped|; 0 when both are zero and
// infinity when only the shipped value is zero.
double headerRelDiff(double written, double shipped);

// One verdict per compared attribute per group (gate "L9"); per written table also its
// lu_table_template name (defined in the written library, the same as the shipped table's), and
// per template a written table uses one verdict comparing it with the shipped template of the same
// name (variable_1, variable_2 in order, index lengths). `written` is the written library as
// read back from its file.
std::vector<Verdict> checkHeader(const liberty::Library& written, const liberty::Library& shipped);

// Reads the written file through the project's reader and compares. A written or shipped file
// that is missing or does not parse gives a failing verdict naming the file and the error.
std::vector<Verdict> checkHeaderFile(const std::string& written_path,
                                     const liberty::Library& shipped);
std::vector<Verdict> checkHeaderFiles(const std::string& written_path,
                                      const std::string& shipped_path);

}  // namespace gbw::signoff
