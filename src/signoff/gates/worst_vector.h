// The worst-vector check, gate "WV" (the GuardbandWatch specification, section 5, "the table holds
// the vector with the largest nominal delay per edge"; section 11, F10): per arc with several
// candidate side-input vectors and per OUTPUT edge, the bench's chosen vector against the
// independent check's own nominal runs of every candidate (`gbw-independent --vectors`, its file:
// docs/formats.md and the issue-8 interfaces, "Independent check additions").
//
// Verdict: pass when the mean over the check points of the chosen vector's independent delay is at
// least the largest such mean over the candidates minus the tie band (kWvTieBandPs: L7's floor
// `moved_floor`, the bench's numerical accuracy). It also fails when the bench's candidate set is
// not the independent one, or the independent values are missing or do not cover the check points
// for every candidate.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "signoff/gate.h"

namespace gbw::signoff {

inline constexpr const char* kWorstVectorGate = "WV";
// The tie band of the worst-vector check, ps: L7's least bound (limits.tsv L7 moved_floor, "the
// bench's numerical accuracy"); tests/cases/bench/project_limits.tsv holds it beside that row.
inline constexpr double kWvTieBandPs = 0.1;
// The check points of the independent nominal runs: grid points "i_j" of the shipped grid (the
// interfaces of issue 8: (0,0) (3,3) (6,6) (0,6) (6,0)).
extern const char* const kWvCheckPoints[5];

// One vector's independent delays: point "i_j" -> delay (ns).
using PointDelays = std::map<std::string, double>;

// The independent --vectors file (docs/formats.md): comment lines (#), `run<TAB>key<TAB>value`
// rows (cell, arc, corner, sense, candidates; each key once, before the header), the header
// `edge vector point delay_ns`, then one row per OUTPUT edge (rise|fall) x vector x point.
struct VectorDelays {
  std::string path;
  std::map<std::string, std::string> run;
  // edge -> vector text -> point -> delay ns
  std::map<std::string, std::map<std::string, PointDelays>> delays;
  // The vectors in the order of their first row.
  std::vector<std::string> order;
};
// Throws gbw::Error naming the source and the line on a missing header, a run row after the header,
// with other than three fields or given twice, a row with other than four fields, an edge other
// than rise or fall, an empty vector, a delay that is not a finite number, a (edge, vector, point)
// given twice, or no row.
VectorDelays parseVectorDelays(const std::string& text, const std::string& source);
// The same of a file; a missing file throws too.
VectorDelays readVectorDelays(const std::string& path);

// The mean of a vector's delays over the check points (ns); throws gbw::Error when a check point
// is missing or a point that is not one is given.
double checkPointMean(const PointDelays& d);

// WV on one arc and output edge. `item` names them ("<cell> S>X.neg tt fall"), `chosen` is the
// bench's vector (its text), `bench_candidates` the bench's candidate vectors, `independent` the
// independent delays of that edge (vector -> points). Measured text names the chosen and the
// largest vector and both means (ps). Ties in the largest mean go to the first vector of
// `bench_candidates`' order.
Verdict gateWorstVector(const std::string& item, const std::string& chosen, const std::vector<std::string>& bench_candidates,
                        const std::map<std::string, PointDelays>& independent);

}  // namespace gbw::signoff
