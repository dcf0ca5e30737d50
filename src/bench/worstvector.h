// The worst-vector check of a run (the GuardbandWatch specification, section 5; gate "WV",
// signoff/gates/worst_vector.h): for every arc of the run with more than one candidate side-input
// vector (run record `vectors:<arc>` > 1), gbw-independent --vectors runs its own enumeration of
// the candidates nominally at the check points, and each arc x output edge is judged: the bench's
// chosen vector (its <run>/vectors.tsv, `chosen yes`) against the largest independent mean.
#pragma once
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "signoff/gate.h"

namespace gbw::bench {

// The bench's pick as <run>/vectors.tsv holds it: per arc and OUTPUT edge the candidate vectors in
// file order, the chosen one and each one's mean nominal delay.
struct BenchVectors {
  struct Edge {
    std::vector<std::string> candidates;
    std::vector<double> mean_ns;
    std::string chosen;
  };
  std::string path;
  std::map<std::string, std::map<std::string, Edge>> arcs;  // arc -> "rise"|"fall" -> pick
};
// Reads vectors.tsv: comment lines (#), the header `arc edge vector mean_delay_ns points chosen`,
// one row per arc x output edge x candidate. Throws gbw::Error naming the file and the line on a
// missing file or header, a row with other than six fields, an edge other than rise|fall, a mean
// that is not a number, points that is not a whole number, chosen other than yes|no, a vector given
// twice for an arc and edge, an arc and edge with other than one `chosen yes`, an arc with one
// edge only, or no row.
BenchVectors readBenchVectors(const std::string& path);
BenchVectors parseBenchVectors(const std::string& text, const std::string& source);

// The folder of an arc's worst-vector check: <run>/signoff/vectors/<arc folder>/ (arcFolder).
// Each holds gbw-independent's log and its results, independent_vectors.tsv.
inline constexpr const char* kIndependentVectorsFile = "independent_vectors.tsv";

// Runs the check on the run folder `run_dir` (run.tsv, vectors.tsv) with gbw-independent of
// `program_dir`, `jobs` ngspice runs at a time. Per arc with several candidates two verdicts (output
// edges rise and fall), item "<cell> <arc> <corner> cell_rise vector" / "... cell_fall vector".
// A missing or garbled run record or vectors.tsv, an arc whose `vectors:` is missing or not a
// count, a vectors.tsv that disagrees with the record (candidate count, chosen vector against
// side_inputs_rise:/side_inputs_fall:), an independent run that fails, or results whose run rows
// are not of the run (cell, arc, corner, sense, candidates) fail. Empty when no arc has several
// candidates.
std::vector<signoff::Verdict> checkWorstVectors(const std::string& run_dir, const std::string& program_dir, std::size_t jobs);

// True when the run record of `run_dir` calls for the check: some arc's `vectors:` is not "1"
// (several candidates, or a key missing or garbled, which the check then fails on). A record that
// cannot be read also returns true (the check fails on it).
bool needsWorstVectorCheck(const std::string& run_dir);

}  // namespace gbw::bench
