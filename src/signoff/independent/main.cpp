// gbw-independent: the independent Monte Carlo check of the GuardbandWatch specification,
// section 7 (batch-mode ngspice, the kit's full combined library, the sample set applied through
// copies of the kit's device subcircuits, `.meas tran`). Usage: see usage() below.
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "core/error.h"
#include "signoff/independent/independent.h"

namespace {

const char* kUsage =
    "usage: gbw-independent --netlist cell.sp --cell FULLNAME --samples samples.tsv\n"
    "  --points points.tsv --model-lib PATH/sky130.lib.spice --models-fet PATH/models_fet.spice\n"
    "  --section tt --temp 25 --vdd 1.8 --related A --output X --sense positive_unate|negative_unate\n"
    "  [--tie PIN=0|1 ...] --power VPWR,VPB --ground VGND,VNB --input-threshold 0.5\n"
    "  --output-threshold 0.5 --slew-lower 0.2 --slew-upper 0.8 --derate 1.0\n"
    "  [--jobs N] [--group point|sample] [--batch K] --run-dir DIR --out independent.tsv\n"
    "  [--stop pilot|formula] [--tstop-ns T] [--kit-devices] [--ngspice PROGRAM]\n"
    "  [--bench-groups groups.tsv]\n"
    "  Every deck holds one input edge of the related pin: a rise deck and a fall deck.\n"
    "  --group point (default): per check point a rise and a fall deck of K samples each\n"
    "  (default: all samples);\n"
    "  --group sample: per K samples (default 10) a rise and a fall deck holding every point.\n"
    "  --stop pilot (default): each deck's stop time from a pilot run at z = 0 (the last output\n"
    "  crossing of its points on its input edge);\n"
    "  --stop formula: ramp start + ramp + 3 ns + 15 ns/pF x load; --tstop-ns T: T for all.\n"
    "  Time step per point and input edge: with the pilot, largest step = clamp(t / 25, 0.25 ps,\n"
    "  2 ps), t the pilot's output transition at the point on that edge, reltol 1e-5; without it\n"
    "  0.5 ps, 1e-5 (written to steps.tsv of the run folder).\n"
    "  --bench-groups: the bench's groups.tsv; after the run the largest step of every point's\n"
    "  rise deck must be smaller than, and its reltol at most, the smallest of the bench's r copies\n"
    "  behind the point, and its fall deck's those of the f copies, else the program fails naming\n"
    "  the point and edge. Without it the check is not made (said on stderr).\n";

double number(const std::string& opt, const std::string& v) {
  char* end = nullptr;
  const double x = std::strtod(v.c_str(), &end);
  if (v.empty() || end != v.c_str() + v.size())
    throw gbw::Error("option " + opt + ": '" + v + "' is not a number");
  return x;
}

std::vector<std::string> list(const std::string& v) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : v + ",") {
    if (c == ',') {
      if (!cur.empty()) out.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  return out;
}

}  // namespace

int main(int argc, char** argv) {
  using namespace gbw::independent;
  try {
    std::map<std::string, std::string> one;
    std::vector<std::string> ties;
    bool kitDevices = false;
    const std::vector<std::string> valued = {
        "--netlist", "--cell", "--samples", "--points", "--model-lib", "--models-fet",
        "--section", "--temp", "--vdd", "--related", "--output", "--sense", "--power",
        "--ground", "--input-threshold", "--output-threshold", "--slew-lower", "--slew-upper",
        "--derate", "--jobs", "--group", "--stop", "--batch", "--run-dir", "--out", "--tstop-ns", "--ngspice",
        "--bench-groups"};
    for (int i = 1; i < argc; ++i) {
      const std::string a = argv[i];
      if (a == "--help" || a == "-h") {
        std::cout << kUsage;
        return 0;
      }
      if (a == "--kit-devices") {
        kitDevices = true;
        continue;
      }
      if (i + 1 >= argc) throw gbw::Error("option " + a + " needs a value");
      const std::string v = argv[++i];
      if (a == "--tie") {
        ties.push_back(v);
        continue;
      }
      bool known = false;
      for (const auto& k : valued) known = known || k == a;
      if (!known) throw gbw::Error("unknown option '" + a + "'");
      if (!one.emplace(a, v).second) throw gbw::Error("option " + a + " given twice");
    }
    auto need = [&](const std::string& k) {
      auto it = one.find(k);
      if (it == one.end()) throw gbw::Error("missing option " + k + "\n" + kUsage);
      return it->second;
    };
    Config c;
    c.netlist = need("--netlist");
    c.cell = need("--cell");
    c.samples = need("--samples");
    c.points = need("--points");
    c.models_fet = need("--models-fet");
    c.run_dir = need("--run-dir");
    c.out = need("--out");
    auto& d = c.deck;
    d.model_lib = need("--model-lib");
    d.section = need("--section");
    d.temp_c = number("--temp", need("--temp"));
    d.vdd = number("--vdd", need("--vdd"));
    d.related = need("--related");
    d.output = need("--output");
    d.sense = parseSense(need("--sense"));
    d.power = list(need("--power"));
    d.ground = list(need("--ground"));
    d.input_threshold = number("--input-threshold", need("--input-threshold"));
    d.output_threshold = number("--output-threshold", need("--output-threshold"));
    d.slew_lower = number("--slew-lower", need("--slew-lower"));
    d.slew_upper = number("--slew-upper", need("--slew-upper"));
    d.derate = number("--derate", need("--derate"));
    d.kit_devices = kitDevices;
    for (const auto& t : ties) {
      const auto eq = t.find('=');
      if (eq == std::string::npos || eq == 0 || (t.substr(eq + 1) != "0" && t.substr(eq + 1) != "1"))
        throw gbw::Error("option --tie: '" + t + "' is not PIN=0 or PIN=1");
      d.ties.emplace_back(t.substr(0, eq), t.substr(eq + 1) == "1" ? 1 : 0);
    }
    if (one.count("--tstop-ns")) d.tstop_ns = number("--tstop-ns", one["--tstop-ns"]);
    if (one.count("--jobs")) {
      const double j = number("--jobs", one["--jobs"]);
      if (j < 1 || j != static_cast<int>(j)) throw gbw::Error("option --jobs must be a whole number >= 1");
      c.jobs = static_cast<int>(j);
    }
    if (one.count("--group")) c.grouping = parseGrouping(one["--group"]);
    if (one.count("--stop")) c.stop = parseStopRule(one["--stop"]);
    if (one.count("--batch")) {
      const double b = number("--batch", one["--batch"]);
      if (b < 1 || b != static_cast<double>(static_cast<long>(b)))
        throw gbw::Error("option --batch must be a whole number >= 1");
      c.batch = static_cast<std::size_t>(b);
    } else {
      c.batch = c.grouping == Grouping::by_point ? 0 : 10;
    }
    if (one.count("--ngspice")) c.ngspice = one["--ngspice"];
    if (one.count("--bench-groups")) {
      c.bench_groups = one["--bench-groups"];
      if (c.bench_groups.empty()) throw gbw::Error("option --bench-groups: empty path");
    }
    run(c, std::cerr);
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n";
    return 1;
  }
}
