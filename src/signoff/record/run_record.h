// The bench's run record, `<run folder>/run.tsv` (written by the bench, read here): what the run
// simulated (cell, arc, corner, samples, seed, sample-set hash, the simulated netlist and its hash,
// the sense its own nominal simulation showed, ...). Sign-off ties every result to it: L1-L3 refuse
// independent results of another run, L10 runs on the netlist it names, and the sense check
// compares the written timing_sense with its observed_sense.
//
// Format: comment lines start with '#'; then a header row "key<TAB>value"; then one row per key,
// exactly two tab-separated fields, each key once. Readers ignore keys they do not know.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace gbw::signoff {

struct RunRecord {
  std::string path;                         // the file read
  std::map<std::string, std::string> values;
  std::map<std::string, int> lines;         // key -> line number in the file

  std::optional<std::string> get(const std::string& key) const;
  // The value of a key the caller needs; throws gbw::Error "<path>: no key '<key>'" without it.
  const std::string& need(const std::string& key) const;
};

// Reads run.tsv. Throws gbw::Error naming the file (and the line) on a missing or unreadable
// file, a missing header row, a row with other than two fields, an empty key or a repeated key.
RunRecord readRunRecord(const std::string& path);
RunRecord parseRunRecord(const std::string& text, const std::string& source);

// 64-bit FNV-1a (offset basis 0xcbf29ce484222325, prime 0x100000001b3) of the bytes, written as
// "fnv1a64:" and 16 lower-case hex digits.
std::string fnv1a64(const std::string& bytes);
// The same of a file's bytes exactly as stored; throws gbw::Error when it cannot be read.
std::string fnv1a64File(const std::string& path);

// The observed sense of an arc: the record's key `observed_sense:<arc>` ("observed_sense:A>X",
// value "positive_unate"; docs/formats.md, "Run record"). True and the sense when the record
// holds the key, false when it does not. Throws gbw::Error naming the file and the line when the
// value is not one word ending in "_unate".
bool observedSense(const RunRecord& record, const std::string& arc, std::string* sense);
// The arcs a run characterized: its `arcs` value ("A>X B>X C>X D>X"), in order. Throws gbw::Error
// when the key is missing or a name is not "<related>><output>" or is given twice.
std::vector<std::string> recordArcs(const RunRecord& record);

}  // namespace gbw::signoff
