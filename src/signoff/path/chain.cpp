// The timed paths of L12 as chains of stages. See chain.h.
#include "signoff/path/chain.h"

#include <set>
#include <sstream>

#include "core/error.h"

namespace gbw::signoff::path {

ChainSpec readPortChain() {
  ChainSpec c;
  c.name = kReadPortPath;
  c.library = "hd";
  c.stages = {
      {"inv_8", "A", "Y", true, {}, {}},
      {"nor4_2", "A", "Y", true, {{"B", 0}, {"C", 0}, {"D", 0}}, {{"B", 0}, {"C", 0}, {"D", 0}}},
      {"mux2_1", "A0", "X", false, {{"A1", 0}, {"S", 0}}, {{"A1", 0}, {"S", 0}}},
      {"xor2_1", "A", "X", false, {{"B", 0}}, {{"B", 0}}},
  };
  return c;
}

std::string fullCellName(const ChainSpec& c, const ChainStage& s) {
  if (!c.cell_prefix.empty()) return c.cell_prefix + s.cell;
  return "sky130_fd_sc_" + c.library + "__" + s.cell;
}

std::string vectorText(const Ties& t) {
  if (t.empty()) return "none";
  std::string o;
  for (const auto& [pin, lvl] : t) o += (o.empty() ? "" : " ") + pin + "=" + std::to_string(lvl);
  return o;
}

Ties parseVector(const std::string& text, const std::string& what) {
  std::istringstream in(text);
  std::vector<std::string> w;
  std::string x;
  while (in >> x) w.push_back(x);
  if (w.empty()) throw Error(what + ": empty vector (write 'none' for no side input)");
  if (w.size() == 1 && w[0] == "none") return {};
  Ties t;
  std::set<std::string> seen;
  for (const auto& p : w) {
    const auto eq = p.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 2 != p.size() || (p[eq + 1] != '0' && p[eq + 1] != '1'))
      throw Error(what + ": '" + p + "' is not PIN=0 or PIN=1 (vector '" + text + "')");
    const std::string pin = p.substr(0, eq);
    if (!seen.insert(pin).second) throw Error(what + ": pin " + pin + " given twice");
    t.emplace_back(pin, p[eq + 1] - '0');
  }
  return t;
}

void applySideOption(ChainSpec& c, const std::string& option) {
  const std::string what = "--side '" + option + "'";
  std::istringstream in(option);
  std::string cell, edge;
  in >> cell >> edge;
  std::string rest;
  std::getline(in, rest);
  if (cell.empty() || edge.empty()) throw Error(what + ": write 'CELL rise|fall PIN=V ...'");
  if (edge != "rise" && edge != "fall")
    throw Error(what + ": edge '" + edge + "' is neither rise nor fall (the cell's output edge)");
  const Ties t = parseVector(rest, what);
  bool found = false;
  for (auto& s : c.stages) {
    if (s.cell != cell) continue;
    found = true;
    Ties& target = edge == "rise" ? s.side_rise : s.side_fall;
    // The same pins as the stage's default vector, in its order.
    Ties ordered;
    for (const auto& [pin, lvl] : target) {
      bool has = false;
      for (const auto& [p2, l2] : t)
        if (p2 == pin) {
          ordered.emplace_back(pin, l2);
          has = true;
        }
      if (!has) throw Error(what + ": side input " + pin + " of " + cell + " not given");
    }
    if (ordered.size() != t.size())
      throw Error(what + ": names a pin that is not a side input of " + cell + " " + s.related +
                  ">" + s.output + " (its side inputs: " + vectorText(target) + ")");
    target = ordered;
  }
  if (!found) {
    std::string cells;
    for (const auto& s : c.stages) cells += (cells.empty() ? "" : ", ") + s.cell;
    throw Error(what + ": cell " + cell + " is not on the path " + c.name + " (" + cells + ")");
  }
}

bool stageOutputRises(const ChainSpec& c, bool input_rise, int k) {
  if (k < 1 || k > static_cast<int>(c.stages.size())) throw Error("path: no stage " + std::to_string(k));
  bool e = input_rise;
  for (int i = 0; i < k; ++i)
    if (c.stages[static_cast<std::size_t>(i)].inverting) e = !e;
  return e;
}

bool inputRisesFor(const ChainSpec& c, bool output_rise) {
  if (c.stages.empty()) throw Error("path: no stages");
  return stageOutputRises(c, true, static_cast<int>(c.stages.size())) == output_rise;
}

const Ties& stageTies(const ChainSpec& c, bool input_rise, int k) {
  const ChainStage& s = c.stages.at(static_cast<std::size_t>(k - 1));
  return stageOutputRises(c, input_rise, k) ? s.side_rise : s.side_fall;
}

std::string edgeChainText(const ChainSpec& c, bool output_rise) {
  const bool in = inputRisesFor(c, output_rise);
  std::string o = std::string("input ") + (in ? "rise" : "fall") + ";";
  for (int k = 1; k <= static_cast<int>(c.stages.size()); ++k) {
    const ChainStage& s = c.stages[static_cast<std::size_t>(k - 1)];
    o += (k == 1 ? " U" : ", U") + std::to_string(k) + " " + s.cell + " " + s.related + ">" +
         s.output + " " + (stageOutputRises(c, in, k) ? "rise" : "fall");
    const Ties& t = stageTies(c, in, k);
    if (!t.empty()) o += " (" + vectorText(t) + ")";
  }
  return o;
}

std::string sideInputsText(const ChainSpec& c) {
  std::string o;
  for (std::size_t k = 0; k < c.stages.size(); ++k) {
    const ChainStage& s = c.stages[k];
    o += (k ? "; U" : "U") + std::to_string(k + 1) + " " + s.cell + " rise " + vectorText(s.side_rise) +
         " fall " + vectorText(s.side_fall);
  }
  return o;
}

std::string cellsText(const ChainSpec& c) {
  std::string o;
  for (const auto& s : c.stages) o += (o.empty() ? "" : ",") + fullCellName(c, s);
  return o;
}

std::string arcsText(const ChainSpec& c) {
  std::string o = c.name + " ";
  for (std::size_t k = 0; k < c.stages.size(); ++k)
    o += (k ? "," : "") + c.stages[k].related + ">" + c.stages[k].output;
  return o;
}

}  // namespace gbw::signoff::path
