// Gate L11 (the GuardbandWatch specification, section 7): the written input pin capacitance
// (`capacitance`, `rise_capacitance`, `fall_capacitance`) against the independent run's
// (`gbw-independent --pin-cap`, its file independent_pincap.tsv: docs/formats.md, "Independent pin
// capacitance"), limit 2 % of the independent value or 0.05 fF, whichever is larger. The written
// values are read back through the project's Liberty reader in the written file's own
// `capacitive_load_unit` (liberty::readUnits), so a writer that writes fF under a pF unit fails.
#pragma once
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "liberty/model.h"
#include "signoff/gate.h"
#include "signoff/record/run_record.h"

namespace gbw::signoff {

// Limits of L11 (the same values as limits.tsv: pin_cap_rel, pin_cap_abs).
constexpr double kL11PinCapRel = 0.02;    // L11 pin_cap_rel (whichever is larger)
constexpr double kL11PinCapAbsFf = 0.05;  // L11 pin_cap_abs, fF

// One row of independent_pincap.tsv: a pin and its input edge.
struct PinCapResultRow {
  std::string pin, edge;  // edge: "rise" or "fall"
  std::size_t n = 0;
  double mean_pf = 0, sigma_pf = 0, slew_ns = 0, load_pf = 0;
  int line = 0;
};

// The whole file: its `run` rows (key -> value) and its rows in file order.
struct PinCapResults {
  std::string path;
  std::map<std::string, std::string> run;
  std::vector<PinCapResultRow> rows;
  // The row of (pin, edge), or null.
  const PinCapResultRow* row(const std::string& pin, const std::string& edge) const;
};

// The run rows the file must carry, in order, and L11 ties to the bench's run.
extern const char* const kPinCapRunFields[5];  // cell, corner, samples, seed, sample_set

// Reads independent_pincap.tsv: comment lines (#), the `run<TAB>key<TAB>value` rows (each of
// kPinCapRunFields once, before the header), the header `pin edge n mean_pf sigma_pf slew_ns
// load_pf`, then one row per pin and edge. Throws gbw::Error naming the file and the line on a
// missing file, a missing header, a missing run row, a run row after the header or given twice,
// a line with the wrong number of fields, an edge other than rise and fall, an n that is not a
// whole number >= 2, a value that is not a finite number (a mean, slew or load not > 0, a sigma
// < 0), a (pin, edge) given twice, or no rows.
PinCapResults parsePinCapResults(const std::string& text, const std::string& source);
PinCapResults readPinCapResults(const std::string& path);

// The run the results must be of: the bench's run record's (run.tsv) cell, corner, samples, seed
// and sample_set.
struct PinCapRun {
  std::string cell, corner, samples, seed, sample_set;
};
// Throws gbw::Error naming the record's file and the key when one is missing.
PinCapRun pinCapRunOf(const RunRecord& record);

// The refusal: throws gbw::Error naming the file and the field ("run sample_set fnv1a64:...,
// the bench's run fnv1a64:...") when a run field of `results` differs from `expected`.
void checkPinCapRun(const PinCapResults& results, const PinCapRun& expected);
// readPinCapResults, then checkPinCapRun.
PinCapResults readPinCapResults(const std::string& path, const PinCapRun& expected);

// L11 on the written cell `cell` (its full name) of `written`: for every input pin of the cell,
// in its order, three verdicts:
//   "<cell> pin A capacitance"      written capacitance vs (independent rise + fall) / 2,
//   "<cell> pin A rise_capacitance" written rise_capacitance vs the independent rise row,
//   "<cell> pin A fall_capacitance" written fall_capacitance vs the independent fall row,
// and "<cell> pin A point": the independent rows of the pin were measured at the written cell's
// grid point of the arc A->output (slew index 3, load index 3 of its cell_rise table, read by its
// own template and units), to 1e-9 relative.
// The written value is read in the written file's capacitive_load_unit; limit
// max(kL11PinCapRel x |independent|, kL11PinCapAbsFf). Failed verdicts: a missing cell, no input
// pin, a units line that cannot be read, a missing attribute, a missing or extra independent row
// or pin, an n that is not `expected.samples`, a value that is not a number. A run field of
// `independent` that differs from `expected` (or is missing) gives one failed verdict per field,
// item "<cell> independent_pincap <field>", and nothing else: values of another run are not
// compared.
std::vector<Verdict> pinCapVerdicts(const liberty::Library& written, const std::string& cell,
                                    const PinCapResults& independent, const PinCapRun& expected);
// The same with the run taken from the bench's run record; a key missing from the record is a
// failed verdict "<cell> independent_pincap <field>".
std::vector<Verdict> pinCapVerdicts(const liberty::Library& written, const std::string& cell,
                                    const PinCapResults& independent, const RunRecord& record);

// One value: written vs independent, both in pF (the written value already in pF).
Verdict gateL11(const std::string& item, double written_pf, double independent_pf);

}  // namespace gbw::signoff
