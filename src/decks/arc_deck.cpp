#include "decks/arc_deck.h"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

#include "core/error.h"
#include "decks/template.h"

namespace gbw::decks {
namespace {

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.12g", v);
  return b;
}
}  // namespace

TimeSteps singleDeckTimeSteps() {
  TimeSteps ts;
  ts.tstep_ps = 2.0;
  ts.tmax_ps = 2.0;
  ts.reltol = 1e-4;
  ts.ramp_segments = 32;
  return ts;
}

TimeSteps pilotTimeSteps() {
  TimeSteps ts;
  ts.tstep_ps = 1.0;
  ts.tmax_ps = 4.0;
  ts.reltol = 1e-4;
  ts.ramp_segments = 8;
  return ts;
}

namespace {
// PWL text of a ramp from v0 to v1 between t0 and t1 (ns), held before and after.
std::string rampPwl(double t0, double t1, double v0, double v1, const TimeSteps& ts) {
  std::string out = "0 " + num(v0) + " " + num(t0) + "n " + num(v0);
  const int pieces = (t1 - t0) * 1e3 < ts.fine_ramp_ps ? std::max(1, ts.ramp_segments) : 1;
  for (int k = 1; k <= pieces; ++k) {
    const double f = static_cast<double>(k) / pieces;
    out += " " + num(t0 + (t1 - t0) * f) + "n " + num(v0 + (v1 - v0) * f);
  }
  return out;
}
}  // namespace

std::string Copy::tag() const {
  return std::string(input_rise ? "r" : "f") + std::to_string(i) + "_" + std::to_string(j);
}

bool Copy::operator<(const Copy& o) const {
  if (i != o.i) return i < o.i;
  if (j != o.j) return j < o.j;
  return input_rise && !o.input_rise;
}

std::vector<Copy> allCopies(std::size_t n_slews, std::size_t n_loads) {
  std::vector<Copy> out;
  for (std::size_t i = 0; i < n_slews; ++i)
    for (std::size_t j = 0; j < n_loads; ++j)
      for (const bool rise : {true, false}) out.push_back(Copy{i, j, rise});
  return out;
}

Copy parseCopy(const std::string& tag) {
  const auto us = tag.find('_');
  auto digits = [](const std::string& s) {
    return !s.empty() && s.size() < 6 && std::all_of(s.begin(), s.end(), [](char c) { return c >= '0' && c <= '9'; });
  };
  if (tag.size() < 4 || (tag[0] != 'r' && tag[0] != 'f') || us == std::string::npos || !digits(tag.substr(1, us - 1)) ||
      !digits(tag.substr(us + 1)))
    throw Error("'" + tag + "' is not a copy name (r<i>_<j> or f<i>_<j>)");
  return Copy{std::stoul(tag.substr(1, us - 1)), std::stoul(tag.substr(us + 1)), tag[0] == 'r'};
}

double latestRampEndNs(const std::vector<Stimulus>& stimulus, const std::vector<Copy>& copies, double floor_ns) {
  double end = floor_ns;
  for (const auto& c : copies) {
    if (c.i >= stimulus.size()) throw Error("ramp end: copy " + c.tag() + " has no stimulus");
    end = std::max(end, c.input_rise ? stimulus[c.i].t2 : stimulus[c.i].t4);
  }
  return end;
}

double stopLevel(const Thresholds& t, bool output_rising) {
  return output_rising ? t.slew_upper_rise + 0.5 * (1.0 - t.slew_upper_rise) : 0.5 * t.slew_lower_fall;
}

std::string ArcDeck::inputVector(std::size_t i, bool rise) const {
  return std::string(rise ? "v(inr" : "v(inf") + std::to_string(i) + ")";
}
std::string ArcDeck::outputVector(std::size_t i, std::size_t j, bool rise) const {
  return std::string(rise ? "v(outr" : "v(outf") + std::to_string(i) + "_" + std::to_string(j) + ")";
}
std::string ArcDeck::instancePath(std::size_t i, std::size_t j, bool rise) const {
  return std::string(rise ? "xr" : "xf") + std::to_string(i) + "_" + std::to_string(j);
}

ArcDeck buildArcDeck(const ArcSpec& arc, const kit::Netlist& netlist, const std::string& model_lib,
                     const kit::Corner& corner, const TimeSteps& ts, const std::vector<Copy>& copies_in,
                     const DeckEnd& end, const std::string& contents) {
  if (arc.slews_ns.empty() || arc.loads_pf.empty()) throw Error("arc deck: empty index grid");
  if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
    throw Error("arc deck: timing_sense '" + arc.timing_sense + "' is not a unate combinational arc");
  if (!(ts.tmax_ps > 0) || !(ts.tstep_ps > 0) || !(ts.reltol > 0) || !(ts.reltol < 1))
    throw Error("arc deck: time-step settings out of range");
  const auto& t = arc.thr;
  if (!(t.slew_upper_rise > t.slew_lower_rise) || !(t.slew_upper_fall > t.slew_lower_fall) ||
      !(t.derate > 0))
    throw Error("arc deck: slew thresholds or derate out of order");
  std::vector<Copy> copies = copies_in.empty() ? allCopies(arc.slews_ns.size(), arc.loads_pf.size()) : copies_in;
  {
    std::set<Copy> seen;
    for (const auto& c : copies) {
      if (c.i >= arc.slews_ns.size() || c.j >= arc.loads_pf.size())
        throw Error("arc deck: copy " + c.tag() + " is outside the " + std::to_string(arc.slews_ns.size()) + "x" +
                    std::to_string(arc.loads_pf.size()) + " grid");
      if (!seen.insert(c).second) throw Error("arc deck: copy " + c.tag() + " given twice");
    }
  }
  // Every port gets a node: related pin, output, side inputs, supplies; nothing is left floating.
  std::vector<std::string> pins;
  for (const auto& p : netlist.ports) {
    if (p == arc.related_pin) {
      pins.push_back("in@{{i}}");
    } else if (p == arc.output_pin) {
      pins.push_back("out@{{i}}_{{j}}");
    } else if (std::find(arc.power_pins.begin(), arc.power_pins.end(), p) != arc.power_pins.end()) {
      pins.push_back("vsupply");
    } else if (std::find(arc.ground_pins.begin(), arc.ground_pins.end(), p) != arc.ground_pins.end()) {
      pins.push_back("0");
    } else {
      auto it = arc.side_inputs.find(p);
      if (it == arc.side_inputs.end())
        throw Error("arc deck: port '" + p + "' of " + netlist.cell + " has no value (not the related pin, output, a supply or a side input)");
      pins.push_back(it->second ? "vsupply" : "0");
    }
  }
  for (const auto& [p, v] : arc.side_inputs)
    if (std::find(netlist.ports.begin(), netlist.ports.end(), p) == netlist.ports.end())
      throw Error("arc deck: side input '" + p + "' is not a port of " + netlist.cell);
  std::string pin_text;
  for (const auto& p : pins) pin_text += (pin_text.empty() ? "" : " ") + p;

  ArcDeck deck;
  deck.copies = copies;
  const bool pos = arc.timing_sense == "positive_unate";
  // Ramp 0-100 % time per the specification, section 5: index * derate / (upper - lower).
  const double frac = t.slew_upper_rise - t.slew_lower_rise;
  const double frac_f = t.slew_upper_fall - t.slew_lower_fall;
  const double t1 = 0.05;
  for (std::size_t i = 0; i < arc.slews_ns.size(); ++i) {
    Stimulus s;
    s.ramp_ns = arc.slews_ns[i] * t.derate / frac;
    s.t1 = t1;
    s.t2 = t1 + s.ramp_ns;
    s.t3 = t1;
    s.t4 = t1 + arc.slews_ns[i] * t.derate / frac_f;
    deck.stimulus.push_back(s);
  }
  const double ramp_end = latestRampEndNs(deck.stimulus, copies, t1);
  deck.tstop_ns = end.tstop_ns > 0 ? end.tstop_ns : ramp_end + end.settle_ns;
  if (!(deck.tstop_ns > ramp_end)) throw Error("arc deck: stop time before the end of an input ramp");
  deck.autostop = end.autostop;
  deck.stop_rise = stopLevel(t, true);
  deck.stop_fall = stopLevel(t, false);

  Values v;
  v.scalars["cell"] = netlist.cell;
  v.scalars["related_pin"] = arc.related_pin;
  v.scalars["output_pin"] = arc.output_pin;
  v.scalars["timing_sense"] = arc.timing_sense;
  v.scalars["corner"] = corner.name;
  v.scalars["contents"] = contents.empty() ? std::to_string(copies.size()) + " copies" : contents;
  v.scalars["model_lib"] = model_lib;
  v.scalars["section"] = corner.section;
  v.scalars["temperature"] = num(corner.temperature_c);
  v.scalars["supply"] = num(corner.supply_v);
  v.scalars["netlist"] = netlist.spice();
  v.scalars["tstep_ps"] = num(ts.tstep_ps);
  v.scalars["tmax_ps"] = num(ts.tmax_ps);
  v.scalars["reltol"] = num(ts.reltol);
  v.scalars["tstop_ns"] = num(deck.tstop_ns);
  v.scalars["autostop"] = end.autostop ? " autostop" : "";
  v.scalars["stop_note"] =
      end.autostop ? "The run ends at the last copy's stop-level crossing (.option autostop); the stop time only bounds it."
                   : "The run goes to the stop time.";
  // Sources of the slews the copies use, each edge only where a copy uses it.
  std::set<std::pair<std::size_t, bool>> used;
  for (const auto& c : copies) used.insert({c.i, c.input_rise});
  auto& slews = v.lists["slews"];
  std::string saves;
  for (std::size_t i = 0; i < arc.slews_ns.size(); ++i) {
    const Stimulus& s = deck.stimulus[i];
    std::string lines;
    if (used.count({i, true})) {
      lines += "Vinr" + std::to_string(i) + " inr" + std::to_string(i) + " 0 PWL(" + rampPwl(s.t1, s.t2, 0.0, corner.supply_v, ts) + ")";
      saves += (saves.empty() ? "" : " ") + deck.inputVector(i, true);
    }
    if (used.count({i, false})) {
      lines += std::string(lines.empty() ? "" : "\n") + "Vinf" + std::to_string(i) + " inf" + std::to_string(i) + " 0 PWL(" +
               rampPwl(s.t3, s.t4, corner.supply_v, 0.0, ts) + ")";
      saves += (saves.empty() ? "" : " ") + deck.inputVector(i, false);
    }
    if (lines.empty()) continue;
    slews.push_back({{"i", std::to_string(i)}, {"slew_ns", num(arc.slews_ns[i])}, {"ramp_ns", num(s.ramp_ns)}, {"sources", lines}});
  }
  auto& list = v.lists["copies"];
  auto& stops = v.lists["stops"];
  for (const auto& c : copies) {
    std::string p = pin_text;
    const std::vector<std::pair<std::string, std::string>> subst = {
        {"@", c.input_rise ? "r" : "f"}, {"{{i}}", std::to_string(c.i)}, {"{{j}}", std::to_string(c.j)}};
    for (const auto& [key, val] : subst)
      for (std::size_t at; (at = p.find(key)) != std::string::npos;) p.replace(at, key.size(), val);
    list.push_back({{"tag", c.tag()}, {"pins", p}, {"load_pf", num(arc.loads_pf[c.j])}});
    saves += " " + deck.outputVector(c.i, c.j, c.input_rise);
    const bool out_rise = pos ? c.input_rise : !c.input_rise;
    if (end.autostop)
      stops.push_back({{"tag", c.tag()},
                       {"level", num((out_rise ? deck.stop_rise : deck.stop_fall) * corner.supply_v)},
                       {"direction", out_rise ? "rise" : "fall"}});
  }
  v.scalars["saves"] = saves;
  const std::string text = render(arcDeckTemplate(), v);
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) deck.lines.push_back(line);
  return deck;
}

}  // namespace gbw::decks
