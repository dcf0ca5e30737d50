// Reader of the bench's run record (run_record.h).
#include "signoff/record/run_record.h"

#include <cstdint>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <vector>

#include "core/error.h"

namespace gbw::signoff {

std::optional<std::string> RunRecord::get(const std::string& key) const {
  const auto it = values.find(key);
  if (it == values.end()) return std::nullopt;
  return it->second;
}

const std::string& RunRecord::need(const std::string& key) const {
  const auto it = values.find(key);
  if (it == values.end()) throw Error(path + ": no key '" + key + "' in the run record");
  return it->second;
}

RunRecord parseRunRecord(const std::string& text, const std::string& source) {
  RunRecord r;
  r.path = source;
  std::istringstream in(text);
  bool header = false;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    const std::string where = source + ":" + std::to_string(lineno);
    std::vector<std::string> f;
    std::size_t a = 0;
    for (;;) {
      const auto b = line.find('\t', a);
      f.push_back(line.substr(a, b == std::string::npos ? std::string::npos : b - a));
      if (b == std::string::npos) break;
      a = b + 1;
    }
    if (!header) {
      if (f.size() != 2 || f[0] != "key" || f[1] != "value")
        throw Error(where + ": the run record's header row 'key<TAB>value' is missing");
      header = true;
      continue;
    }
    if (f.size() != 2) throw Error(where + ": " + std::to_string(f.size()) + " fields, a run record row has 2 (key, value)");
    if (f[0].empty()) throw Error(where + ": empty key");
    if (r.values.count(f[0]))
      throw Error(where + ": key '" + f[0] + "' given again (first at line " + std::to_string(r.lines[f[0]]) + ")");
    r.values[f[0]] = f[1];
    r.lines[f[0]] = lineno;
  }
  if (!header) throw Error(source + ": no header row 'key<TAB>value' (empty run record)");
  return r;
}

RunRecord readRunRecord(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read the run record " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return parseRunRecord(s.str(), path);
}

std::string fnv1a64(const std::string& bytes) {
  std::uint64_t h = 0xcbf29ce484222325ULL;
  for (const unsigned char c : bytes) {
    h ^= c;
    h *= 0x100000001b3ULL;
  }
  char b[40];
  std::snprintf(b, sizeof b, "fnv1a64:%016llx", static_cast<unsigned long long>(h));
  return b;
}

std::string fnv1a64File(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path + " to hash it");
  std::ostringstream s;
  s << in.rdbuf();
  if (in.bad()) throw Error("cannot read " + path + " to hash it");
  return fnv1a64(s.str());
}

bool observedSense(const RunRecord& record, const std::string& arc, std::string* sense) {
  const std::string key = "observed_sense:" + arc;
  const auto v = record.get(key);
  if (!v) return false;
  std::istringstream f(*v);
  std::string s, extra;
  const auto line = record.lines.find(key);
  const std::string where = record.path + (line == record.lines.end() ? "" : ":" + std::to_string(line->second));
  if (!(f >> s) || (f >> extra) || s.size() < 7 || s.compare(s.size() - 6, 6, "_unate") != 0)
    throw Error(where + ": " + key + " '" + *v + "' is not a sense (positive_unate, negative_unate)");
  if (sense) *sense = s;
  return true;
}

std::vector<std::string> recordArcs(const RunRecord& record) {
  const std::string& v = record.need("arcs");
  std::vector<std::string> out;
  std::istringstream f(v);
  for (std::string a; f >> a;) {
    const auto gt = a.find('>');
    if (gt == std::string::npos || gt == 0 || gt + 1 == a.size() || a.find('>', gt + 1) != std::string::npos)
      throw Error(record.path + ": arcs '" + v + "': '" + a + "' is not <related>><output>");
    for (const auto& b : out)
      if (b == a) throw Error(record.path + ": arcs '" + v + "' names " + a + " twice");
    out.push_back(a);
  }
  if (out.empty()) throw Error(record.path + ": arcs is empty");
  return out;
}

}  // namespace gbw::signoff
