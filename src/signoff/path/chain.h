// The timed paths of L12 as chains of stages (GuardbandWatch specification, sections 7 and 12):
// each stage a cell instance with a related pin (its input on the path), an output pin (driving
// the next stage's related pin, the last one the output port) and the levels of its other inputs
// (side inputs) per OUTPUT edge of that stage, since a library's timing group may name a different
// vector for its cell_rise and its cell_fall table (mux2_1 A0>X: A1 per edge).
//
// Two paths are known (`gbw-path --path NAME`):
//   or4_chain  three hd or4_2, A to X, B C D low (the first path; its own code in path.cpp and
//              direct.cpp, unchanged by the chains: ChainSpec is not used for it);
//   read_port  inv_8 A>Y -> nor4_2 A>Y (B C D low) -> mux2_1 A0>X (S low; A1 per output edge of
//              the mux, default A1 low for both) -> xor2_1 A>X (B low), at hd.
// Both the direct run (direct.h) and OpenSTA's netlist (path.h) are made from one ChainSpec; the
// direct run's results name its side inputs and the gate compares them with OpenSTA's.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace gbw::signoff::path {

using Ties = std::vector<std::pair<std::string, int>>;  // side input, level 0 or 1, in pin order

inline constexpr const char* kOr4ChainPath = "or4_chain";
inline constexpr const char* kReadPortPath = "read_port";

struct ChainStage {
  std::string cell;             // short name after the library prefix: "mux2_1"
  std::string related, output;  // input and output pin on the path
  bool inverting = false;       // negative unate at the stage's side inputs (declared; the direct
                                // run checks it against the shipped function)
  Ties side_rise, side_fall;    // side inputs for the stage's OUTPUT edge rise / fall
};

struct ChainSpec {
  std::string name;             // "read_port"
  std::string library = "hd";   // prefix sky130_fd_sc_<library>__
  std::string cell_prefix;      // another prefix of the Liberty cell names (the tests' made-up
                                // library: "gbw_test_"); "" for the kit's
  std::vector<ChainStage> stages;
  bool empty() const { return stages.empty(); }
};

// The read-port path with its stated defaults: inv_8 (no side input), nor4_2 B=0 C=0 D=0,
// mux2_1 A1=0 S=0 for both output edges, xor2_1 B=0.
ChainSpec readPortChain();

// "sky130_fd_sc_hd__mux2_1" (or cell_prefix + cell).
std::string fullCellName(const ChainSpec& c, const ChainStage& s);

// The vector text: "A1=0 S=0" (pins in the stage's order), "none" when there is no side input.
std::string vectorText(const Ties& t);
// Reads a vector text ("A1=0 S=0" or "none"); throws gbw::Error naming `what` when garbled.
Ties parseVector(const std::string& text, const std::string& what);

// Applies one `--side` option "CELL rise|fall V" (V: vector text) to every stage of cell CELL:
// the vector must name exactly the stage's side inputs (the pins of its default vector), each
// once, at 0 or 1. Throws gbw::Error when CELL is not on the path, the edge is neither rise nor
// fall, or the vector is garbled or names other pins.
void applySideOption(ChainSpec& c, const std::string& option);

// The output edge of stage k (1-based) when the path's input has edge `input_rise`.
bool stageOutputRises(const ChainSpec& c, bool input_rise, int k);
// The path's input edge that gives output edge `output_rise` at the last stage.
bool inputRisesFor(const ChainSpec& c, bool output_rise);
// The side inputs of stage k (1-based) for the path's input edge.
const Ties& stageTies(const ChainSpec& c, bool input_rise, int k);

// Which edge is which, for a path OUTPUT edge: "input rise; U1 inv_8 A>Y fall, U2 nor4_2 A>Y rise
// (B=0 C=0 D=0), U3 mux2_1 A0>X rise (A1=0 S=0), U4 xor2_1 A>X rise (B=0)".
std::string edgeChainText(const ChainSpec& c, bool output_rise);

// The side inputs of every stage and edge, the results' `run side_inputs` value:
// "U1 inv_8 rise none fall none; U2 nor4_2 rise B=0 C=0 D=0 fall B=0 C=0 D=0; ...".
std::string sideInputsText(const ChainSpec& c);

// The cells of the path, the results' `run cell` value: full names joined by ','.
std::string cellsText(const ChainSpec& c);
// The arcs of the path, the results' `run path` value: "read_port A>Y,A>Y,A0>X,A>X".
std::string arcsText(const ChainSpec& c);

}  // namespace gbw::signoff::path
