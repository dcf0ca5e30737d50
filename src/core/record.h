// A key-value record file (the run record run.tsv; docs/formats.md, "Run record"): comment lines
// start with '#', then a header row "key<TAB>value", then one row per key. A key is given once.
// Reading fails, naming the file and line, on a missing header, a row with other than two
// fields or a repeated key; a missing key is an error of the reader that needs it.
#pragma once
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "core/error.h"

namespace gbw {

class KeyValueRecord {
 public:
  // Sets a key (appended, or replaced in place). Throws on a key or value holding a tab or a line
  // break, or an empty key.
  void set(const std::string& key, const std::string& value) {
    if (key.empty() || key.find_first_of("\t\r\n#") != std::string::npos || key == "key")
      throw Error("run record: bad key '" + key + "'");
    if (value.find_first_of("\t\r\n") != std::string::npos)
      throw Error("run record: the value of " + key + " holds a tab or a line break");
    for (auto& [k, v] : rows_)
      if (k == key) {
        v = value;
        return;
      }
    rows_.emplace_back(key, value);
  }
  std::optional<std::string> get(const std::string& key) const {
    for (const auto& [k, v] : rows_)
      if (k == key) return v;
    return std::nullopt;
  }
  // The value of a key the caller needs; throws naming the file and the key when it is missing.
  const std::string& need(const std::string& key) const {
    for (const auto& [k, v] : rows_)
      if (k == key) return v;
    throw Error(source_ + ": no key '" + key + "'");
  }
  const std::vector<std::pair<std::string, std::string>>& rows() const { return rows_; }
  const std::string& source() const { return source_; }

  std::string text(const std::vector<std::string>& comments) const {
    std::ostringstream o;
    for (const auto& c : comments) {
      std::istringstream in(c);
      for (std::string l; std::getline(in, l);) o << "# " << l << '\n';
    }
    o << "key\tvalue\n";
    for (const auto& [k, v] : rows_) o << k << '\t' << v << '\n';
    return o.str();
  }
  // Written to path.new, then renamed: a reader never sees half a record.
  void write(const std::string& path, const std::vector<std::string>& comments) const {
    const std::string tmp = path + ".new";
    {
      std::ofstream f(tmp, std::ios::binary);
      f << text(comments);
      if (!f) throw Error("cannot write " + tmp);
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) throw Error("cannot rename " + tmp + " to " + path);
  }

  static KeyValueRecord parse(const std::string& text, const std::string& source) {
    KeyValueRecord r;
    r.source_ = source;
    std::istringstream in(text);
    bool header = false;
    int lineno = 0;
    for (std::string line; std::getline(in, line);) {
      ++lineno;
      const std::string where = source + ":" + std::to_string(lineno);
      if (!line.empty() && line.back() == '\r') throw Error(where + ": a carriage return ends the line");
      if (!line.empty() && line[0] == '#') continue;
      if (!header) {
        if (line != "key\tvalue") throw Error(where + ": the header row 'key<TAB>value' is missing");
        header = true;
        continue;
      }
      const auto tab = line.find('\t');
      if (tab == std::string::npos || line.find('\t', tab + 1) != std::string::npos)
        throw Error(where + ": a row of other than two fields");
      const std::string key = line.substr(0, tab);
      if (key.empty()) throw Error(where + ": a row without a key");
      if (r.get(key)) throw Error(where + ": key '" + key + "' given twice");
      r.rows_.emplace_back(key, line.substr(tab + 1));
    }
    if (!header) throw Error(source + ": the header row 'key<TAB>value' is missing");
    return r;
  }
  static KeyValueRecord read(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream s;
    s << in.rdbuf();
    return parse(s.str(), path);
  }

 private:
  std::vector<std::pair<std::string, std::string>> rows_;
  std::string source_ = "run record";
};

}  // namespace gbw
