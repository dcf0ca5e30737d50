// The independent check's own CDL conversion. See cdl.h.
#include "signoff/independent/cdl.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>

#include "core/error.h"

namespace gbw::independent {

namespace {

// One statement of the CDL: its words and the number of the physical line it starts on.
struct Statement {
  std::vector<std::string> words;
  int line = 0;
};

bool isSpace(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

std::vector<std::string> wordsOf(const std::string& s) {
  std::vector<std::string> w;
  std::size_t i = 0;
  while (i < s.size()) {
    while (i < s.size() && isSpace(s[i])) ++i;
    const std::size_t b = i;
    while (i < s.size() && !isSpace(s[i])) ++i;
    if (i > b) w.push_back(s.substr(b, i - b));
  }
  return w;
}

bool sameNoCase(const std::string& a, const char* b) {
  std::size_t i = 0;
  for (; i < a.size() && b[i]; ++i)
    if (std::toupper(static_cast<unsigned char>(a[i])) != std::toupper(static_cast<unsigned char>(b[i])))
      return false;
  return i == a.size() && !b[i];
}

// Every statement of the text: `+` lines appended to the statement before, `*` lines and blank
// lines left out. A `+` line with no statement before throws.
std::vector<Statement> statements(const std::string& text, const std::string& source) {
  std::vector<Statement> out;
  int no = 0;
  std::size_t pos = 0;
  bool open = false;  // a statement that a `+` line may continue
  while (pos <= text.size()) {
    std::size_t end = text.find('\n', pos);
    if (end == std::string::npos) end = text.size();
    const std::string raw = text.substr(pos, end - pos);
    pos = end + 1;
    ++no;
    std::size_t first = 0;
    while (first < raw.size() && isSpace(raw[first])) ++first;
    if (first == raw.size()) {
      open = false;
      if (end == text.size()) break;
      continue;
    }
    if (raw[first] == '*') {
      if (end == text.size()) break;
      continue;
    }
    if (raw[first] == '+') {
      if (!open)
        throw Error(source + " line " + std::to_string(no) + ": a continuation line (+) follows no statement");
      for (auto& w : wordsOf(raw.substr(first + 1))) out.back().words.push_back(w);
    } else {
      out.push_back({wordsOf(raw.substr(first)), no});
      open = true;
    }
    if (end == text.size()) break;
  }
  return out;
}

// A CDL number: the whole word, finite.
double cdlNumber(const std::string& v, const std::string& where) {
  if (v.empty()) throw Error(where + ": empty value");
  char* end = nullptr;
  errno = 0;
  const double x = std::strtod(v.c_str(), &end);
  if (end != v.c_str() + v.size() || errno == ERANGE || !std::isfinite(x))
    throw Error(where + ": '" + v + "' is not a number");
  return x;
}

}  // namespace

CellNetlist convertCdlCell(const std::string& cdl_text, const std::string& full_cell_name,
                           const std::string& source) {
  if (full_cell_name.empty()) throw Error(source + ": no cell name given");
  const std::vector<Statement> st = statements(cdl_text, source);
  // The cell's .SUBCKT statement, exactly once.
  std::size_t at = st.size();
  for (std::size_t k = 0; k < st.size(); ++k) {
    const auto& w = st[k].words;
    if (w.size() >= 2 && sameNoCase(w[0], ".SUBCKT") && w[1] == full_cell_name) {
      if (at != st.size())
        throw Error(source + " lines " + std::to_string(st[at].line) + " and " +
                    std::to_string(st[k].line) + ": cell " + full_cell_name + " defined twice");
      at = k;
    }
  }
  if (at == st.size()) throw Error("cell " + full_cell_name + " not found in the CDL " + source);

  CellNetlist cell;
  cell.name = full_cell_name;
  const std::string head = source + " line " + std::to_string(st[at].line);
  for (std::size_t i = 2; i < st[at].words.size(); ++i) {
    const std::string& p = st[at].words[i];
    if (p.find('=') != std::string::npos)
      throw Error(head + ": parameter '" + p + "' on the .SUBCKT line of " + full_cell_name);
    for (const auto& q : cell.ports)
      if (q == p) throw Error(head + ": port " + p + " twice on the .SUBCKT line of " + full_cell_name);
    cell.ports.push_back(p);
  }
  if (cell.ports.empty()) throw Error(head + ": " + full_cell_name + " has no ports");

  bool ended = false;
  std::set<std::string> names;
  for (std::size_t k = at + 1; k < st.size() && !ended; ++k) {
    const auto& w = st[k].words;
    const std::string where = source + " line " + std::to_string(st[k].line) + " (" + full_cell_name + ")";
    if (sameNoCase(w[0], ".ENDS")) {
      if (w.size() > 2 || (w.size() == 2 && w[1] != full_cell_name))
        throw Error(where + ": .ENDS of another cell: '" + w[1] + "'");
      ended = true;
      continue;
    }
    if (w[0][0] != 'M' && w[0][0] != 'm')
      throw Error(where + ": '" + w[0] + "': only transistor (M) lines are converted");
    if (w.size() < 6) throw Error(where + ": device " + w[0] + " has fewer than 4 pins and a model");
    std::string model;
    if (w[5] == kCdlNfet)
      model = kNfet;
    else if (w[5] == kCdlPfetHvt)
      model = kPfetHvt;
    else
      throw Error(where + ": device " + w[0] + " has the model '" + w[5] + "', not " + kCdlNfet +
                  " or " + kCdlPfetHvt);
    const char* kept[] = {"w", "l", "sa", "sb", "sd"};
    std::string value[5];
    bool have[5] = {false, false, false, false, false};
    std::string mText;
    for (std::size_t i = 6; i < w.size(); ++i) {
      const auto eq = w[i].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == w[i].size())
        throw Error(where + ": '" + w[i] + "' of device " + w[0] + " is not key=value");
      const std::string key = w[i].substr(0, eq), v = w[i].substr(eq + 1);
      bool known = false;
      for (int q = 0; q < 5; ++q)
        if (key == kept[q]) {
          if (have[q]) throw Error(where + ": device " + w[0] + " gives " + key + " twice");
          have[q] = true;
          value[q] = v;
          known = true;
        }
      if (key == "m") {
        if (!mText.empty()) throw Error(where + ": device " + w[0] + " gives m twice");
        mText = v;
        known = true;
      }
      if (key == "mult" || key == "topography" || key == "area" || key == "perim") known = true;
      if (!known) throw Error(where + ": device " + w[0] + " has the unknown parameter '" + key + "'");
    }
    for (int q = 0; q < 5; ++q) {
      if (!have[q]) throw Error(where + ": device " + w[0] + " has no " + kept[q] + "=");
      const double x = cdlNumber(value[q], where + " device " + w[0] + " " + kept[q]);
      if (q < 2 ? !(x > 0) : x < 0)
        throw Error(where + ": device " + w[0] + " " + kept[q] + "=" + value[q] +
                    (q < 2 ? " is not > 0" : " is negative"));
    }
    int count = 1;
    if (!mText.empty()) {
      if (mText.size() > 2 || mText.find_first_not_of("0123456789") != std::string::npos ||
          std::atoi(mText.c_str()) < 1 || std::atoi(mText.c_str()) > 64)
        throw Error(where + ": device " + w[0] + " m=" + mText + " is not a whole count from 1 to 64");
      count = std::atoi(mText.c_str());
    }
    for (int n = 1; n <= count; ++n) {
      CellDevice d;
      d.cdl_name = w[0];
      d.name = "X" + w[0] + (count > 1 ? "_" + std::to_string(n) : std::string());
      d.model = model;
      d.d = w[1];
      d.g = w[2];
      d.s = w[3];
      d.b = w[4];
      for (int q = 0; q < 5; ++q) d.params.emplace_back(kept[q], value[q]);
      std::string folded = d.name;
      for (auto& c : folded) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
      if (!names.insert(folded).second)
        throw Error(where + ": device name " + d.name + " twice in " + full_cell_name);
      cell.devices.push_back(std::move(d));
    }
  }
  if (!ended) throw Error(source + ": cell " + full_cell_name + " has no .ENDS");
  if (cell.devices.empty()) throw Error(source + ": cell " + full_cell_name + " has no devices");
  return cell;
}

}  // namespace gbw::independent
