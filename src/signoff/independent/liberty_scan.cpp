// The independent check's own reading of the shipped Liberty and its Boolean evaluator. See
// liberty_scan.h.
#include "signoff/independent/liberty_scan.h"

#include <zlib.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <set>
#include <tuple>

#include "core/error.h"

namespace gbw::independent {

// ---- Boolean expressions --------------------------------------------------------------------------

namespace {

class BoolParser {
 public:
  BoolParser(const std::string& t, const std::string& what) : t_(t), what_(what) {}

  BoolExpr::Node all() {
    BoolExpr::Node n = orExpr();
    skip();
    if (i_ != t_.size()) fail("unexpected '" + std::string(1, t_[i_]) + "'");
    return n;
  }

 private:
  const std::string& t_;
  const std::string& what_;
  std::size_t i_ = 0;

  [[noreturn]] void fail(const std::string& why) const {
    throw Error(what_ + ": cannot read the expression \"" + t_ + "\" at character " +
                std::to_string(i_ + 1) + ": " + why);
  }
  void skip() {
    while (i_ < t_.size() && (t_[i_] == ' ' || t_[i_] == '\t')) ++i_;
  }
  static bool nameChar(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
  }
  // Whether an operand starts here (for an `and` written as juxtaposition).
  bool operandStarts() {
    skip();
    return i_ < t_.size() && (nameChar(t_[i_]) || t_[i_] == '(' || t_[i_] == '!');
  }
  static BoolExpr::Node binary(char op, BoolExpr::Node a, BoolExpr::Node b) {
    BoolExpr::Node n;
    n.op = op;
    n.kids.push_back(std::move(a));
    n.kids.push_back(std::move(b));
    return n;
  }
  BoolExpr::Node orExpr() {
    BoolExpr::Node n = andExpr();
    for (;;) {
      skip();
      if (i_ < t_.size() && (t_[i_] == '|' || t_[i_] == '+')) {
        ++i_;
        n = binary('|', std::move(n), andExpr());
      } else {
        return n;
      }
    }
  }
  BoolExpr::Node andExpr() {
    BoolExpr::Node n = xorExpr();
    for (;;) {
      skip();
      if (i_ < t_.size() && (t_[i_] == '&' || t_[i_] == '*')) {
        ++i_;
        n = binary('&', std::move(n), xorExpr());
      } else if (operandStarts()) {
        n = binary('&', std::move(n), xorExpr());
      } else {
        return n;
      }
    }
  }
  BoolExpr::Node xorExpr() {
    BoolExpr::Node n = unary();
    for (;;) {
      skip();
      if (i_ < t_.size() && t_[i_] == '^') {
        ++i_;
        n = binary('^', std::move(n), unary());
      } else {
        return n;
      }
    }
  }
  BoolExpr::Node unary() {
    skip();
    if (i_ < t_.size() && t_[i_] == '!') {
      ++i_;
      BoolExpr::Node n;
      n.op = '!';
      n.kids.push_back(unary());
      return n;
    }
    BoolExpr::Node n = primary();
    for (;;) {
      skip();
      if (i_ < t_.size() && t_[i_] == '\'') {
        ++i_;
        BoolExpr::Node m;
        m.op = '!';
        m.kids.push_back(std::move(n));
        n = std::move(m);
      } else {
        return n;
      }
    }
  }
  BoolExpr::Node primary() {
    skip();
    if (i_ == t_.size()) fail("an operand is missing at the end");
    if (t_[i_] == '(') {
      ++i_;
      BoolExpr::Node n = orExpr();
      skip();
      if (i_ == t_.size() || t_[i_] != ')') fail("')' expected");
      ++i_;
      return n;
    }
    if (!nameChar(t_[i_])) fail("an operand expected, found '" + std::string(1, t_[i_]) + "'");
    const std::size_t b = i_;
    while (i_ < t_.size() && nameChar(t_[i_])) ++i_;
    BoolExpr::Node n;
    const std::string w = t_.substr(b, i_ - b);
    if (w == "0" || w == "1") {
      n.op = 'c';
      n.value = w == "1";
    } else {
      if (std::isdigit(static_cast<unsigned char>(w[0]))) fail("'" + w + "' is not a pin name or 0 or 1");
      n.op = 'v';
      n.name = w;
    }
    return n;
  }
};

bool evalNode(const BoolExpr::Node& n, const std::map<std::string, bool>& v, const std::string& text) {
  switch (n.op) {
    case 'c': return n.value;
    case 'v': {
      const auto it = v.find(n.name);
      if (it == v.end())
        throw Error("expression \"" + text + "\": no value for the pin '" + n.name + "'");
      return it->second;
    }
    case '!': return !evalNode(n.kids[0], v, text);
    case '&': return evalNode(n.kids[0], v, text) && evalNode(n.kids[1], v, text);
    case '|': return evalNode(n.kids[0], v, text) || evalNode(n.kids[1], v, text);
    case '^': return evalNode(n.kids[0], v, text) != evalNode(n.kids[1], v, text);
  }
  throw Error("expression \"" + text + "\": bad node");
}

void namesOf(const BoolExpr::Node& n, std::set<std::string>& out) {
  if (n.op == 'v') out.insert(n.name);
  for (const auto& k : n.kids) namesOf(k, out);
}

}  // namespace

BoolExpr BoolExpr::parse(const std::string& text, const std::string& what) {
  BoolExpr e;
  e.text_ = text;
  BoolParser p(e.text_, what);
  e.root_ = p.all();
  return e;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const {
  return evalNode(root_, values, text_);
}

std::vector<std::string> BoolExpr::variables() const {
  std::set<std::string> s;
  namesOf(root_, s);
  return {s.begin(), s.end()};
}

// ---- Reading the file ------------------------------------------------------------------------------

std::string readLibertyFile(const std::string& path) {
  gzFile f = gzopen(path.c_str(), "rb");
  if (!f) throw Error("cannot read the shipped Liberty '" + path + "'");
  std::string out;
  char buf[1 << 16];
  for (;;) {
    const int n = gzread(f, buf, sizeof buf);
    if (n < 0) {
      int code = 0;
      const char* msg = gzerror(f, &code);
      const std::string why = msg ? msg : "zlib error";
      gzclose(f);
      throw Error("cannot read the shipped Liberty '" + path + "': " + why);
    }
    if (n == 0) break;
    out.append(buf, static_cast<std::size_t>(n));
  }
  // A cut gzip stream reads as an early end without an error from gzread: gzclose reports it.
  const int rc = gzclose(f);
  if (rc != Z_OK && rc != Z_BUF_ERROR)
    throw Error("cannot read the shipped Liberty '" + path + "': zlib status " + std::to_string(rc));
  if (rc == Z_BUF_ERROR)
    throw Error("cannot read the shipped Liberty '" + path + "': the gzip stream is cut short");
  return out;
}

// ---- The scanner -----------------------------------------------------------------------------------

namespace {

struct Tok {
  enum Kind { word, str, punct, end } kind = end;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& s, const std::string& source) : s_(s), source_(source) {}
  const Tok& peek() {
    if (!have_) {
      buf_ = read();
      have_ = true;
    }
    return buf_;
  }
  Tok next() {
    peek();
    have_ = false;
    return buf_;
  }
  [[noreturn]] void fail(int line, const std::string& why) const {
    throw Error(source_ + " line " + std::to_string(line) + ": " + why);
  }

 private:
  const std::string& s_;
  const std::string& source_;
  std::size_t i_ = 0;
  int line_ = 1;
  bool have_ = false;
  Tok buf_;

  static bool punctChar(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
  }
  Tok read() {
    for (;;) {
      while (i_ < s_.size() && (s_[i_] == ' ' || s_[i_] == '\t' || s_[i_] == '\r' || s_[i_] == '\n')) {
        if (s_[i_] == '\n') ++line_;
        ++i_;
      }
      if (i_ + 1 < s_.size() && s_[i_] == '/' && s_[i_ + 1] == '*') {
        const int start = line_;
        const std::size_t e = s_.find("*/", i_ + 2);
        if (e == std::string::npos) fail(start, "a comment /* is not closed");
        line_ += static_cast<int>(std::count(s_.begin() + static_cast<long>(i_), s_.begin() + static_cast<long>(e), '\n'));
        i_ = e + 2;
        continue;
      }
      if (i_ < s_.size() && s_[i_] == '\\') {  // line continuation outside a string
        std::size_t k = i_ + 1;
        while (k < s_.size() && (s_[k] == ' ' || s_[k] == '\t' || s_[k] == '\r')) ++k;
        if (k < s_.size() && s_[k] == '\n') {
          i_ = k;
          continue;
        }
      }
      break;
    }
    Tok t;
    t.line = line_;
    if (i_ >= s_.size()) return t;
    const char c = s_[i_];
    if (c == '"') {
      t.kind = Tok::str;
      ++i_;
      for (;;) {
        if (i_ >= s_.size()) fail(t.line, "a string is not closed");
        const char d = s_[i_];
        if (d == '"') {
          ++i_;
          break;
        }
        if (d == '\\' && i_ + 1 < s_.size()) {
          std::size_t k = i_ + 1;
          while (k < s_.size() && (s_[k] == '\r')) ++k;
          if (k < s_.size() && s_[k] == '\n') {  // continued on the next line
            ++line_;
            i_ = k + 1;
            continue;
          }
          t.text += s_[i_ + 1];
          i_ += 2;
          continue;
        }
        if (d == '\n') ++line_;
        t.text += d;
        ++i_;
      }
      return t;
    }
    if (punctChar(c)) {
      t.kind = Tok::punct;
      t.text = std::string(1, c);
      ++i_;
      return t;
    }
    t.kind = Tok::word;
    while (i_ < s_.size()) {
      const char d = s_[i_];
      if (d == ' ' || d == '\t' || d == '\r' || d == '\n' || d == '"' || punctChar(d)) break;
      if (d == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '*') break;
      t.text += d;
      ++i_;
    }
    return t;
  }
};

struct Attr {
  std::string name;
  std::vector<std::string> values;  // a simple attribute: one value; a complex one: its arguments
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string name;
  std::vector<std::string> args;
  int line = 0;
  std::vector<Attr> attrs;
  std::vector<Group> groups;
};

// Reads the statements of a group body up to its closing brace (consumed) or, at the top, to the
// end. `into` null: read and dropped. `keep(group name, args)` says whether a nested group is kept
// (asked for the library's own groups only: nested groups of a kept group are all kept).
class Parser {
 public:
  Parser(Lexer& lx, const std::string& cell) : lx_(lx), cell_(cell) {}

  void body(Group* into, int depth, bool top) {
    for (;;) {
      Tok t = lx_.next();
      if (t.kind == Tok::end) {
        if (top) return;
        lx_.fail(t.line, "the file ends inside a group (a '}' is missing)");
      }
      if (t.kind == Tok::punct && t.text == "}") {
        if (top) lx_.fail(t.line, "a '}' closes no group");
        return;
      }
      if (t.kind == Tok::punct && t.text == ";") continue;  // a stray ';'
      if (t.kind != Tok::word) lx_.fail(t.line, "a name expected, found '" + t.text + "'");
      const Tok sep = lx_.next();
      if (sep.kind == Tok::punct && sep.text == ":") {
        Attr a;
        a.name = t.text;
        a.line = t.line;
        std::string v;
        bool any = false;
        for (;;) {
          const Tok& p = lx_.peek();
          if (p.kind == Tok::end || (p.kind == Tok::punct && (p.text == "}" || p.text == "{"))) break;
          if (any && p.line != t.line && !(p.kind == Tok::punct && p.text == ";")) break;
          const Tok q = lx_.next();
          if (q.kind == Tok::punct && q.text == ";") break;
          v += (any ? " " : "") + q.text;
          any = true;
        }
        if (!any) lx_.fail(t.line, "the attribute " + t.text + " has no value");
        a.values.push_back(v);
        if (into) into->attrs.push_back(std::move(a));
      } else if (sep.kind == Tok::punct && sep.text == "(") {
        std::vector<std::string> args;
        std::string cur;
        bool curAny = false;
        for (;;) {
          const Tok q = lx_.next();
          if (q.kind == Tok::end) lx_.fail(t.line, "'" + t.text + " (' is not closed");
          if (q.kind == Tok::punct && q.text == ")") break;
          if (q.kind == Tok::punct && q.text == ",") {
            args.push_back(cur);
            cur.clear();
            curAny = false;
            continue;
          }
          if (q.kind == Tok::punct) lx_.fail(q.line, "'" + q.text + "' inside '" + t.text + " (...)'");
          cur += (curAny ? " " : "") + q.text;
          curAny = true;
        }
        if (curAny || !args.empty()) args.push_back(cur);
        const Tok& p = lx_.peek();
        if (p.kind == Tok::punct && p.text == "{") {
          lx_.next();
          Group g;
          g.name = t.text;
          g.args = args;
          g.line = t.line;
          const bool keepIt = into && (depth > 1 || keep(g));
          body(keepIt ? &g : nullptr, depth + 1, false);
          if (keepIt) into->groups.push_back(std::move(g));
        } else {
          if (p.kind == Tok::punct && p.text == ";") lx_.next();
          if (into) {
            Attr a;
            a.name = t.text;
            a.values = args;
            a.complex = true;
            a.line = t.line;
            into->attrs.push_back(std::move(a));
          }
        }
      } else {
        lx_.fail(t.line, "':' or '(' expected after '" + t.text + "', found '" + sep.text + "'");
      }
    }
  }

 private:
  Lexer& lx_;
  const std::string& cell_;
  // At depth 1 (the library's own groups): the cell asked for and the lu_table_templates (the
  // variables of the cell's tables), nothing else.
  bool keep(const Group& g) const {
    return (g.name == "cell" && g.args.size() == 1 && g.args[0] == cell_) ||
           (g.name == "lu_table_template" && g.args.size() == 1);
  }
};

const Attr* onlyAttr(const Group& g, const std::string& name, const std::string& where,
                     const std::string& source, bool required) {
  const Attr* found = nullptr;
  for (const auto& a : g.attrs)
    if (a.name == name) {
      if (found)
        throw Error(source + " lines " + std::to_string(found->line) + " and " +
                    std::to_string(a.line) + ": " + where + " gives " + name + " twice");
      found = &a;
    }
  if (!found && required) throw Error(source + ": " + where + " has no " + name);
  return found;
}

double numberOf(const std::string& v, const std::string& what) {
  char* end = nullptr;
  errno = 0;
  const double x = std::strtod(v.c_str(), &end);
  if (v.empty() || end != v.c_str() + v.size() || errno == ERANGE || !std::isfinite(x))
    throw Error(what + ": '" + v + "' is not a number");
  return x;
}

std::string trimmed(const std::string& s) {
  const auto b = s.find_first_not_of(" \t");
  if (b == std::string::npos) return "";
  return s.substr(b, s.find_last_not_of(" \t") - b + 1);
}

}  // namespace

namespace {

// The library group of `text` with the groups Parser::keep keeps; `top.args[0]` is the library's
// name.
Group parseTop(const std::string& text, const std::string& source, const std::string& full_cell_name) {
  Lexer lx(text, source);
  // The top: library (name) { ... }.
  const Tok lib = lx.next();
  if (lib.kind != Tok::word || lib.text != "library")
    throw Error(source + " line " + std::to_string(lib.line) + ": the file does not start with a library group");
  Group top;
  Parser p(lx, full_cell_name);
  {
    const Tok open = lx.next();
    if (open.kind != Tok::punct || open.text != "(") lx.fail(open.line, "'library (' expected");
    std::string name;
    for (Tok t = lx.next(); !(t.kind == Tok::punct && t.text == ")"); t = lx.next()) {
      if (t.kind == Tok::end) lx.fail(open.line, "'library (' is not closed");
      name += t.text;
    }
    const Tok brace = lx.next();
    if (brace.kind != Tok::punct || brace.text != "{") lx.fail(brace.line, "'{' expected after library (...)");
    top.name = "library";
    top.args = {name};
    p.body(&top, 1, false);
    const Tok rest = lx.next();
    if (rest.kind != Tok::end) lx.fail(rest.line, "text after the library group's closing '}'");
  }
  return top;
}

// The cell group asked for; throws when it is missing or given twice.
const Group& cellGroup(const Group& top, const std::string& source, const std::string& full_cell_name) {
  const Group* cell = nullptr;
  for (const auto& g : top.groups)
    if (g.name == "cell") {
      if (cell)
        throw Error(source + " lines " + std::to_string(cell->line) + " and " + std::to_string(g.line) +
                    ": cell " + full_cell_name + " given twice");
      cell = &g;
    }
  if (!cell) throw Error("cell " + full_cell_name + " not found in the shipped Liberty " + source);
  return *cell;
}

// An index_1 / index_2 complex attribute of `g`, where given: its arguments.
void indexOf(const Group& g, const char* name, bool* has, std::vector<std::string>* out,
             const std::string& where, const std::string& source) {
  const Attr* a = onlyAttr(g, name, where, source, false);
  *has = a != nullptr;
  if (a) *out = a->values;
}

}  // namespace

ShippedPins scanShippedPins(const std::string& text, const std::string& source,
                            const std::string& full_cell_name) {
  const Group top = parseTop(text, source, full_cell_name);
  const Group& cell = cellGroup(top, source, full_cell_name);
  ShippedPins p;
  for (const auto& g : cell.groups) {
    if (g.name != "pin" || g.args.size() != 1) continue;
    const Attr* d = onlyAttr(g, "direction", "cell " + full_cell_name + " pin " + g.args[0], source, true);
    const std::string dir = trimmed(d->values[0]);
    if (dir == "input") p.inputs.push_back(g.args[0]);
    if (dir == "output") p.outputs.push_back(g.args[0]);
  }
  return p;
}

ShippedArc scanShippedLiberty(const std::string& text, const std::string& source,
                              const std::string& full_cell_name, const std::string& related,
                              const std::string& output) {
  const Group top = parseTop(text, source, full_cell_name);
  ShippedArc a;
  a.source = source;
  a.library = top.args[0];
  a.cell = full_cell_name;
  a.related = related;
  a.output = output;
  const std::string libWhere = "the library " + a.library;
  auto pct = [&](const char* name) {
    const Attr* x = onlyAttr(top, name, libWhere, source, true);
    const double v = numberOf(trimmed(x->values[0]), source + " line " + std::to_string(x->line) + " " + name);
    if (!(v > 0 && v < 100))
      throw Error(source + " line " + std::to_string(x->line) + ": " + name + " " + x->values[0] + " is not between 0 and 100");
    return v / 100.0;
  };
  a.thresholds.rise.input = pct("input_threshold_pct_rise");
  a.thresholds.fall.input = pct("input_threshold_pct_fall");
  a.thresholds.rise.output = pct("output_threshold_pct_rise");
  a.thresholds.fall.output = pct("output_threshold_pct_fall");
  a.thresholds.rise.slew_lower = pct("slew_lower_threshold_pct_rise");
  a.thresholds.fall.slew_lower = pct("slew_lower_threshold_pct_fall");
  a.thresholds.rise.slew_upper = pct("slew_upper_threshold_pct_rise");
  a.thresholds.fall.slew_upper = pct("slew_upper_threshold_pct_fall");
  for (const EdgeThresholds* e : {&a.thresholds.rise, &a.thresholds.fall})
    if (!(e->slew_upper > e->slew_lower))
      throw Error(source + ": " + libWhere + ": slew_upper_threshold_pct_" +
                  (e == &a.thresholds.rise ? "rise" : "fall") + " is not above the lower one");
  {
    const Attr* d = onlyAttr(top, "slew_derate_from_library", libWhere, source, true);
    a.derate = numberOf(trimmed(d->values[0]), source + " line " + std::to_string(d->line) + " slew_derate_from_library");
    if (!(a.derate > 0 && a.derate <= 1))
      throw Error(source + " line " + std::to_string(d->line) + ": slew_derate_from_library " + d->values[0] + " is not in (0, 1]");
  }
  {
    const Attr* t = onlyAttr(top, "time_unit", libWhere, source, true);
    a.time_unit = trimmed(t->values[0]);
    const auto u = a.time_unit.find_first_not_of("0123456789.");
    const std::string unit = u == std::string::npos ? "" : a.time_unit.substr(u);
    const double n = numberOf(a.time_unit.substr(0, u), source + " line " + std::to_string(t->line) + " time_unit");
    const double scale = unit == "ps" ? 1e-3 : unit == "ns" ? 1.0 : unit == "us" ? 1e3 : 0.0;
    if (scale == 0 || !(n > 0))
      throw Error(source + " line " + std::to_string(t->line) + ": time_unit '" + a.time_unit + "' is not a time in ps, ns or us");
    a.time_unit_ns = n * scale;
  }
  {
    const Attr* c = onlyAttr(top, "capacitive_load_unit", libWhere, source, true);
    const std::string where = source + " line " + std::to_string(c->line) + " capacitive_load_unit";
    if (!c->complex || c->values.size() != 2) throw Error(where + ": (number, unit) expected");
    const double n = numberOf(trimmed(c->values[0]), where);
    std::string unit = trimmed(c->values[1]);
    for (auto& ch : unit) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    const double scale = unit == "ff" ? 1e-3 : unit == "pf" ? 1.0 : 0.0;
    if (scale == 0 || !(n > 0)) throw Error(where + ": '" + c->values[1] + "' is not ff or pf");
    a.cap_unit = trimmed(c->values[0]) + "," + trimmed(c->values[1]);
    a.cap_unit_pf = n * scale;
  }

  // The templates.
  for (const auto& g : top.groups) {
    if (g.name != "lu_table_template") continue;
    ShippedTemplate t;
    t.name = g.args[0];
    t.line = g.line;
    const std::string where = libWhere + " lu_table_template " + t.name;
    if (const Attr* v = onlyAttr(g, "variable_1", where, source, false)) t.variable_1 = trimmed(v->values[0]);
    if (const Attr* v = onlyAttr(g, "variable_2", where, source, false)) t.variable_2 = trimmed(v->values[0]);
    indexOf(g, "index_1", &t.has_index_1, &t.index_1, where, source);
    indexOf(g, "index_2", &t.has_index_2, &t.index_2, where, source);
    a.templates.push_back(std::move(t));
  }

  // The cell.
  const Group* cell = &cellGroup(top, source, full_cell_name);
  const std::string cellWhere = "cell " + full_cell_name;
  const Group* out = nullptr;
  for (const auto& g : cell->groups) {
    if (g.args.size() != 1) continue;
    if (g.name == "pg_pin") {
      const Attr* t = onlyAttr(g, "pg_type", cellWhere + " pg_pin " + g.args[0], source, true);
      a.pg_pins.emplace_back(g.args[0], trimmed(t->values[0]));
    } else if (g.name == "pin") {
      const Attr* d = onlyAttr(g, "direction", cellWhere + " pin " + g.args[0], source, true);
      const std::string dir = trimmed(d->values[0]);
      if (dir == "input") a.inputs.push_back(g.args[0]);
      if (g.args[0] == output) {
        if (out) throw Error(source + ": " + cellWhere + " has the pin " + output + " twice");
        if (dir != "output")
          throw Error(source + " line " + std::to_string(g.line) + ": pin " + output + " of " +
                      full_cell_name + " has direction " + dir + ", not output");
        out = &g;
      }
    }
  }
  if (!out) throw Error(source + ": " + cellWhere + " has no pin " + output);
  const std::string outWhere = cellWhere + " pin " + output;
  {
    const Attr* f = onlyAttr(*out, "function", outWhere, source, false);
    if (!f)
      throw Error(source + " line " + std::to_string(out->line) + ": " + outWhere +
                  " has no function (the independent check chooses its side inputs from it)");
    a.function = trimmed(f->values[0]);
    const Attr* ts = onlyAttr(*out, "three_state", outWhere, source, false);
    if (ts) a.three_state = trimmed(ts->values[0]);
  }
  if (std::find(a.inputs.begin(), a.inputs.end(), related) == a.inputs.end())
    throw Error(source + ": " + related + " is not an input pin of " + full_cell_name);
  for (const auto& g : out->groups) {
    if (g.name != "timing") continue;
    const std::string where = outWhere + " timing group of line " + std::to_string(g.line);
    const Attr* rp = onlyAttr(g, "related_pin", where, source, true);
    bool mine = false;
    for (const auto& w : [&] {
           std::vector<std::string> v;
           std::string cur;
           for (char c : rp->values[0] + " ") {
             if (c == ' ' || c == '\t') {
               if (!cur.empty()) v.push_back(cur);
               cur.clear();
             } else {
               cur += c;
             }
           }
           return v;
         }())
      mine = mine || w == related;
    if (!mine) continue;
    ShippedTiming t;
    t.line = g.line;
    const Attr* ty = onlyAttr(g, "timing_type", where, source, false);
    t.timing_type = ty ? trimmed(ty->values[0]) : "combinational";
    const Attr* se = onlyAttr(g, "timing_sense", where, source, false);
    t.timing_sense = se ? trimmed(se->values[0]) : "";
    const Attr* wh = onlyAttr(g, "when", where, source, false);
    t.has_when = wh != nullptr;
    if (wh) t.when = trimmed(wh->values[0]);
    for (const auto& tg : g.groups) {
      if (tg.name != "cell_rise" && tg.name != "cell_fall" && tg.name != "rise_transition" &&
          tg.name != "fall_transition")
        continue;
      ShippedTable tb;
      tb.name = tg.name;
      tb.template_name = tg.args.size() == 1 ? trimmed(tg.args[0]) : "";
      tb.line = tg.line;
      const std::string tw = where + " " + tg.name + " of line " + std::to_string(tg.line);
      indexOf(tg, "index_1", &tb.has_index_1, &tb.index_1, tw, source);
      indexOf(tg, "index_2", &tb.has_index_2, &tb.index_2, tw, source);
      t.tables.push_back(std::move(tb));
    }
    a.timing.push_back(t);
  }
  if (a.timing.empty())
    throw Error(source + ": " + outWhere + " has no timing group of the related pin " + related);
  return a;
}

// ---- Index grids -----------------------------------------------------------------------------------

namespace {

// The numbers of an index attribute's arguments ("0.01, 0.023, ..."; several arguments are read in
// turn); throws naming `what` for no number or a text that is not a number.
std::vector<double> indexNumbers(const std::vector<std::string>& args, const std::string& what) {
  std::vector<double> out;
  for (const auto& arg : args) {
    std::string cur;
    for (const char c : arg + ",") {
      if (c == ',' || c == ' ' || c == '\t') {
        if (!cur.empty()) out.push_back(numberOf(cur, what));
        cur.clear();
      } else {
        cur += c;
      }
    }
  }
  if (out.empty()) throw Error(what + ": no values");
  return out;
}

bool sameGrid(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (std::size_t k = 0; k < a.size(); ++k)
    if (std::fabs(a[k] - b[k]) > 1e-9 * std::max(std::fabs(a[k]), std::fabs(b[k]))) return false;
  return true;
}

std::string gridText(const std::vector<double>& v) {
  std::string s;
  char b[40];
  for (double x : v) {
    std::snprintf(b, sizeof b, "%.10g", x);
    s += (s.empty() ? "" : ", ") + std::string(b);
  }
  return s;
}

}  // namespace

ShippedGrid shippedGrid(const ShippedArc& arc) {
  const std::string what = arc.source + ": " + arc.cell + " " + arc.related + "->" + arc.output;
  if (!(arc.time_unit_ns > 0) || !(arc.cap_unit_pf > 0))
    throw Error(what + ": the library's time_unit or capacitive_load_unit was not read");
  ShippedGrid grid;
  std::string firstFrom;
  int count = 0;
  for (const auto& t : arc.timing)
    for (const auto& tb : t.tables) {
      const std::string where = arc.source + " line " + std::to_string(tb.line) + ": " + arc.cell + " " +
                                arc.related + "->" + arc.output + " " + tb.name;
      const ShippedTemplate* tp = nullptr;
      for (const auto& x : arc.templates)
        if (x.name == tb.template_name) tp = &x;
      if (tb.template_name.empty()) throw Error(where + " names no lu_table_template");
      if (!tp) throw Error(where + ": the library has no lu_table_template " + tb.template_name);
      bool slewFirst = true;
      if (tp->variable_1 == "input_net_transition" && tp->variable_2 == "total_output_net_capacitance")
        slewFirst = true;
      else if (tp->variable_1 == "total_output_net_capacitance" && tp->variable_2 == "input_net_transition")
        slewFirst = false;
      else
        throw Error(where + ": its template " + tp->name + " (line " + std::to_string(tp->line) +
                    ") has variables '" + tp->variable_1 + "', '" + tp->variable_2 +
                    "', not input_net_transition and total_output_net_capacitance");
      auto index = [&](bool has, const std::vector<std::string>& own, bool tpHas,
                       const std::vector<std::string>& tpOwn, const char* name) {
        if (has) return indexNumbers(own, where + " " + name);
        if (tpHas) return indexNumbers(tpOwn, where + " " + name + " (of the template " + tp->name + ")");
        throw Error(where + ": no " + name + " in the table or its template " + tp->name);
      };
      const auto i1 = index(tb.has_index_1, tb.index_1, tp->has_index_1, tp->index_1, "index_1");
      const auto i2 = index(tb.has_index_2, tb.index_2, tp->has_index_2, tp->index_2, "index_2");
      std::vector<double> slews = slewFirst ? i1 : i2, loads = slewFirst ? i2 : i1;
      for (auto& x : slews) x *= arc.time_unit_ns;
      for (auto& x : loads) x *= arc.cap_unit_pf;
      const std::string from = tb.name + " of line " + std::to_string(tb.line) + " (template " + tp->name + ")";
      if (count == 0) {
        grid.slews_ns = slews;
        grid.loads_pf = loads;
        firstFrom = from;
      } else if (!sameGrid(grid.slews_ns, slews) || !sameGrid(grid.loads_pf, loads)) {
        throw Error(where + ": its grids (slews " + gridText(slews) + " ns; loads " + gridText(loads) +
                    " pF) differ from those of " + firstFrom + " (slews " + gridText(grid.slews_ns) +
                    " ns; loads " + gridText(grid.loads_pf) + " pF)");
      }
      ++count;
    }
  if (count == 0)
    throw Error(what + ": no cell_rise, cell_fall, rise_transition or fall_transition table in the "
                       "related pin's timing groups (the index grids are read from them)");
  grid.from = firstFrom + (count > 1 ? " and " + std::to_string(count - 1) + " other table" +
                                           (count > 2 ? "s" : "") + " with the same grids"
                                     : std::string());
  return grid;
}

// ---- Side inputs and sense -------------------------------------------------------------------------

std::string SideChoice::text() const {
  if (ties.empty()) return "-";
  std::string s;
  for (const auto& [pin, v] : ties) s += (s.empty() ? "" : " ") + pin + "=" + std::to_string(v);
  return s;
}

SideChoice chooseSideInputs(const ShippedArc& arc) {
  const std::string what = arc.source + ": " + arc.cell + " " + arc.related + "->" + arc.output;
  for (const auto& t : arc.timing)
    if (t.timing_type != "combinational")
      throw Error(what + ": the timing group of line " + std::to_string(t.line) + " has timing_type " +
                  t.timing_type + ": only combinational arcs are built in the independent check");
  std::vector<std::string> side;
  for (const auto& p : arc.inputs)
    if (p != arc.related) side.push_back(p);
  if (side.size() > 16) throw Error(what + ": " + std::to_string(side.size()) + " side inputs (at most 16)");
  auto known = [&](const BoolExpr& e, const std::string& role) {
    for (const auto& v : e.variables())
      if (std::find(arc.inputs.begin(), arc.inputs.end(), v) == arc.inputs.end())
        throw Error(what + ": the " + role + " \"" + e.text() + "\" reads '" + v +
                    "', which is not an input pin of the cell");
  };
  const BoolExpr f = BoolExpr::parse(arc.function, what + " function");
  known(f, "function");
  BoolExpr ts;
  const bool hasTs = !arc.three_state.empty();
  if (hasTs) {
    ts = BoolExpr::parse(arc.three_state, what + " three_state");
    known(ts, "three_state");
  }
  const std::size_t n = std::size_t{1} << side.size();
  auto vectorOf = [&](std::size_t k) {
    std::map<std::string, bool> v;
    for (std::size_t b = 0; b < side.size(); ++b) v[side[b]] = ((k >> (side.size() - 1 - b)) & 1u) != 0;
    return v;
  };
  auto textOf = [&](const std::map<std::string, bool>& v) {
    if (side.empty()) return std::string("(no side input)");
    std::string s;
    for (const auto& p : side) s += (s.empty() ? "" : " ") + p + "=" + (v.at(p) ? "1" : "0");
    return s;
  };
  auto sensitizes = [&](std::map<std::string, bool> v) {
    v[arc.related] = false;
    const bool f0 = f.eval(v);
    const bool off0 = hasTs && ts.eval(v);
    v[arc.related] = true;
    const bool f1 = f.eval(v);
    const bool off1 = hasTs && ts.eval(v);
    return f0 != f1 && !off0 && !off1;
  };
  std::vector<std::size_t> chosen;
  std::string when, reason;
  bool anyWhen = false, allWhen = true;
  for (const auto& t : arc.timing) {
    anyWhen = anyWhen || t.has_when;
    allWhen = allWhen && t.has_when;
  }
  if (anyWhen && !allWhen)
    throw Error(what + ": some timing groups of the related pin carry `when` and some do not");
  if (anyWhen) {
    std::string whens;
    for (const auto& t : arc.timing) {
      const BoolExpr w = BoolExpr::parse(t.when, what + " when of line " + std::to_string(t.line));
      known(w, "when");
      for (const auto& v : w.variables())
        if (v == arc.related)
          throw Error(what + ": the when \"" + t.when + "\" reads the related pin " + arc.related);
      for (std::size_t k = 0; k < n; ++k) {
        auto v = vectorOf(k);
        v[arc.related] = false;  // not read (checked above)
        if (!w.eval(v)) continue;
        if (!sensitizes(vectorOf(k)))
          throw Error(what + ": the when \"" + t.when + "\" allows " + textOf(vectorOf(k)) +
                      ", which does not sensitize " + arc.related + " (function \"" + arc.function + "\")");
        if (std::find(chosen.begin(), chosen.end(), k) == chosen.end()) chosen.push_back(k);
      }
      whens += (whens.empty() ? "" : ", ") + std::string("\"") + t.when + "\"";
      when = t.when;
    }
    if (chosen.size() > 1) {
      std::string list;
      for (auto k : chosen) list += (list.empty() ? "" : "; ") + textOf(vectorOf(k));
      throw Error(what + ": several sensitizing vectors (" + list + ", allowed by the when of " +
                  std::to_string(arc.timing.size()) + " timing group(s): " + whens +
                  "): choosing among them is not built in the independent check");
    }
    reason = "the vector the timing group's when \"" + when + "\" allows";
  } else {
    for (std::size_t k = 0; k < n; ++k)
      if (sensitizes(vectorOf(k))) chosen.push_back(k);
    if (chosen.size() > 1) {
      std::string list;
      for (auto k : chosen) list += (list.empty() ? "" : "; ") + textOf(vectorOf(k));
      throw Error(what + ": several sensitizing vectors (" + list +
                  "): the worst-vector choice is not built in the independent check");
    }
    reason = side.empty() ? "no side input"
                          : "the only vector that sensitizes " + arc.related + " in the function \"" +
                                arc.function + "\" (no when)";
  }
  if (chosen.empty())
    throw Error(what + ": no side-input vector sensitizes " + arc.related + " (function \"" +
                arc.function + "\"" + (anyWhen ? ", when \"" + when + "\"" : std::string()) + ")");
  SideChoice c;
  auto v = vectorOf(chosen[0]);
  for (const auto& p : side) c.ties.emplace_back(p, v[p] ? 1 : 0);
  v[arc.related] = true;
  c.sense = f.eval(v) ? Sense::positive_unate : Sense::negative_unate;
  c.when = anyWhen ? when : "";
  c.reason = reason;
  return c;
}

// ---- Candidate vectors, groups by sense, per-edge side inputs ----------------------------------

std::string SideVector::text() const {
  if (ties.empty()) return "none";
  std::string s;
  for (const auto& [pin, v] : ties) s += (s.empty() ? "" : " ") + pin + "=" + std::to_string(v);
  return s;
}

std::string listVectors(const std::vector<SideVector>& v) {
  std::string s;
  for (const auto& x : v) s += (s.empty() ? "" : "; ") + x.text();
  return s;
}

std::vector<std::string> sideInputsOf(const ShippedArc& arc) {
  std::vector<std::string> side;
  for (const auto& p : arc.inputs)
    if (p != arc.related) side.push_back(p);
  return side;
}

namespace {

std::string arcWhat(const ShippedArc& arc) {
  return arc.source + ": " + arc.cell + " " + arc.related + "->" + arc.output;
}

const char* senseText(Sense s) { return s == Sense::positive_unate ? "positive_unate" : "negative_unate"; }

// The function and three_state of the output, checked to read inputs of the cell only.
struct OutputLogic {
  BoolExpr f, ts;
  bool hasTs = false;
};

void checkKnown(const ShippedArc& arc, const BoolExpr& e, const std::string& role) {
  for (const auto& v : e.variables())
    if (std::find(arc.inputs.begin(), arc.inputs.end(), v) == arc.inputs.end())
      throw Error(arcWhat(arc) + ": the " + role + " \"" + e.text() + "\" reads '" + v +
                  "', which is not an input pin of the cell");
}

OutputLogic logicOf(const ShippedArc& arc) {
  OutputLogic l;
  l.f = BoolExpr::parse(arc.function, arcWhat(arc) + " function");
  checkKnown(arc, l.f, "function");
  l.hasTs = !arc.three_state.empty();
  if (l.hasTs) {
    l.ts = BoolExpr::parse(arc.three_state, arcWhat(arc) + " three_state");
    checkKnown(arc, l.ts, "three_state");
  }
  return l;
}

// 0: does not sensitize; 1: positive_unate; -1: negative_unate.
int senseUnder(const ShippedArc& arc, const OutputLogic& l, const SideVector& v) {
  std::map<std::string, bool> m;
  for (const auto& [p, x] : v.ties) m[p] = x != 0;
  m[arc.related] = false;
  const bool f0 = l.f.eval(m);
  const bool off0 = l.hasTs && l.ts.eval(m);
  m[arc.related] = true;
  const bool f1 = l.f.eval(m);
  const bool off1 = l.hasTs && l.ts.eval(m);
  if (f0 == f1 || off0 || off1) return 0;
  return f1 ? 1 : -1;
}

// Vector number k of the binary count (the first side input the most significant bit).
SideVector vectorNumber(const std::vector<std::string>& side, std::size_t k) {
  SideVector v;
  for (std::size_t b = 0; b < side.size(); ++b)
    v.ties.emplace_back(side[b], static_cast<int>((k >> (side.size() - 1 - b)) & 1u));
  return v;
}

std::size_t numberOf(const SideVector& v) {
  std::size_t k = 0;
  for (const auto& t : v.ties) k = (k << 1) | static_cast<std::size_t>(t.second);
  return k;
}

}  // namespace

SideVector parseSideVector(const ShippedArc& arc, const std::string& text, const std::string& what) {
  const std::vector<std::string> side = sideInputsOf(arc);
  std::vector<std::string> words;
  {
    std::string cur;
    for (const char c : text + " ") {
      if (c == ' ' || c == '\t') {
        if (!cur.empty()) words.push_back(cur);
        cur.clear();
      } else {
        cur += c;
      }
    }
  }
  const std::string head = what + ": the vector \"" + text + "\" of " + arc.cell + " " + arc.related +
                           "->" + arc.output + " (side inputs: " +
                           (side.empty() ? std::string("none") : [&] {
                             std::string s;
                             for (const auto& p : side) s += (s.empty() ? "" : " ") + p;
                             return s;
                           }()) + ")";
  if (words.empty()) throw Error(head + ": empty (write PIN=0 or PIN=1 per side input, or none)");
  if (words.size() == 1 && words[0] == "none") {
    if (!side.empty()) throw Error(head + ": 'none', but the arc has side inputs");
    return SideVector{};
  }
  std::map<std::string, int> got;
  for (const auto& w : words) {
    const auto eq = w.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 2 != w.size())
      throw Error(head + ": '" + w + "' is not PIN=0 or PIN=1");
    const std::string pin = w.substr(0, eq);
    const char lvl = w[eq + 1];
    if (lvl != '0' && lvl != '1') throw Error(head + ": '" + w + "': the level must be 0 or 1");
    if (pin == arc.related) throw Error(head + ": '" + pin + "' is the related pin, not a side input");
    if (std::find(side.begin(), side.end(), pin) == side.end())
      throw Error(head + ": '" + pin + "' is not an input pin of the cell");
    if (!got.emplace(pin, lvl - '0').second) throw Error(head + ": '" + pin + "' given twice");
  }
  SideVector v;
  for (const auto& p : side) {
    const auto it = got.find(p);
    if (it == got.end()) throw Error(head + ": the side input " + p + " is missing");
    v.ties.emplace_back(p, it->second);
  }
  return v;
}

bool sensitizes(const ShippedArc& arc, const SideVector& v, Sense* sense) {
  const int s = senseUnder(arc, logicOf(arc), v);
  if (s != 0 && sense) *sense = s > 0 ? Sense::positive_unate : Sense::negative_unate;
  return s != 0;
}

std::vector<SenseGroup> senseGroups(const ShippedArc& arc) {
  const std::string what = arcWhat(arc);
  if (arc.timing.empty()) throw Error(what + ": no timing group of the related pin");
  for (const auto& t : arc.timing)
    if (t.timing_type != "combinational")
      throw Error(what + ": the timing group of line " + std::to_string(t.line) + " has timing_type " +
                  t.timing_type + ": only combinational arcs are built in the independent check");
  const std::vector<std::string> side = sideInputsOf(arc);
  if (side.size() > 16) throw Error(what + ": " + std::to_string(side.size()) + " side inputs (at most 16)");
  const OutputLogic logic = logicOf(arc);
  const std::size_t n = std::size_t{1} << side.size();
  std::vector<SenseGroup> out;  // positive first
  auto groupOf = [&](Sense s) -> SenseGroup& {
    for (auto& g : out)
      if (g.sense == s) return g;
    out.push_back({});
    out.back().sense = s;
    return out.back();
  };
  std::map<int, std::set<std::size_t>> chosen;  // sense (+1/-1) -> vector numbers
  for (std::size_t gi = 0; gi < arc.timing.size(); ++gi) {
    const ShippedTiming& t = arc.timing[gi];
    const std::string where = what + " timing group of line " + std::to_string(t.line);
    int want = 0;
    if (t.timing_sense == "positive_unate") want = 1;
    else if (t.timing_sense == "negative_unate") want = -1;
    else if (!t.timing_sense.empty() || arc.timing.size() > 1)
      throw Error(where + ": timing_sense '" + t.timing_sense +
                  "': only positive_unate and negative_unate groups are built in the independent check" +
                  (t.timing_sense.empty() ? " (a pin with several groups needs each group's sense)" : ""));
    std::unique_ptr<BoolExpr> when;
    if (t.has_when) {
      when = std::make_unique<BoolExpr>(BoolExpr::parse(t.when, where + " when"));
      checkKnown(arc, *when, "when");
      for (const auto& v : when->variables())
        if (v == arc.related) throw Error(what + ": the when \"" + t.when + "\" reads the related pin " + arc.related);
    }
    int groupSense = want;
    std::vector<std::size_t> mine;
    for (std::size_t k = 0; k < n; ++k) {
      const SideVector v = vectorNumber(side, k);
      const int s = senseUnder(arc, logic, v);
      if (when) {
        std::map<std::string, bool> m;
        for (const auto& [p, x] : v.ties) m[p] = x != 0;
        m[arc.related] = false;
        if (!when->eval(m)) continue;
        if (s == 0)
          throw Error(what + ": the when \"" + t.when + "\" allows " + v.text() + ", which does not sensitize " +
                      arc.related + " (function \"" + arc.function + "\")");
        if (want != 0 && s != want)
          throw Error(what + ": the when \"" + t.when + "\" allows " + v.text() + ", under which " + arc.related +
                      " is " + (s > 0 ? "positive_unate" : "negative_unate") + ", not the group's " +
                      t.timing_sense);
      } else {
        if (s == 0 || (want != 0 && s != want)) continue;
      }
      if (groupSense == 0) groupSense = s;
      if (s != groupSense)
        throw Error(where + ": no timing_sense given and the sensitizing vectors of " + arc.related +
                    " give both senses (function \"" + arc.function + "\"): a non-unate arc is not built "
                    "in the independent check");
      mine.push_back(k);
    }
    if (mine.empty())
      throw Error(where + ": no side-input vector sensitizes " + arc.related + (want ? " as " + t.timing_sense : std::string()) +
                  " (function \"" + arc.function + "\"" + (t.has_when ? ", when \"" + t.when + "\"" : std::string()) + ")");
    SenseGroup& g = groupOf(groupSense > 0 ? Sense::positive_unate : Sense::negative_unate);
    g.groups.push_back(gi);
    if (t.has_when) g.whens += (g.whens.empty() ? "" : ", ") + std::string("\"") + t.when + "\"";
    for (auto k : mine) chosen[groupSense].insert(k);
  }
  for (auto& g : out)
    for (auto k : chosen[g.sense == Sense::positive_unate ? 1 : -1]) g.candidates.push_back(vectorNumber(side, k));
  std::stable_sort(out.begin(), out.end(), [](const SenseGroup& a, const SenseGroup& b) {
    return a.sense == Sense::positive_unate && b.sense != Sense::positive_unate;
  });
  return out;
}

std::vector<SideVector> pinCandidates(const ShippedArc& arc) {
  std::set<std::size_t> all;
  for (const auto& g : senseGroups(arc))
    for (const auto& v : g.candidates) all.insert(numberOf(v));
  const auto side = sideInputsOf(arc);
  std::vector<SideVector> out;
  for (auto k : all) out.push_back(vectorNumber(side, k));
  return out;
}

SenseGroup pickSenseGroup(const ShippedArc& arc, const std::string& sense, std::string* name) {
  const std::string what = arcWhat(arc);
  const std::vector<SenseGroup> groups = senseGroups(arc);
  const bool split = arc.timing.size() > 1;
  std::string senses;
  for (const auto& g : groups) senses += (senses.empty() ? "" : ", ") + std::string(senseText(g.sense));
  const SenseGroup* pick = nullptr;
  if (sense.empty()) {
    if (split)
      throw Error(what + ": the related pin has " + std::to_string(arc.timing.size()) + " timing groups (" +
                  senses + "): give --sense positive_unate or negative_unate");
    pick = &groups[0];
  } else {
    Sense s = Sense::positive_unate;
    try {
      s = parseSense(sense);
    } catch (const Error& e) {
      throw Error(std::string("option --sense: ") + e.what());
    }
    for (const auto& g : groups)
      if (g.sense == s) pick = &g;
    if (!pick)
      throw Error(what + ": --sense " + sense + " names no timing group of " + arc.related + " (its groups: " +
                  senses + ")");
  }
  if (name)
    *name = arc.related + ">" + arc.output +
            (split ? (pick->sense == Sense::positive_unate ? ".pos" : ".neg") : std::string());
  return *pick;
}

ArcSides chooseArcSides(const ShippedArc& arc, const std::string& sense, const std::string* side_rise,
                        const std::string* side_fall) {
  const std::string what = arcWhat(arc);
  ArcSides a;
  a.split = arc.timing.size() > 1;
  const SenseGroup pick = pickSenseGroup(arc, sense, &a.name);
  a.sense = pick.sense;
  a.candidates = pick.candidates;
  a.whens = pick.whens;
  if ((side_rise == nullptr) != (side_fall == nullptr))
    throw Error(what + ": --side-rise and --side-fall are given together or not at all");
  const std::string cands = listVectors(a.candidates);
  if (!side_rise) {
    if (a.candidates.size() > 1)
      throw Error(what + " (" + senseText(a.sense) + "): several sensitizing vectors (" + cands +
                  "): give the bench's choice of each output edge with --side-rise and --side-fall");
    a.rise = a.fall = a.candidates[0];
    a.reason = sideInputsOf(arc).empty()
                   ? "no side input"
                   : a.whens.empty() ? "the only vector that sensitizes " + arc.related + " as " + senseText(a.sense) +
                                           " in the function \"" + arc.function + "\" (no when)"
                                     : "the vector the when " + a.whens + " allows";
    return a;
  }
  const OutputLogic logic = logicOf(arc);
  for (const auto& [opt, text, into] : {std::tuple{"--side-rise", side_rise, &a.rise},
                                        std::tuple{"--side-fall", side_fall, &a.fall}}) {
    const SideVector v = parseSideVector(arc, *text, std::string("option ") + opt);
    const int s = senseUnder(arc, logic, v);
    const std::string head = std::string("option ") + opt + ": the vector " + v.text() + " of " + arc.cell + " " +
                             a.name;
    if (s == 0)
      throw Error(head + " does not sensitize " + arc.related + " (function \"" + arc.function + "\")");
    if ((s > 0) != (a.sense == Sense::positive_unate))
      throw Error(head + " sensitizes " + arc.related + " as " + (s > 0 ? "positive_unate" : "negative_unate") +
                  ", not as the group's " + senseText(a.sense));
    if (std::find(a.candidates.begin(), a.candidates.end(), v) == a.candidates.end())
      throw Error(head + " is not a candidate of the group (" + cands + (a.whens.empty() ? "" : ", when " + a.whens) +
                  ")");
    *into = v;
  }
  a.reason = a.candidates.size() == 1
                 ? "the only candidate vector, as given (--side-rise, --side-fall)"
                 : "given (--side-rise, --side-fall; the bench's choice among " + std::to_string(a.candidates.size()) +
                       " candidates: " + cands + "), each checked to sensitize " + arc.related + " as " +
                       senseText(a.sense);
  return a;
}

}  // namespace gbw::independent
