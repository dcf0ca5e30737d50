#include "decks/arc_deck.h"

#include <algorithm>
#include <cstdio>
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

std::string lowerName(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

TimeSteps benchTimeSteps() { return TimeSteps{}; }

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
                     const kit::Corner& corner, const TimeSteps& ts, double settle_ns) {
  if (arc.slews_ns.empty() || arc.loads_pf.empty()) throw Error("arc deck: empty index grid");
  if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
    throw Error("arc deck: timing_sense '" + arc.timing_sense + "' is not a unate combinational arc");
  const auto& t = arc.thr;
  if (!(t.slew_upper_rise > t.slew_lower_rise) || !(t.slew_upper_fall > t.slew_lower_fall) ||
      !(t.derate > 0))
    throw Error("arc deck: slew thresholds or derate out of order");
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
  // Ramp 0-100 % time per the specification, section 5: index * derate / (upper - lower).
  // The first edge rises the input (v_start = 0), the second brings it back.
  const double frac = t.slew_upper_rise - t.slew_lower_rise;
  const double frac_f = t.slew_upper_fall - t.slew_lower_fall;
  double ramp_max = 0;
  for (double s : arc.slews_ns) ramp_max = std::max(ramp_max, s * t.derate / std::min(frac, frac_f));
  const double t1 = 0.05;
  deck.tstop_ns = t1 + ramp_max + settle_ns;

  Values v;
  v.scalars["cell"] = netlist.cell;
  v.scalars["related_pin"] = arc.related_pin;
  v.scalars["output_pin"] = arc.output_pin;
  v.scalars["timing_sense"] = arc.timing_sense;
  v.scalars["corner"] = corner.name;
  v.scalars["model_lib"] = model_lib;
  v.scalars["section"] = corner.section;
  v.scalars["temperature"] = num(corner.temperature_c);
  v.scalars["supply"] = num(corner.supply_v);
  v.scalars["netlist"] = netlist.spice();
  v.scalars["tstep_ps"] = num(ts.tstep_ps);
  v.scalars["tmax_ps"] = num(ts.tmax_ps);
  v.scalars["reltol"] = num(ts.reltol);
  v.scalars["tstop_ns"] = num(deck.tstop_ns);
  auto& slews = v.lists["slews"];
  std::string saves;
  for (std::size_t i = 0; i < arc.slews_ns.size(); ++i) {
    Stimulus s;
    s.ramp_ns = arc.slews_ns[i] * t.derate / frac;
    const double ramp_fall = arc.slews_ns[i] * t.derate / frac_f;
    s.t1 = t1;
    s.t2 = t1 + s.ramp_ns;
    s.t3 = t1;
    s.t4 = t1 + ramp_fall;
    deck.stimulus.push_back(s);
    slews.push_back({{"i", std::to_string(i)},
                     {"slew_ns", num(arc.slews_ns[i])},
                     {"ramp_ns", num(s.ramp_ns)},
                     {"rise_pwl", rampPwl(s.t1, s.t2, 0.0, corner.supply_v, ts)},
                     {"fall_pwl", rampPwl(s.t3, s.t4, corner.supply_v, 0.0, ts)}});
    saves += (saves.empty() ? "" : " ") + deck.inputVector(i, true) + " " + deck.inputVector(i, false);
  }
  auto& points = v.lists["points"];
  for (std::size_t i = 0; i < arc.slews_ns.size(); ++i)
    for (std::size_t j = 0; j < arc.loads_pf.size(); ++j) {
      std::map<std::string, std::string> entry = {{"i", std::to_string(i)}, {"j", std::to_string(j)}, {"load_pf", num(arc.loads_pf[j])}};
      for (const bool rise : {true, false}) {
        std::string p = pin_text;
        const std::vector<std::pair<std::string, std::string>> subst = {
            {"@", rise ? "r" : "f"}, {"{{i}}", std::to_string(i)}, {"{{j}}", std::to_string(j)}};
        for (const auto& [key, val] : subst)
          for (std::size_t at; (at = p.find(key)) != std::string::npos;) p.replace(at, key.size(), val);
        entry[rise ? "pins_r" : "pins_f"] = p;
        saves += " " + deck.outputVector(i, j, rise);
      }
      points.push_back(entry);
    }
  v.scalars["saves"] = saves;
  const std::string text = render(arcDeckTemplate(), v);
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) deck.lines.push_back(line);
  (void)lowerName;
  return deck;
}

}  // namespace gbw::decks
