#include "cdl_convert.h"

#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace gbw::independent::test {

std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) throw std::runtime_error("PDK_ROOT is not set: the kit is needed for this test");
  return p;
}

std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

void writeText(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

Converted convertCdlCell(const std::string& cdl_text, const std::string& cell) {
  std::istringstream in(cdl_text);
  std::string line;
  std::vector<std::string> logical;
  bool inside = false, done = false;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!inside) {
      std::istringstream t(line);
      std::string a, b;
      t >> a >> b;
      if ((a == ".SUBCKT" || a == ".subckt") && b == cell) {
        inside = true;
        logical.push_back(line);
      }
      continue;
    }
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      logical.back() += " " + line.substr(1);
      continue;
    }
    logical.push_back(line);
    if (line.rfind(".ENDS", 0) == 0 || line.rfind(".ends", 0) == 0) {
      done = true;
      break;
    }
  }
  if (!done) throw std::runtime_error("cell " + cell + " not found (with .ENDS) in the CDL");
  const std::map<std::string, std::string> models = {
      {"nfet_01v8", "sky130_fd_pr__nfet_01v8"},
      {"pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt"},
      {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8"},
      {"sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt"}};
  Converted c;
  std::ostringstream o;
  for (const auto& l : logical) {
    std::istringstream t(l);
    std::vector<std::string> tok;
    std::string x;
    while (t >> x) tok.push_back(x);
    if (tok.empty()) continue;
    if (tok[0] == ".SUBCKT" || tok[0] == ".subckt") {
      o << ".subckt";
      for (std::size_t i = 1; i < tok.size(); ++i) o << " " << tok[i];
      o << "\n";
    } else if (tok[0] == ".ENDS" || tok[0] == ".ends") {
      o << ".ends\n";
    } else if (tok[0][0] == 'M' || tok[0][0] == 'm') {
      if (tok.size() < 6) throw std::runtime_error("short device line: " + l);
      const auto m = models.find(tok[5]);
      if (m == models.end()) throw std::runtime_error("unknown device model in: " + l);
      std::map<std::string, std::string> kv;
      for (std::size_t i = 6; i < tok.size(); ++i) {
        const auto eq = tok[i].find('=');
        if (eq == std::string::npos) throw std::runtime_error("bad parameter in: " + l);
        kv[tok[i].substr(0, eq)] = tok[i].substr(eq + 1);
      }
      for (const char* k : {"m", "w", "l", "sa", "sb", "sd"})
        if (!kv.count(k)) throw std::runtime_error(std::string("no ") + k + "= in: " + l);
      const int mult = std::stoi(kv["m"]);
      for (int k = 1; k <= mult; ++k) {
        const std::string name = "X" + tok[0] + (mult > 1 ? "_" + std::to_string(k) : "");
        c.devices.push_back(name);
        o << name << " " << tok[1] << " " << tok[2] << " " << tok[3] << " " << tok[4] << " "
          << m->second << " w=" << kv["w"] << " l=" << kv["l"] << " sa=" << kv["sa"]
          << " sb=" << kv["sb"] << " sd=" << kv["sd"] << "\n";
      }
    } else {
      throw std::runtime_error("unexpected CDL line: " + l);
    }
  }
  c.text = o.str();
  return c;
}

}  // namespace gbw::independent::test
