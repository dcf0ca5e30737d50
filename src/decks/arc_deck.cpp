#include "decks/arc_deck.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <tuple>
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
std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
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
  return "a" + std::to_string(arc) + (input_rise ? "r" : "f") + std::to_string(i) + "_" + std::to_string(j);
}

bool Copy::operator<(const Copy& o) const {
  if (arc != o.arc) return arc < o.arc;
  if (i != o.i) return i < o.i;
  if (j != o.j) return j < o.j;
  return input_rise && !o.input_rise;
}

std::vector<Copy> allCopies(std::size_t n_slews, std::size_t n_loads, std::size_t arc) {
  std::vector<Copy> out;
  for (std::size_t i = 0; i < n_slews; ++i)
    for (std::size_t j = 0; j < n_loads; ++j)
      for (const bool rise : {true, false}) out.push_back(Copy{i, j, rise, arc});
  return out;
}

std::vector<Copy> allCopies(const std::vector<ArcSpec>& arcs) {
  std::vector<Copy> out;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const auto c = allCopies(arcs[k].slews_ns.size(), arcs[k].loads_pf.size(), k);
    out.insert(out.end(), c.begin(), c.end());
  }
  return out;
}

Copy parseCopy(const std::string& tag) {
  auto digits = [](const std::string& s) {
    return !s.empty() && s.size() < 6 && std::all_of(s.begin(), s.end(), [](char c) { return c >= '0' && c <= '9'; });
  };
  const auto edge = tag.find_first_of("rf", 1);
  const auto us = tag.find('_');
  if (tag.size() < 6 || tag[0] != 'a' || edge == std::string::npos || us == std::string::npos || us < edge ||
      !digits(tag.substr(1, edge - 1)) || !digits(tag.substr(edge + 1, us - edge - 1)) || !digits(tag.substr(us + 1)))
    throw Error("'" + tag + "' is not a copy name (a<k>r<i>_<j> or a<k>f<i>_<j>)");
  return Copy{std::stoul(tag.substr(edge + 1, us - edge - 1)), std::stoul(tag.substr(us + 1)), tag[edge] == 'r',
              std::stoul(tag.substr(1, edge - 1))};
}

bool measuresPinCap(const Copy& c) { return c.i == kPinCapSlewIndex && c.j == kPinCapLoadIndex; }
std::string pinCapSource(const Copy& c) { return "Vpin" + c.tag(); }
std::string pinCapVector(const Copy& c) { return "vpin" + c.tag() + "#branch"; }

double latestRampEndNs(const std::vector<std::vector<Stimulus>>& stimulus, const std::vector<Copy>& copies, double floor_ns) {
  double end = floor_ns;
  for (const auto& c : copies) {
    if (c.arc >= stimulus.size() || c.i >= stimulus[c.arc].size()) throw Error("ramp end: copy " + c.tag() + " has no stimulus");
    const Stimulus& s = stimulus[c.arc][c.i];
    end = std::max(end, c.input_rise ? s.t2 : s.t4);
  }
  return end;
}

double stopLevel(const Thresholds& t, bool output_rising) {
  return output_rising ? t.slew_upper_rise + 0.5 * (1.0 - t.slew_upper_rise) : 0.5 * t.slew_lower_fall;
}

std::string ArcDeck::inputNode(const Copy& c) {
  return "in" + std::string("a") + std::to_string(c.arc) + (c.input_rise ? "r" : "f") + std::to_string(c.i);
}
std::string ArcDeck::inputVector(const Copy& c) const { return "v(" + inputNode(c) + ")"; }
std::string ArcDeck::outputVector(const Copy& c) const { return "v(out" + c.tag() + ")"; }
std::string ArcDeck::instancePath(const Copy& c) const { return "x" + c.tag(); }

namespace {

bool sameThresholds(const Thresholds& a, const Thresholds& b) {
  return a.input_rise == b.input_rise && a.input_fall == b.input_fall && a.output_rise == b.output_rise &&
         a.output_fall == b.output_fall && a.slew_lower_rise == b.slew_lower_rise && a.slew_upper_rise == b.slew_upper_rise &&
         a.slew_lower_fall == b.slew_lower_fall && a.slew_upper_fall == b.slew_upper_fall && a.derate == b.derate;
}

// The pins of one arc's copies: "in@" for the related pin (the copy's input node or its sense
// node), "out@" for the output, the supplies and the side inputs.
std::vector<std::string> arcPins(const ArcSpec& arc, bool input_rise, const kit::Netlist& netlist) {
  const std::map<std::string, int>& side = arc.sideInputs(input_rise);
  std::vector<std::string> pins;
  for (const auto& p : netlist.ports) {
    if (p == arc.related_pin) {
      pins.push_back("in@");
    } else if (p == arc.output_pin) {
      pins.push_back("out@");
    } else if (std::find(arc.power_pins.begin(), arc.power_pins.end(), p) != arc.power_pins.end()) {
      pins.push_back("vsupply");
    } else if (std::find(arc.ground_pins.begin(), arc.ground_pins.end(), p) != arc.ground_pins.end()) {
      pins.push_back("0");
    } else {
      auto it = side.find(p);
      if (it == side.end())
        throw Error("arc deck: port '" + p + "' of " + netlist.cell + " has no value in arc " + arc.name() +
                    (input_rise ? "" : " (related pin falling)") + " (not the related pin, output, a supply or a side input)");
      pins.push_back(it->second ? "vsupply" : "0");
    }
  }
  if (std::find(pins.begin(), pins.end(), "in@") == pins.end() || std::find(pins.begin(), pins.end(), "out@") == pins.end())
    throw Error("arc deck: arc " + arc.name() + " names a pin that is not a port of " + netlist.cell);
  for (const auto& [p, v] : side)
    if (std::find(netlist.ports.begin(), netlist.ports.end(), p) == netlist.ports.end())
      throw Error("arc deck: side input '" + p + "' is not a port of " + netlist.cell);
  return pins;
}

}  // namespace

ArcDeck buildArcDeck(const ArcSpec& arc, const kit::Netlist& netlist, const std::string& model_lib,
                     const kit::Corner& corner, const TimeSteps& ts, const std::vector<Copy>& copies,
                     const DeckEnd& end, const std::string& contents) {
  return buildArcDeck(std::vector<ArcSpec>{arc}, netlist, model_lib, corner, ts, copies, end, contents);
}

ArcDeck buildArcDeck(const std::vector<ArcSpec>& arcs, const kit::Netlist& netlist, const std::string& model_lib,
                     const kit::Corner& corner, const TimeSteps& ts, const std::vector<Copy>& copies_in,
                     const DeckEnd& end, const std::string& contents) {
  if (arcs.empty()) throw Error("arc deck: no arc");
  for (const auto& arc : arcs) {
    if (arc.slews_ns.empty() || arc.loads_pf.empty()) throw Error("arc deck: empty index grid of arc " + arc.name());
    if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
      throw Error("arc deck: timing_sense '" + arc.timing_sense + "' of arc " + arc.name() + " is not a unate combinational arc");
    if (!sameThresholds(arc.thr, arcs[0].thr))
      throw Error("arc deck: arc " + arc.name() + " has other thresholds or derate than arc " + arcs[0].name() +
                  " (they are the library's, one per deck)");
  }
  if (!(ts.tmax_ps > 0) || !(ts.tstep_ps > 0) || !(ts.reltol > 0) || !(ts.reltol < 1))
    throw Error("arc deck: time-step settings out of range");
  const auto& t = arcs[0].thr;
  if (!(t.slew_upper_rise > t.slew_lower_rise) || !(t.slew_upper_fall > t.slew_lower_fall) ||
      !(t.derate > 0))
    throw Error("arc deck: slew thresholds or derate out of order");
  std::vector<Copy> copies = copies_in.empty() ? allCopies(arcs) : copies_in;
  {
    std::set<Copy> seen;
    for (const auto& c : copies) {
      if (c.arc >= arcs.size()) throw Error("arc deck: copy " + c.tag() + " names arc " + std::to_string(c.arc) + " of " + std::to_string(arcs.size()));
      const ArcSpec& a = arcs[c.arc];
      if (c.i >= a.slews_ns.size() || c.j >= a.loads_pf.size())
        throw Error("arc deck: copy " + c.tag() + " is outside the " + std::to_string(a.slews_ns.size()) + "x" +
                    std::to_string(a.loads_pf.size()) + " grid of arc " + a.name());
      if (!seen.insert(c).second) throw Error("arc deck: copy " + c.tag() + " given twice");
    }
  }
  // Every port gets a node: related pin, output, side inputs, supplies; nothing is left floating.
  // per arc, per input edge (0 rise, 1 fall)
  std::vector<std::array<std::vector<std::string>, 2>> pins;
  for (const auto& arc : arcs) pins.push_back({arcPins(arc, true, netlist), arcPins(arc, false, netlist)});

  ArcDeck deck;
  deck.copies = copies;
  // Ramp 0-100 % time per the specification, section 5: index * derate / (upper - lower).
  const double frac = t.slew_upper_rise - t.slew_lower_rise;
  const double frac_f = t.slew_upper_fall - t.slew_lower_fall;
  const double t1 = 0.05;
  for (const auto& arc : arcs) {
    std::vector<Stimulus> st;
    for (std::size_t i = 0; i < arc.slews_ns.size(); ++i) {
      Stimulus s;
      s.ramp_ns = arc.slews_ns[i] * t.derate / frac;
      s.t1 = t1;
      s.t2 = t1 + s.ramp_ns;
      s.t3 = t1;
      s.t4 = t1 + arc.slews_ns[i] * t.derate / frac_f;
      st.push_back(s);
    }
    deck.stimulus.push_back(st);
  }
  const double ramp_end = latestRampEndNs(deck.stimulus, copies, t1);
  deck.tstop_ns = end.tstop_ns > 0 ? end.tstop_ns : ramp_end + end.settle_ns;
  if (!(deck.tstop_ns > ramp_end)) throw Error("arc deck: stop time before the end of an input ramp");
  deck.autostop = end.autostop;
  deck.stop_rise = stopLevel(t, true);
  deck.stop_fall = stopLevel(t, false);

  Values v;
  v.scalars["cell"] = netlist.cell;
  {
    std::set<std::size_t> used;
    for (const auto& c : copies) used.insert(c.arc);
    std::string names;
    for (const std::size_t k : used)
      names += (names.empty() ? "" : ", ") + std::string("a") + std::to_string(k) + " " + arcs[k].related_pin + " -> " +
               arcs[k].output_pin + " (" + arcs[k].timing_sense + ")";
    v.scalars["arcs"] = names;
  }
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
  // Sources of the slews the copies use, per arc, each edge only where a copy uses it.
  std::set<std::tuple<std::size_t, std::size_t, bool>> used;
  for (const auto& c : copies) used.insert({c.arc, c.i, c.input_rise});
  auto& slews = v.lists["slews"];
  std::string saves;
  for (std::size_t k = 0; k < arcs.size(); ++k)
    for (std::size_t i = 0; i < arcs[k].slews_ns.size(); ++i) {
      const Stimulus& s = deck.stimulus[k][i];
      std::string lines;
      for (const bool rise : {true, false}) {
        if (!used.count({k, i, rise})) continue;
        const std::string node = ArcDeck::inputNode(Copy{i, 0, rise, k});
        lines += std::string(lines.empty() ? "" : "\n") + "V" + node + " " + node + " 0 PWL(" +
                 (rise ? rampPwl(s.t1, s.t2, 0.0, corner.supply_v, ts) : rampPwl(s.t3, s.t4, corner.supply_v, 0.0, ts)) + ")";
        saves += (saves.empty() ? "" : " ") + deck.inputVector(Copy{i, 0, rise, k});
      }
      if (lines.empty()) continue;
      slews.push_back({{"arc", "a" + std::to_string(k) + " " + arcs[k].related_pin + " -> " + arcs[k].output_pin},
                       {"i", std::to_string(i)},
                       {"slew_ns", num(arcs[k].slews_ns[i])},
                       {"ramp_ns", num(s.ramp_ns)},
                       {"sources", lines}});
    }
  auto& list = v.lists["copies"];
  auto& stops = v.lists["stops"];
  auto& senses = v.lists["senses"];
  auto& ramp_ends = v.lists["ramp_ends"];
  for (const auto& c : copies) {
    const ArcSpec& a = arcs[c.arc];
    const bool pos = a.timing_sense == "positive_unate";
    std::string p;
    for (const auto& pin : pins[c.arc][c.input_rise ? 0 : 1]) {
      std::string node = pin;
      if (pin == "in@") node = measuresPinCap(c) ? "pin" + c.tag() : ArcDeck::inputNode(c);
      else if (pin == "out@") node = "out" + c.tag();
      p += (p.empty() ? "" : " ") + node;
    }
    list.push_back({{"tag", c.tag()}, {"pins", p}, {"load_pf", num(a.loads_pf[c.j])}});
    saves += " " + deck.outputVector(c);
    if (measuresPinCap(c)) {
      senses.push_back({{"source", pinCapSource(c)}, {"from", ArcDeck::inputNode(c)}, {"to", "pin" + c.tag()}});
      saves += " i(" + lower(pinCapSource(c)) + ")";
    }
    const bool out_rise = pos ? c.input_rise : !c.input_rise;
    if (end.autostop) {
      stops.push_back({{"tag", c.tag()},
                       {"level", num((out_rise ? deck.stop_rise : deck.stop_fall) * corner.supply_v)},
                       {"direction", out_rise ? "rise" : "fall"}});
      // A pin-capacitance copy integrates its input current to the end of its ramp: a fast output
      // may cross its stop level before the ramp ends, so this measure holds autostop until then.
      if (measuresPinCap(c)) {
        const Stimulus& s = deck.stimulus[c.arc][c.i];
        ramp_ends.push_back({{"tag", c.tag()}, {"node", ArcDeck::inputNode(c)}, {"at_ns", num(c.input_rise ? s.t2 : s.t4)}});
      }
    }
  }
  v.scalars["saves"] = saves;
  const std::string text = render(arcDeckTemplate(), v);
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) deck.lines.push_back(line);
  return deck;
}

}  // namespace gbw::decks
