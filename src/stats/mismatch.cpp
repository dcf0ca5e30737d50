#include "stats/mismatch.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.h"

namespace gbw::stats {
namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  std::size_t a = 0, b = s.size();
  while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
  while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
  return s.substr(a, b - a);
}

class Parser {
 public:
  Parser(const std::string& t, Expression::Lookup lk, void* ctx, double z)
      : t_(t), lk_(lk), ctx_(ctx), z_(z) {}
  double parse() {
    const double v = expr();
    ws();
    if (p_ != t_.size()) fail("unexpected '" + t_.substr(p_) + "'");
    return v;
  }

 private:
  [[noreturn]] void fail(const std::string& why) {
    throw Error("kit expression '" + t_ + "': " + why);
  }
  void ws() {
    while (p_ < t_.size() && std::isspace(static_cast<unsigned char>(t_[p_]))) ++p_;
  }
  bool eat(char c) {
    ws();
    if (p_ < t_.size() && t_[p_] == c) {
      ++p_;
      return true;
    }
    return false;
  }
  double expr() {
    double v = term();
    while (true) {
      if (eat('+')) v += term();
      else if (eat('-')) v -= term();
      else return v;
    }
  }
  double term() {
    double v = factor();
    while (true) {
      ws();
      if (p_ + 1 < t_.size() && t_[p_] == '*' && t_[p_ + 1] == '*') fail("'**' is not supported");
      if (eat('*')) v *= factor();
      else if (eat('/')) {
        const double d = factor();
        if (d == 0) fail("division by zero");
        v /= d;
      } else return v;
    }
  }
  double factor() {
    ws();
    if (eat('-')) return -factor();
    if (eat('+')) return factor();
    if (eat('(')) {
      const double v = expr();
      if (!eat(')')) fail("missing ')'");
      return v;
    }
    if (eat('{')) {
      const double v = expr();
      if (!eat('}')) fail("missing '}'");
      return v;
    }
    ws();
    if (p_ >= t_.size()) fail("unexpected end");
    const char c = t_[p_];
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') return number();
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      std::size_t b = p_;
      while (p_ < t_.size() && (std::isalnum(static_cast<unsigned char>(t_[p_])) || t_[p_] == '_')) ++p_;
      const std::string name = t_.substr(b, p_ - b);
      if (eat('(')) {
        std::vector<double> args;
        if (!eat(')')) {
          do args.push_back(expr());
          while (eat(','));
          if (!eat(')')) fail("missing ')' after arguments of " + name);
        }
        const std::string f = lower(name);
        if (f == "sqrt" && args.size() == 1) {
          if (args[0] < 0) fail("sqrt of a negative value");
          return std::sqrt(args[0]);
        }
        if (f == "agauss" && args.size() == 3) {
          if (args[2] == 0) fail("agauss with sigma count 0");
          return args[0] + args[1] / args[2] * z_;
        }
        fail("unknown function " + name + " with " + std::to_string(args.size()) + " arguments");
      }
      return lk_(name, ctx_);
    }
    fail(std::string("unexpected '") + c + "'");
  }
  double number() {
    std::size_t used = 0;
    double v = 0;
    try {
      v = std::stod(t_.substr(p_), &used);
    } catch (const std::exception&) {
      fail("bad number");
    }
    p_ += used;
    // SPICE scale suffixes
    std::size_t b = p_;
    while (p_ < t_.size() && std::isalpha(static_cast<unsigned char>(t_[p_]))) ++p_;
    const std::string suf = lower(t_.substr(b, p_ - b));
    if (suf.empty()) return v;
    if (suf.rfind("meg", 0) == 0) return v * 1e6;
    switch (suf[0]) {
      case 't': return v * 1e12;
      case 'g': return v * 1e9;
      case 'k': return v * 1e3;
      case 'm': return v * 1e-3;
      case 'u': return v * 1e-6;
      case 'n': return v * 1e-9;
      case 'p': return v * 1e-12;
      case 'f': return v * 1e-15;
      default: fail("unknown scale suffix '" + suf + "'");
    }
  }
  const std::string& t_;
  Expression::Lookup lk_;
  void* ctx_;
  double z_;
  std::size_t p_ = 0;
};

// Joins a SPICE file's continuation lines ("+ ...") to their statements and drops comments.
std::vector<std::string> statements(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the kit's model file " + path);
  std::vector<std::string> out;
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto semi = line.find(';');
    if (semi != std::string::npos) line = line.substr(0, semi);
    const std::string t = trim(line);
    if (t.empty() || t[0] == '*') continue;
    if (t[0] == '+') {
      if (!out.empty()) out.back() += " " + t.substr(1);
      continue;
    }
    out.push_back(t);
  }
  return out;
}

// Splits "a = 1 b = {x*y} c = 2" into assignments. Anything it cannot split ends the list and
// is kept under the name "" so that a name needing it fails loudly.
std::vector<std::pair<std::string, std::string>> assignments(const std::string& s) {
  std::vector<std::pair<std::string, std::string>> out;
  std::size_t p = 0;
  auto ws = [&] {
    while (p < s.size() && std::isspace(static_cast<unsigned char>(s[p]))) ++p;
  };
  while (true) {
    ws();
    if (p >= s.size()) break;
    std::size_t b = p;
    while (p < s.size() && (std::isalnum(static_cast<unsigned char>(s[p])) || s[p] == '_')) ++p;
    const std::string name = s.substr(b, p - b);
    ws();
    if (name.empty() || p >= s.size() || s[p] != '=') {
      out.emplace_back("", s.substr(b));
      break;
    }
    ++p;
    ws();
    std::string value;
    if (p < s.size() && s[p] == '{') {
      int depth = 0;
      std::size_t v0 = p;
      for (; p < s.size(); ++p) {
        if (s[p] == '{') ++depth;
        if (s[p] == '}' && --depth == 0) {
          ++p;
          break;
        }
      }
      value = s.substr(v0, p - v0);
      // A definition with text after its braces ("{..} + x*AGAUSS(..)") is not a plain value.
      std::size_t q = p;
      while (q < s.size() && std::isspace(static_cast<unsigned char>(s[q]))) ++q;
      if (q < s.size() && (s[q] == '+' || s[q] == '-' || s[q] == '*')) {
        out.emplace_back(name, "!unsupported: " + s.substr(b));
        break;
      }
    } else {
      std::size_t v0 = p;
      while (p < s.size() && !std::isspace(static_cast<unsigned char>(s[p]))) ++p;
      value = s.substr(v0, p - v0);
    }
    out.emplace_back(name, value);
  }
  return out;
}

std::string dirOf(const std::string& p) {
  const auto s = p.rfind('/');
  return s == std::string::npos ? "." : p.substr(0, s);
}

struct EvalCtx {
  const std::map<std::string, std::string>* locals;   // lower-case name -> text
  const std::map<std::string, std::string>* globals;  // lower-case name -> text
  double z;
  std::set<std::string>* active;
  std::map<std::string, double> memo;
};

double lookupName(const std::string& name, void* p) {
  auto* c = static_cast<EvalCtx*>(p);
  const std::string n = lower(name);
  auto m = c->memo.find(n);
  if (m != c->memo.end()) return m->second;
  const std::string* text = nullptr;
  auto it = c->locals->find(n);
  if (it != c->locals->end()) text = &it->second;
  else if ((it = c->globals->find(n)) != c->globals->end()) text = &it->second;
  if (!text) throw Error("kit parameter '" + name + "' is not defined in the loaded section");
  if (text->rfind("!unsupported", 0) == 0)
    throw Error("kit parameter '" + name + "' has a definition this reader does not evaluate: " + text->substr(14));
  if (!c->active->insert(n).second) throw Error("kit parameter '" + name + "' is defined in terms of itself");
  const double v = Expression::evaluate(*text, lookupName, p, c->z);
  c->active->erase(n);
  c->memo[n] = v;
  return v;
}

}  // namespace

double Expression::evaluate(const std::string& text, Lookup lookup, void* ctx, double z) {
  Parser p(text, lookup, ctx, z);
  return p.parse();
}

MismatchModel MismatchModel::load(const std::string& combined_lib, const std::string& section) {
  MismatchModel m;
  m.section_ = section;
  const std::string base = dirOf(combined_lib);
  // The section's own .param lines and its includes, in order.
  bool in = false, found = false;
  std::vector<std::string> includes;
  for (const auto& st : statements(combined_lib)) {
    const std::string l = lower(st);
    if (l.rfind(".lib ", 0) == 0 && trim(l.substr(5)) == lower(section)) {
      in = found = true;
      continue;
    }
    if (!in) continue;
    if (l.rfind(".endl", 0) == 0) break;
    if (l.rfind(".param", 0) == 0) {
      for (auto& [k, v] : assignments(st.substr(6))) m.globals_[lower(k)] = v;
    } else if (l.rfind(".include", 0) == 0) {
      std::string f = trim(st.substr(8));
      if (!f.empty() && (f[0] == '"' || f[0] == '\'')) f = f.substr(1, f.size() - 2);
      includes.push_back(f[0] == '/' ? f : base + "/" + f);
    }
  }
  if (!found) throw Error("section '" + section + "' not found in " + combined_lib);
  std::string fet_file;
  for (const auto& f : includes) {
    const std::string name = f.substr(f.rfind('/') + 1);
    if (name.rfind("parameters_", 0) == 0 || name == "models_global.spice") {
      for (const auto& st : statements(f)) {
        if (lower(st).rfind(".param", 0) != 0) continue;
        for (auto& [k, v] : assignments(st.substr(6))) m.globals_[lower(k)] = v;
      }
    }
    if (name == "models_fet.spice") fet_file = f;
  }
  if (fet_file.empty()) throw Error("section '" + section + "' of " + combined_lib + " includes no models_fet.spice");
  // Device subcircuits: their .param block and the delvto of their M line.
  const auto sts = statements(fet_file);
  for (std::size_t i = 0; i < sts.size(); ++i) {
    const std::string l = lower(sts[i]);
    if (l.rfind(".subckt", 0) != 0) continue;
    std::istringstream f(sts[i]);
    std::string kw, name;
    f >> kw >> name;
    name = lower(name);
    if (name != "sky130_fd_pr__nfet_01v8" && name != "sky130_fd_pr__pfet_01v8_hvt") continue;
    Subckt sc;
    // subckt-line defaults (mult=1)
    {
      std::string rest;
      std::getline(f, rest);
      std::size_t eq = rest.find('=');
      if (eq != std::string::npos) {
        std::size_t b = eq;
        while (b > 0 && std::isspace(static_cast<unsigned char>(rest[b - 1]))) --b;
        while (b > 0 && (std::isalnum(static_cast<unsigned char>(rest[b - 1])) || rest[b - 1] == '_')) --b;
        for (auto& [k, v] : assignments(rest.substr(b)))
          if (!k.empty()) sc.params.emplace_back(lower(k), v);
      }
    }
    for (std::size_t j = i + 1; j < sts.size(); ++j) {
      const std::string lj = lower(sts[j]);
      if (lj.rfind(".ends", 0) == 0) break;
      if (lj.rfind(".param", 0) == 0) {
        for (auto& [k, v] : assignments(sts[j].substr(6))) sc.params.emplace_back(lower(k), v);
      } else if (lj[0] == 'm') {
        const auto p = lj.find("delvto");
        if (p == std::string::npos) throw Error("no delvto on the device line of " + name + " in " + fet_file);
        for (auto& [k, v] : assignments(sts[j].substr(p))) {
          if (lower(k) == "delvto") sc.delvto = v;
          break;
        }
        break;
      }
    }
    if (sc.delvto.empty()) throw Error("no delvto expression found for " + name + " in " + fet_file);
    m.subckts_[name] = sc;
  }
  for (const char* want : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"})
    if (!m.subckts_.count(want)) throw Error(std::string("device subcircuit ") + want + " not found in " + fet_file);
  return m;
}

double MismatchModel::delvto(const std::string& model, double w, double l, double z) const {
  auto it = subckts_.find(lower(model));
  if (it == subckts_.end()) throw Error("no mismatch expression for device model '" + model + "'");
  std::map<std::string, std::string> locals;
  for (const auto& [k, v] : it->second.params) locals[k] = v;
  char b[64];
  std::snprintf(b, sizeof b, "%.17g", w);
  locals["w"] = b;
  std::snprintf(b, sizeof b, "%.17g", l);
  locals["l"] = b;
  locals["mult"] = "1";
  std::map<std::string, std::string> globals = globals_;
  globals["mc_mm_switch"] = "1";  // the mismatch term switched on; its draw is z
  std::set<std::string> active;
  EvalCtx ctx{&locals, &globals, z, &active, {}};
  return Expression::evaluate(it->second.delvto, lookupName, &ctx, z);
}

double MismatchModel::coefficient(const std::string& model, double w, double l) const {
  return delvto(model, w, l, 1.0) - delvto(model, w, l, 0.0);
}

}  // namespace gbw::stats
