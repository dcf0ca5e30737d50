// Sign-off of a written library: every gate, each a named function with the specification's limit
// (src/signoff/*), run on the library read back through the project's Liberty reader, on every
// arc the run characterized (the run record's `arcs`). A check that cannot run is a failed
// verdict, never a pass or a skip.
//
// Every check is tied to the bench's run record (<run folder>/run.tsv, signoff/record): L1-L3
// refuse independent results of another run, L10 runs on the netlist the run simulated, and the
// sense check (gate "F8sense") compares the written timing_sense with the sense the bench's own
// simulation showed. Written tables are read by their own lu_table_template and units
// (liberty/axes.h).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "bench/characterize.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "signoff/gate.h"
#include "signoff/gates/gates.h"
#include "signoff/record/run_record.h"

namespace gbw::bench {

struct SignOffInputs {
  std::string liberty_path;     // the written library
  std::string run_dir;          // the characterization's run folder (run.tsv, samples.tsv, netlist)
  // Reuse independent results when set (writer-only faults): a folder such as a complete run's
  // signoff/independent, holding per arc <arc folder>/independent.tsv and its points.tsv.
  std::string independent_dir;
};

// The folder of an arc's independent check under signoff/independent/ and of its OpenSTA run
// under signoff/sta/: the arc's name with '>' written '-' ("A>X" -> "A-X", "S>X.neg" -> "S-X.neg").
std::string arcFolder(const std::string& arc);

// Arc names (the issue-8 interfaces): "A>X" for a related pin with one timing group to the output,
// "S>X.pos" / "S>X.neg" for the positive_unate / negative_unate group of a related pin with several
// (hd mux2_1 S, xor2_1 A and B).
struct ArcParts {
  std::string related, output;
  std::string sense;  // the suffix's sense ("positive_unate", "negative_unate"); empty without one
};
// Throws gbw::Error for a name that is not <related>><output>[.pos|.neg].
ArcParts arcParts(const std::string& arc);
// The timing groups of pin `output` whose related_pin is `related`, in file order.
std::vector<const liberty::TimingGroup*> groupsOfPin(const liberty::Cell& c, const std::string& related,
                                                     const std::string& output);
// The name of group `g` of pin `output`: "A>X" when the related pin has one group to the output,
// else the suffix of its timing_sense (".pos", ".neg"; another sense its own word).
std::string arcNameOf(const liberty::Cell& c, const std::string& output, const liberty::TimingGroup& g);
// The group an arc name names in cell `c`: without a suffix the related pin's only group to the
// output, with one the only group of its sense. Null when there is none, several, or no cell.
const liberty::TimingGroup* groupOf(const liberty::Cell* c, const std::string& arc);

// The bench's groups (groups.tsv, copies of every arc) as gbw-independent's --bench-groups reads
// them for one arc (docs/formats.md, "The independent check's command line"): the groups that
// hold copies of arc `arc_index`, each with its largest step, reltol and those copies named
// r<i>_<j> / f<i>_<j>. Throws gbw::Error when no group holds a copy of the arc.
std::string benchGroupsOfArc(const std::string& groups_tsv, std::size_t arc_index);

// Results of the independent check (independent.tsv): (point, table) -> n, mean, sigma.
struct IndependentRow {
  double mean_ns = 0, sigma_ns = 0;
  std::size_t n = 0;
};
using IndependentRows = std::map<std::pair<std::string, std::string>, IndependentRow>;

// The whole file: its `run` rows (cell, arc, corner, samples, seed, sample_set, side_inputs,
// sense; key -> value) and its point rows.
struct IndependentResults {
  std::string path;
  std::map<std::string, std::string> run;
  IndependentRows rows;
};

// Reads independent.tsv (docs/formats.md, "Independent results"): comment lines, `run<TAB>key<TAB>
// value` rows, then the header row `point table n mean_ns sigma_ns` and one row per point and
// table. Throws gbw::Error naming the file and line on a missing file or header, a run row after
// the header or with other than three fields, a key given twice, a point row that does not parse,
// a (point, table) given twice, or no point row. A missing run key is not an error here: L1-L3
// refuse the file for it (independentRunVerdicts).
IndependentResults readIndependent(const std::string& path);

// The fields L1-L3 tie to the run (cell, arc, corner, samples, seed, sample_set).
extern const char* const kRunFields[6];

// L1-L3's refusal of independent results that are not of the written library's run: for each of
// kRunFields that is missing from the file or differs from the run record, one failed verdict per
// gate (L1, L2, L3) with item "<item> independent <field>" and measured "independent <field> X,
// run Y" (the run's `arc` is the signed-off arc when the record's `arcs` names it). Also refuses
// a run record whose cell or corner is not this sign-off's, or whose `arcs` does not name the arc
// (measured "run record <field> X, sign-off Y"). Empty when everything agrees.
std::vector<signoff::Verdict> independentRunVerdicts(const std::string& item, const IndependentResults& ind,
                                                     const signoff::RunRecord& record, const std::string& cell,
                                                     const std::string& arc, const std::string& corner);

// The check points of a written group (specification, section 7), in ns and pF, from its
// cell_rise table read by its own template and units. Throws gbw::Error when that cannot be done.
std::vector<signoff::CheckPoint> writtenCheckPoints(const liberty::Library& lib, const liberty::TimingGroup& g);

// L1 and L2 at the off-grid points, L3 at the grid points, on each of the eight tables of a
// written timing group, against the independent results; each table read through its own
// template and the written file's units (liberty::TimingTable). Items name the table and the
// point: "<item> ocv_sigma_cell_rise g3_3". A missing result or table, a table that cannot be
// read (unknown unit, missing template, variables other than input_net_transition and
// total_output_net_capacitance) and a row whose n is not `samples` ("independent n X, run Y")
// are failed verdicts.
std::vector<signoff::Verdict> independentVerdicts(const std::string& item, const liberty::Library& lib,
                                                  const liberty::TimingGroup& written,
                                                  const std::vector<signoff::CheckPoint>& points,
                                                  const IndependentRows& rows, std::size_t samples);

// The points an independent run ran at: its points.tsv (point kind i j slew_ns load_pf, i and j
// "-" off the grid). Throws gbw::Error naming the file and line on a missing file or header or a
// line that does not parse.
std::vector<signoff::CheckPoint> readPoints(const std::string& path);

// Each written check point against the point the independent check ran (by name): the same kind
// and grid indexes, slew and load to 1e-9 relative. One verdict per written point, gate L3 for a
// grid point and L2 off the grid, item "<item> point <name>". Reused independent results (writer
// faults) were run at the points of the library they were made for: a written file whose template
// or units put its points elsewhere fails here, by the coordinates, as well as by its values.
std::vector<signoff::Verdict> pointVerdicts(const std::string& item, const std::vector<signoff::CheckPoint>& written,
                                            const std::vector<signoff::CheckPoint>& ran);

// L1-L3 as a whole: the refusal first (independentRunVerdicts); when the file is of this run, the
// point verdicts (pointVerdicts against `ran`) and the value verdicts (independentVerdicts, with
// `samples` from the run record).
std::vector<signoff::Verdict> independentGates(const std::string& item, const liberty::Library& lib,
                                               const liberty::TimingGroup& written,
                                               const std::vector<signoff::CheckPoint>& points,
                                               const std::vector<signoff::CheckPoint>& ran,
                                               const IndependentResults& ind, const signoff::RunRecord& record,
                                               const std::string& cell, const std::string& arc,
                                               const std::string& corner);

// L5 over every written arc of the library and corner (specification, section 7): the written
// cell_rise and cell_fall of each arc against its shipped tables at all 49 points, both read by
// their own templates and units, paired by (slew, load) in ns and pF (the grids must agree to
// 1e-9 relative); one verdict on the median over all of them (4 arcs x 98 values for hd or4_2).
// Each entry names its arc ("B>X", in the labels of the values: "B>X cell_rise g3_3"), its written
// and its shipped group. A table that cannot be read or paired fails it.
struct L5Arc {
  std::string arc;
  const liberty::TimingGroup* written = nullptr;
  const liberty::TimingGroup* shipped = nullptr;
};
signoff::Verdict l5Verdict(const std::string& item, const liberty::Library& written_lib, const std::vector<L5Arc>& arcs,
                           const liberty::Library& shipped_lib);
// L5 on one arc (labels without the arc's name).
signoff::Verdict l5Verdict(const std::string& item, const liberty::Library& written_lib,
                           const liberty::TimingGroup& written, const liberty::Library& shipped_lib,
                           const liberty::TimingGroup& shipped);

// The sense check, gate "F8sense" (the GuardbandWatch specification, section 11, F8's second
// catch): the written timing_sense of every timing group of the written cell equals the sense the
// bench's own nominal simulation showed on that arc, the run record's `observed_sense:<arc>`
// ("observed_sense:A>X" "positive_unate"). Item "<cell> <arc> <corner> timing_sense", the arc
// named by arcNameOf (by the written sense where the related pin has several groups). A missing
// or garbled key fails that arc, and so do two written groups of one related pin whose senses give
// them one name.
inline constexpr const char* kSenseGate = "F8sense";
std::vector<signoff::Verdict> senseVerdicts(const liberty::Cell& written, const std::string& corner,
                                            const signoff::RunRecord& record);

// L10 on the netlist the run simulated: the run record's `netlist` (a file name relative to the
// run folder) whose bytes hash to its `netlist_hash`, compared by netgen with the kit's layout
// (signoff::lvs::runLvsOnFile). A missing key, an absolute or escaping path, a missing or
// garbled file or a hash that differs fails L10.
signoff::Verdict l10OnRunNetlist(const std::string& lvs_dir, const kit::Kit& kit, kit::CellLibrary lib,
                                 const std::string& cell, const std::string& run_dir,
                                 const signoff::RunRecord& record);

// The specification, section 6: a cell whose model misses a limit of section 7 on any arc is left
// out of the corner's written library whole. Returns the library without every cell named by a
// failed verdict of gates L1-L12 or WV (a failed verdict naming no cell, such as a header unit,
// counts for every cell), and one line per left-out cell and failed verdict in `left_out`
// (cell, gate, item, measured, limit).
liberty::Library withoutFailedCells(const liberty::Library& lib, const std::vector<signoff::Verdict>& verdicts,
                                    std::vector<std::string>* left_out);

// Runs the gates: L9 (header and templates, and every shipped timing group written), per arc of
// the run record L4 (OpenSTA), L1-L3 (one independent check per arc, one after another, in
// signoff/independent/<arc folder>/) and F8sense; L5 over every arc together; WV (the worst-vector
// check, bench/worstvector.h) when an arc has several candidate vectors; Yosys and L10 (LVS of
// the simulated netlist) once; L11 and L12 (cellgates.h). Prints every verdict, writes a short report when report_path is set,
// and returns the verdicts.
std::vector<signoff::Verdict> signOff(const Options& o, const SignOffInputs& in, const std::string& report_path);

}  // namespace gbw::bench
