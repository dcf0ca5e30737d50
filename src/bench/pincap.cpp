// The bench's pin-capacitance file, <run>/pincap.tsv (docs/formats.md, "Pin capacitance").
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "bench/characterize.h"
#include "core/error.h"
#include "core/text.h"

namespace gbw::bench {

void writePinCaps(const std::string& path, const std::vector<PinCap>& caps, const std::vector<std::string>& comments) {
  std::ofstream f(path);
  f << "# GuardbandWatch input pin capacitance (docs/pincap.md): per input pin P, on its arc P->output with the\n"
       "# arc's side inputs, at slew index 3 and load index 3 of the arc's grids, the charge the input source delivers\n"
       "# into P from its ramp's start to its end (0-100 %) divided by the supply, per sample (every device its draw\n"
       "# of the sample set); mean and standard deviation (n - 1) over the samples, in pF. A falling input's charge\n"
       "# is negative: its magnitude is used. capacitance = (rise + fall) / 2. side_inputs: the vector the copy of\n"
       "# that input edge held (the arc's chosen vector of the output edge it makes).\n";
  for (const auto& c : comments) f << "# " << c << '\n';
  f << "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\tside_inputs\n";
  for (const auto& c : caps) {
    if (c.side_rise.empty() || c.side_fall.empty()) throw Error("pin capacitance of " + c.pin + ": no side inputs named");
    f << c.pin << "\trise\t" << c.n << '\t' << exactNumber(c.rise_pf) << '\t' << exactNumber(c.rise_sigma_pf) << '\t'
      << exactNumber(c.slew_ns) << '\t' << exactNumber(c.load_pf) << '\t' << c.side_rise << '\n';
    f << c.pin << "\tfall\t" << c.n << '\t' << exactNumber(c.fall_pf) << '\t' << exactNumber(c.fall_sigma_pf) << '\t'
      << exactNumber(c.slew_ns) << '\t' << exactNumber(c.load_pf) << '\t' << c.side_fall << '\n';
  }
  if (!f) throw Error("cannot write " + path);
}

std::vector<PinCap> readPinCaps(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the pin capacitance " + path);
  std::vector<PinCap> out;
  std::map<std::string, std::size_t> at;
  std::set<std::pair<std::string, std::string>> seen;
  bool header = false;
  int lineno = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (l.empty() || l[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    std::vector<std::string> c;
    std::istringstream fl(l);
    for (std::string t; std::getline(fl, t, '\t');) c.push_back(t);
    if (!header) {
      if (l != "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\tside_inputs")
        throw Error(where + ": no header 'pin edge n mean_pf sigma_pf slew_ns load_pf side_inputs'");
      header = true;
      continue;
    }
    if (c.size() != 8 || c[0].empty() || (c[1] != "rise" && c[1] != "fall") || c[7].empty())
      throw Error(where + ": a row of pin, rise|fall, five numbers and the side inputs expected");
    if (!seen.insert({c[0], c[1]}).second) throw Error(where + ": pin " + c[0] + " " + c[1] + " given twice");
    if (!at.count(c[0])) {
      at[c[0]] = out.size();
      out.push_back(PinCap{});
      out.back().pin = c[0];
    }
    PinCap& p = out[at[c[0]]];
    const double n = parseNumber(c[2], where + ": n");
    if (!(n >= 2) || n != static_cast<double>(static_cast<std::size_t>(n))) throw Error(where + ": n '" + c[2] + "' is not a count of at least 2");
    if (p.n && p.n != static_cast<std::size_t>(n)) throw Error(where + ": pin " + c[0] + " has two sample counts");
    p.n = static_cast<std::size_t>(n);
    (c[1] == "rise" ? p.rise_pf : p.fall_pf) = parseNumber(c[3], where + ": mean_pf");
    (c[1] == "rise" ? p.rise_sigma_pf : p.fall_sigma_pf) = parseNumber(c[4], where + ": sigma_pf");
    p.slew_ns = parseNumber(c[5], where + ": slew_ns");
    p.load_pf = parseNumber(c[6], where + ": load_pf");
    (c[1] == "rise" ? p.side_rise : p.side_fall) = c[7];
  }
  if (!header) throw Error(path + ": no header 'pin edge n mean_pf sigma_pf slew_ns load_pf side_inputs'");
  for (const auto& p : out)
    if (!seen.count({p.pin, "rise"}) || !seen.count({p.pin, "fall"})) throw Error(path + ": pin " + p.pin + " lacks an edge");
  if (out.empty()) throw Error(path + ": no pin");
  return out;
}

}  // namespace gbw::bench
