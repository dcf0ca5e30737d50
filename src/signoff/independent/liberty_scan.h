// The independent check's own small reading of the kit's shipped Liberty (plain or gzip) and its
// own Boolean evaluation of `function` and `when`, written apart from the project's Liberty reader
// (src/liberty) and the bench's side-input choice: the thresholds, the slew derate and the units
// of the library, and of one cell its pins, its output pin's `function` (and `three_state`) and
// the timing groups of one related pin; from these the side-input vector and the timing sense of
// the arc (GuardbandWatch specification, section 5: side inputs per the group's `when`, else the
// sensitizing vectors).
#pragma once
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "signoff/independent/independent.h"

namespace gbw::independent {

// ---- Boolean expressions of Liberty (`function`, `when`, `three_state`) -------------------------

// Operators, from the loosest: `|` or `+` (or), `&`, `*` or juxtaposition (and), `^` (xor), `!`
// before and `'` after an operand (not); parentheses; the constants 0 and 1; pin names.
class BoolExpr {
 public:
  // Throws gbw::Error naming `what` for an empty or garbled expression.
  static BoolExpr parse(const std::string& text, const std::string& what);
  // Throws gbw::Error for a variable not given in `values`.
  bool eval(const std::map<std::string, bool>& values) const;
  // The pin names it reads, sorted.
  std::vector<std::string> variables() const;
  const std::string& text() const { return text_; }

  struct Node {
    char op = 0;  // 'v' variable, 'c' constant, '!' not, '&' and, '|' or, '^' xor
    std::string name;
    bool value = false;
    std::vector<Node> kids;
  };

 private:
  std::string text_;
  Node root_;
};

// ---- The shipped Liberty -------------------------------------------------------------------------

// A delay or transition table of a timing group (cell_rise, cell_fall, rise_transition,
// fall_transition) as written: its template's name and its own index_1 and index_2, where given
// (each the arguments of the complex attribute, "0.01, 0.023, ..."). Only the grids are read.
struct ShippedTable {
  std::string name;
  std::string template_name;
  int line = 0;
  bool has_index_1 = false, has_index_2 = false;
  std::vector<std::string> index_1, index_2;
};

// A library-level lu_table_template: its variables and its own index_1 and index_2, where given.
struct ShippedTemplate {
  std::string name;
  int line = 0;
  std::string variable_1, variable_2;
  bool has_index_1 = false, has_index_2 = false;
  std::vector<std::string> index_1, index_2;
};

struct ShippedTiming {
  int line = 0;  // of the `timing ()` group in the file
  std::string timing_type;   // "combinational" where the group gives none
  std::string timing_sense;  // as written, "" where not given
  bool has_when = false;
  std::string when;
  std::vector<ShippedTable> tables;  // its delay and transition tables, in file order
};

struct ShippedArc {
  std::string source;       // the file read
  std::string library;      // the library group's name
  Thresholds thresholds;    // fractions (percent / 100)
  double derate = 0;        // slew_derate_from_library
  std::string time_unit;    // as written, "1ns"
  double time_unit_ns = 0;  // its size in ns
  std::string cap_unit;     // as written, "1.0000000000,pf"
  double cap_unit_pf = 0;   // its size in pF
  std::string cell;
  std::vector<std::string> inputs;                            // signal pins of direction input
  std::vector<std::pair<std::string, std::string>> pg_pins;   // name, pg_type
  std::string related, output;
  std::string function;     // of the output pin
  std::string three_state;  // of the output pin, "" where not given
  std::vector<ShippedTiming> timing;  // the output pin's timing groups of the related pin
  std::vector<ShippedTemplate> templates;  // the library's lu_table_template groups
};

// Reads the whole file, through zlib (a gzip file is decompressed, a plain file read as it is).
// Throws gbw::Error naming the path when it cannot be read.
std::string readLibertyFile(const std::string& path);

// Scans the Liberty text for the library's thresholds (`input_threshold_pct_rise/fall`,
// `output_threshold_pct_rise/fall`, `slew_lower/upper_threshold_pct_rise/fall`),
// `slew_derate_from_library`, `time_unit` and `capacitive_load_unit`, and for the cell
// `full_cell_name` its pins, its pin `output` (its `function`, `three_state`) and that pin's
// `timing ()` groups whose `related_pin` is `related`. Throws gbw::Error naming `source` (and the
// line) for a syntax error, a missing or repeated attribute, a cell missing or given twice, an
// output pin that is missing, not an output or without a `function`, a related pin that is not an
// input of the cell, or no timing group of the related pin.
ShippedArc scanShippedLiberty(const std::string& text, const std::string& source,
                              const std::string& full_cell_name, const std::string& related,
                              const std::string& output);

// The signal pins of a cell, in the file's order: those of direction input and those of direction
// output. Throws gbw::Error naming `source` for a syntax error, a cell missing or given twice, or a
// pin without a direction.
struct ShippedPins {
  std::vector<std::string> inputs, outputs;
};
ShippedPins scanShippedPins(const std::string& text, const std::string& source,
                            const std::string& full_cell_name);

// The index grids of the arc related -> output, in ns and pF: those of every delay and
// transition table (cell_rise, cell_fall, rise_transition, fall_transition) of the related pin's
// timing groups, each read by its own template (which of index_1 and index_2 is
// input_net_transition and which total_output_net_capacitance; a table without its own index
// takes the template's) and the library's time_unit and capacitive_load_unit. Every table must
// give the same grids (to 1e-9 relative). Throws gbw::Error naming the source and the table's line
// when there is no such table, a template is missing or has other variables, an index is empty
// or not numbers, or two tables' grids differ.
struct ShippedGrid {
  std::vector<double> slews_ns, loads_pf;
  std::string from;  // "cell_fall of line 146235 (template del_1_7_7) and 3 other tables"
};
ShippedGrid shippedGrid(const ShippedArc& arc);

// ---- Side inputs and sense ------------------------------------------------------------------------

struct SideChoice {
  std::vector<std::pair<std::string, int>> ties;  // each side input and its level, in pin order
  Sense sense = Sense::positive_unate;
  std::string when;  // the `when` that allowed the vector, "" where the group has none
  std::string text() const;  // "B=0 C=0 D=0" ("-" when the cell has no side input)
  // How the vector was chosen, for the log and the results' comments.
  std::string reason;
};

// The side-input vector of the arc related -> output and its sense:
//  - the side inputs are the cell's input pins other than the related pin;
//  - a vector sensitizes the related pin when the output's `function` differs between related = 1
//    and related = 0 under it, and the output is enabled (its `three_state`, where given, is false
//    at both);
//  - groups with `when`: the vectors their `when` allows (each must sensitize); groups without:
//    every sensitizing vector;
//  - exactly one vector is used: several without `when` throw "several sensitizing vectors: the
//    worst-vector choice is not built in the independent check", several allowed by the `when` of
//    several groups throw likewise, none throws;
//  - sense: positive_unate when the output is 1 at related = 1 under the vector, else
//    negative_unate.
// A timing group whose timing_type is not combinational throws (three-state and other arcs are not
// built in the independent check), as do a function or `when` naming a pin that is not an input
// of the cell and more than 16 side inputs.
SideChoice chooseSideInputs(const ShippedArc& arc);

// ---- Candidate vectors, groups by sense, per-edge side inputs (issue 8) ----------------------------

// A side-input vector of an arc: every side input (the cell's input pins other than the related
// pin, in the shipped pin order) and its level.
struct SideVector {
  std::vector<std::pair<std::string, int>> ties;
  // "A1=0 S=0": side inputs in shipped pin order, `=`, space separated; "none" without side inputs.
  std::string text() const;
  bool operator==(const SideVector& o) const { return ties == o.ties; }
  bool operator!=(const SideVector& o) const { return !(*this == o); }
};

// The side inputs of the arc, in the shipped pin order.
std::vector<std::string> sideInputsOf(const ShippedArc& arc);

// Reads a vector text of `arc` ("A1=0 S=0", or "none" for an arc without side inputs): every side
// input exactly once, each `PIN=0` or `PIN=1`, in any order (returned in the shipped pin order).
// Throws gbw::Error naming `what` for a garbled text, a pin that is no input of the cell, the
// related pin, a side input missing or given twice, or a level other than 0 and 1.
SideVector parseSideVector(const ShippedArc& arc, const std::string& text, const std::string& what);

// Whether `v` sensitizes the related pin (the output's `function` differs between related = 1 and
// related = 0 and the output is enabled at both), and if so with which sense (positive_unate: the
// output is 1 at related = 1). Throws for a function naming a pin that is no input of the cell.
bool sensitizes(const ShippedArc& arc, const SideVector& v, Sense* sense);

// The related pin's timing groups of one sense with their candidate vectors: per group, the
// vectors its `when` allows (each must sensitize with the group's sense), else every sensitizing
// vector whose sense is the group's timing_sense; the candidates of the sense are those of its
// groups, in binary count order over the side inputs in shipped pin order (0 first, the first side
// input the most significant bit), each once.
struct SenseGroup {
  Sense sense = Sense::positive_unate;
  std::vector<std::size_t> groups;     // indexes into ShippedArc::timing
  std::vector<SideVector> candidates;  // at least one
  std::string whens;                   // the groups' `when`s, quoted, "" where none
};
// Every sense of the related pin's groups, positive_unate first. A group with timing_sense other
// than positive_unate and negative_unate (or none, where the pin has several groups), a group
// whose timing_type is not combinational, a `when` that reads the related pin or allows a vector
// that does not sensitize or sensitizes with the other sense, and a sense with no candidate throw
// gbw::Error naming the source and the group's line. A single group without timing_sense takes
// the sense of its sensitizing vectors (several senses throw).
std::vector<SenseGroup> senseGroups(const ShippedArc& arc);

// The group of `sense` ("", "positive_unate", "negative_unate"; required where the related pin
// has several timing groups, refused where it names none of them) and the arc's name ("A>X",
// "S>X.pos", "S>X.neg") in `name`.
SenseGroup pickSenseGroup(const ShippedArc& arc, const std::string& sense, std::string* name);

// The arc chosen by `--sense` (empty: none given) and the side inputs of each OUTPUT edge.
struct ArcSides {
  std::string name;  // "A>X"; "S>X.pos" / "S>X.neg" where the related pin has several groups
  bool split = false;  // the related pin has several timing groups
  Sense sense = Sense::positive_unate;
  std::vector<SideVector> candidates;  // of the chosen sense
  std::string whens;
  // OUTPUT edges: `rise` is the vector of the cell_rise and rise_transition tables, `fall` that of
  // cell_fall and fall_transition.
  SideVector rise, fall;
  std::string reason;  // how they were chosen, for the log and the comments
  // The vector of the instances of input edge `rising_input` (positive_unate: the same edge of the
  // output; negative_unate: the other).
  const SideVector& ofInputEdge(bool rising_input) const {
    return (rising_input == (sense == Sense::positive_unate)) ? rise : fall;
  }
};
// `sense`: "", "positive_unate" or "negative_unate". Required (non-empty) when the related pin has
// several timing groups; refused when it names no group of the pin. `side_rise` / `side_fall`
// (given together or not at all): the vectors of the output edges; each must sensitize the
// related pin with the group's sense (and be allowed by a group's `when`, where given). Without
// them, a sense with several candidates throws naming them; with one candidate, given vectors
// must equal it.
ArcSides chooseArcSides(const ShippedArc& arc, const std::string& sense, const std::string* side_rise,
                        const std::string* side_fall);

// The candidate vectors of the pin of `arc` whatever the sense: those of every group, binary count
// order, each once (the pin-capacitance mode's vectors).
std::vector<SideVector> pinCandidates(const ShippedArc& arc);
// "A1=0 S=0; A1=1 S=0"
std::string listVectors(const std::vector<SideVector>& v);

}  // namespace gbw::independent
