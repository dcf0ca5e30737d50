// gbw-independent: the independent Monte Carlo check of the GuardbandWatch specification,
// section 7 (batch-mode ngspice, the kit's full combined library, the sample set applied through
// copies of the kit's device subcircuits, `.meas tran`). Its command line is the one of docs/formats.md,
// "The independent check's command line", parsed with CLI11; `--help`
// prints it. With --pin-cap it measures input pin capacitance instead (pin_cap.h; docs/formats.md,
// "The independent pin-capacitance command line"; `--pin-cap --help` prints that command line).
#include <CLI/CLI.hpp>

#include <cerrno>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <string>

#include "core/error.h"
#include "signoff/independent/independent.h"
#include "signoff/independent/kit_files.h"
#include "signoff/independent/pin_cap.h"
#include "signoff/independent/vectors.h"

namespace {

// A whole number from lo to hi that is the whole of `v`; else gbw::Error naming the option.
long wholeNumber(const std::string& opt, const std::string& v, long lo, long hi) {
  char* end = nullptr;
  errno = 0;
  const long x = std::strtol(v.c_str(), &end, 10);
  if (v.empty() || end != v.c_str() + v.size() || errno == ERANGE || x < lo || x > hi)
    throw gbw::Error("option " + opt + ": '" + v + "' is not a whole number from " +
                     std::to_string(lo) + " to " + std::to_string(hi));
  return x;
}

double positiveNumber(const std::string& opt, const std::string& v) {
  char* end = nullptr;
  errno = 0;
  const double x = std::strtod(v.c_str(), &end);
  if (v.empty() || end != v.c_str() + v.size() || errno == ERANGE || !(x > 0) || x > 1e6)
    throw gbw::Error("option " + opt + ": '" + v + "' is not a number > 0");
  return x;
}

// `v` is one of `allowed`; else gbw::Error naming the option.
void oneOf(const std::string& opt, const std::string& v, std::initializer_list<const char*> allowed) {
  std::string list;
  for (const char* a : allowed) {
    if (v == a) return;
    list += (list.empty() ? "" : ", ") + std::string(a);
  }
  throw gbw::Error("option " + opt + ": '" + v + "' is not one of " + list);
}

void notEmpty(const std::string& opt, const std::string& v) {
  if (v.empty()) throw gbw::Error("option " + opt + ": empty value");
}

// The kit's root: --pdk-root when given, else $PDK_ROOT.
std::string kitRoot(const CLI::App& app, const std::string& given) {
  if (app.count("--pdk-root")) {
    notEmpty("--pdk-root", given);
    return given;
  }
  const char* env = std::getenv("PDK_ROOT");
  const std::string root = env ? env : "";
  if (root.empty()) throw gbw::Error("the kit is found through $PDK_ROOT or --pdk-root: neither is set");
  return root;
}

// The pin-capacitance mode (docs/formats.md, "The independent pin-capacitance command line"):
// its own options, parsed apart from the delay check's.
int pinCapMain(int argc, char** argv) {
  using namespace gbw::independent;
  CLI::App app{
      "gbw-independent --pin-cap: the independent measurement of input pin capacitance (the\n"
      "GuardbandWatch specification, sections 5 and 7, L11). For each input pin P it converts the\n"
      "cell from the kit's CDL itself, chooses the side inputs of the arc P->output from the shipped\n"
      "function, reads the shipped grids of that arc and runs batch ngspice (ngspice -b) on the\n"
      "sample set: P driven through a zero-volt source by the characterization's ideal ramp at slew\n"
      "index 3, the output loaded by load index 3; C = |Q| / supply, Q the source's charge from the\n"
      "ramp's start to its end (.meas tran INTEG), per sample and input edge; mean and sigma in pF.\n"
      "Exit status 0 only when every value was measured.",
      "gbw-independent --pin-cap"};
  app.set_help_flag("-h,--help", "print this help and exit");
  app.get_formatter()->column_width(30);
  PinCapConfig c;
  bool mode = false;
  std::string jobs = "1", batch, pins;
  app.add_flag("--pin-cap", mode, "the pin-capacitance mode (this command line)")->required();
  app.add_option("--library", c.library, "cell library: hd or hdll")->required()->type_name("LIB");
  app.add_option("--cell", c.cell, "cell, e.g. or4_2 (or sky130_fd_sc_<lib>__or4_2)")->required()->type_name("CELL");
  app.add_option("--corner", c.corner, "corner: tt (tt, 25 C, 1.80 V), ss (ss, -40 C, 1.44 V), ff (ff, 100 C, 1.95 V)")
      ->required()
      ->type_name("CORNER");
  app.add_option("--samples", c.samples, "the bench's sample set (samples.tsv of its run folder)")
      ->required()
      ->type_name("FILE");
  app.add_option("--run-dir", c.run_dir, "folder for the decks and ngspice's output")->required()->type_name("DIR");
  app.add_option("--out", c.out, "the results (independent_pincap.tsv)")->required()->type_name("FILE");
  app.add_option("--pins", pins, "input pins measured, comma-separated (default: every input pin of the cell)")
      ->type_name("P,Q,...");
  app.add_option("--output", c.output, "output pin of the arcs P->output (default: the cell's only output pin)")
      ->type_name("PIN");
  app.add_option("--jobs", jobs, "parallel ngspice runs (default 1)")->type_name("N");
  app.add_option("--batch", batch, "samples per deck (default: all); one deck per pin and batch")->type_name("K");
  app.add_option("--pdk-root", c.pdk_root, "the kit's root (default: $PDK_ROOT)")->type_name("DIR");
  app.add_option("--cdl", c.cdl, "this CDL instead of the kit's (tests)")->type_name("FILE");
  app.add_option("--liberty", c.liberty, "this Liberty (.lib or .lib.gz) instead of the kit's shipped one (tests)")
      ->type_name("FILE");
  app.add_option("--ngspice", c.ngspice, "the ngspice program (default: ngspice)")->type_name("PROGRAM");
  app.add_flag("--kit-devices", c.kit_devices,
               "test setting: the kit's own device subcircuits, no mismatch (z ignored)");
  app.add_option("--pin-side", c.pin_sides,
                 "\"PIN rise|fall VECTOR\" (repeatable): the side inputs of pin PIN on that input "
                 "edge, e.g. \"S rise A0=0 A1=1\"; default: the pin's only sensitizing vector")
      ->type_name("TEXT");
  {
    std::ostringstream f;
    f << "Grid point: slew index " << kPinCapSlewIndex << ", load index " << kPinCapLoadIndex
      << " of the shipped grids of each arc. Time step: largest step = clamp(shortest ramp / "
      << kPinCapStepsPerRamp << ", " << kPinCapStepMinPs << " ps, " << kPinCapStepMaxPs
      << " ps), reltol " << kPinCapReltol << ".";
    app.footer(f.str());
  }
  try {
    app.parse(argc, argv);
  } catch (const CLI::CallForHelp& e) {
    return app.exit(e);
  } catch (const CLI::ParseError& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n(gbw-independent --pin-cap --help lists the options)\n";
    return 2;
  }
  try {
    oneOf("--library", c.library, {"hd", "hdll"});
    oneOf("--corner", c.corner, {"tt", "ss", "ff"});
    try {
      fullCellName(c.library, c.cell);
    } catch (const gbw::Error& e) {
      throw gbw::Error(std::string("option --cell: ") + e.what());
    }
    for (const auto& [opt, v] : {std::pair<const char*, const std::string*>{"--samples", &c.samples},
                                 {"--run-dir", &c.run_dir},
                                 {"--out", &c.out},
                                 {"--ngspice", &c.ngspice}})
      notEmpty(opt, *v);
    if (app.count("--output")) notEmpty("--output", c.output);
    if (app.count("--pins")) {
      notEmpty("--pins", pins);
      std::string cur;
      for (const char ch : pins + ",") {
        if (ch == ',') {
          if (cur.empty()) throw gbw::Error("option --pins: '" + pins + "' holds an empty pin name");
          c.pins.push_back(cur);
          cur.clear();
        } else {
          cur += ch;
        }
      }
      if (!c.output.empty())
        for (const auto& x : c.pins)
          if (x == c.output) throw gbw::Error("options --pins and --output name the same pin " + x);
    }
    c.jobs = static_cast<int>(wholeNumber("--jobs", jobs, 1, 256));
    if (!batch.empty()) c.batch = static_cast<std::size_t>(wholeNumber("--batch", batch, 1, 1000000));
    c.pdk_root = kitRoot(app, c.pdk_root);
    if (app.count("--cdl")) notEmpty("--cdl", c.cdl);
    if (app.count("--liberty")) notEmpty("--liberty", c.liberty);
    runPinCap(c, std::cerr);
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n";
    return 1;
  }
}

// The worst-vector check's nominal runs (docs/formats.md, "The independent check's command
// line", --vectors): its own options.
int vectorsMain(int argc, char** argv) {
  using namespace gbw::independent;
  CLI::App app{
      "gbw-independent --vectors: the independent nominal runs of the worst-vector check (the\n"
      "GuardbandWatch specification, section 5). It enumerates the candidate side-input vectors of\n"
      "the arc's timing group itself (the sensitizing vectors of the group's sense, from the shipped\n"
      "function), runs each with the devices at z = 0 at the check points (0,0) (3,3) (6,6) (0,6)\n"
      "(6,0) of the shipped grid, both input edges, and writes the delay of each output edge,\n"
      "vector and point. Exit status 0 only when every delay was measured.",
      "gbw-independent --vectors"};
  app.set_help_flag("-h,--help", "print this help and exit");
  app.get_formatter()->column_width(30);
  VectorsConfig c;
  bool mode = false;
  std::string jobs = "1", tstop;
  app.add_flag("--vectors", mode, "the worst-vector mode (this command line)")->required();
  app.add_option("--library", c.library, "cell library: hd or hdll")->required()->type_name("LIB");
  app.add_option("--cell", c.cell, "cell, e.g. mux2_1 (or sky130_fd_sc_<lib>__mux2_1)")->required()->type_name("CELL");
  app.add_option("--corner", c.corner, "corner: tt, ss, ff")->required()->type_name("CORNER");
  app.add_option("--related", c.related, "related (input) pin of the arc, e.g. A0")->required()->type_name("PIN");
  app.add_option("--output", c.output, "output pin of the arc, e.g. X")->required()->type_name("PIN");
  app.add_option("--sense", c.sense,
                 "positive_unate or negative_unate: the timing group of a related pin with several "
                 "(required then)")
      ->type_name("SENSE");
  app.add_option("--run-dir", c.run_dir, "folder for the decks and ngspice's output")->required()->type_name("DIR");
  app.add_option("--out", c.out, "the delays of every output edge, vector and point")->required()->type_name("FILE");
  app.add_option("--jobs", jobs, "parallel ngspice runs (default 1)")->type_name("N");
  app.add_option("--pdk-root", c.pdk_root, "the kit's root (default: $PDK_ROOT)")->type_name("DIR");
  app.add_option("--cdl", c.cdl, "this CDL instead of the kit's (tests)")->type_name("FILE");
  app.add_option("--liberty", c.liberty, "this Liberty (.lib or .lib.gz) instead of the kit's shipped one (tests)")
      ->type_name("FILE");
  app.add_option("--ngspice", c.ngspice, "the ngspice program (default: ngspice)")->type_name("PROGRAM");
  app.add_option("--tstop-ns", tstop, "test setting: this stop time for every deck (no pilot)")->type_name("T");
  app.add_flag("--kit-devices", c.kit_devices, "test setting: the kit's own device subcircuits");
  try {
    app.parse(argc, argv);
  } catch (const CLI::CallForHelp& e) {
    return app.exit(e);
  } catch (const CLI::ParseError& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n(gbw-independent --vectors --help lists the options)\n";
    return 2;
  }
  try {
    oneOf("--library", c.library, {"hd", "hdll"});
    oneOf("--corner", c.corner, {"tt", "ss", "ff"});
    try {
      fullCellName(c.library, c.cell);
    } catch (const gbw::Error& e) {
      throw gbw::Error(std::string("option --cell: ") + e.what());
    }
    for (const auto& [opt, v] : {std::pair<const char*, const std::string*>{"--related", &c.related},
                                 {"--output", &c.output},
                                 {"--run-dir", &c.run_dir},
                                 {"--out", &c.out},
                                 {"--ngspice", &c.ngspice}})
      notEmpty(opt, *v);
    if (c.related == c.output) throw gbw::Error("options --related and --output name the same pin " + c.related);
    if (app.count("--sense")) oneOf("--sense", c.sense, {"positive_unate", "negative_unate"});
    c.jobs = static_cast<int>(wholeNumber("--jobs", jobs, 1, 256));
    if (!tstop.empty()) c.tstop_ns = positiveNumber("--tstop-ns", tstop);
    c.pdk_root = kitRoot(app, c.pdk_root);
    if (app.count("--cdl")) notEmpty("--cdl", c.cdl);
    if (app.count("--liberty")) notEmpty("--liberty", c.liberty);
    runVectors(c, std::cerr);
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n";
    return 1;
  }
}

}  // namespace

int main(int argc, char** argv) {
  using namespace gbw::independent;
  // The pin-capacitance mode has its own command line.
  for (int k = 1; k < argc; ++k)
    if (std::string(argv[k]) == "--pin-cap") return pinCapMain(argc, argv);
  for (int k = 1; k < argc; ++k)
    if (std::string(argv[k]) == "--vectors") return vectorsMain(argc, argv);
  CLI::App app{
      "gbw-independent: the independent Monte Carlo check of the GuardbandWatch specification,\n"
      "section 7. It finds the kit through $PDK_ROOT (or --pdk-root), converts the cell from the\n"
      "kit's CDL itself, reads thresholds, derate, units, function and when from the shipped\n"
      "Liberty of the corner, checks the side inputs (its own choice where the group has one\n"
      "candidate vector, else --side-rise and --side-fall checked to sensitize) and the sense\n"
      "(--sense for a pin with several timing groups) itself, runs batch ngspice\n"
      "(ngspice -b) on the sample set at its own time steps and writes the mean and sigma of\n"
      "every check point and table. Exit status 0 only when every value was measured and every\n"
      "point's time step and reltol are each at most half of the bench's (--bench-groups).",
      "gbw-independent"};
  app.set_help_flag("-h,--help", "print this help and exit");
  app.get_formatter()->column_width(30);
  Config c;
  std::string jobs = "1", batch, stop = "pilot", group = "point", tstop;
  app.add_option("--library", c.library, "cell library: hd or hdll")->required()->type_name("LIB");
  app.add_option("--cell", c.cell, "cell, e.g. or4_2 (or sky130_fd_sc_<lib>__or4_2)")
      ->required()
      ->type_name("CELL");
  app.add_option("--corner", c.corner, "corner: tt (tt, 25 C, 1.80 V), ss (ss, -40 C, 1.44 V), ff (ff, 100 C, 1.95 V)")
      ->required()
      ->type_name("CORNER");
  app.add_option("--related", c.related, "related (input) pin of the arc, e.g. A")->required()->type_name("PIN");
  app.add_option("--output", c.output, "output pin of the arc, e.g. X")->required()->type_name("PIN");
  app.add_option("--sense", c.sense,
                 "positive_unate or negative_unate: the timing group of a related pin with several "
                 "(required then; refused when it names no group of the pin)")
      ->type_name("SENSE");
  app.add_option("--side-rise", c.side_rise,
                 "side inputs of the OUTPUT rise (cell_rise, rise_transition), e.g. \"A1=0 S=0\": "
                 "the bench's choice where the group has several candidate vectors")
      ->type_name("VECTOR");
  app.add_option("--side-fall", c.side_fall,
                 "side inputs of the OUTPUT fall (cell_fall, fall_transition); with --side-rise")
      ->type_name("VECTOR");
  app.add_option("--samples", c.samples, "the bench's sample set (samples.tsv of its run folder)")
      ->required()
      ->type_name("FILE");
  app.add_option("--points", c.points, "check points (points.tsv: point, kind, i, j, slew_ns, load_pf)")
      ->required()
      ->type_name("FILE");
  app.add_option("--run-dir", c.run_dir, "folder for the decks and ngspice's output")->required()->type_name("DIR");
  app.add_option("--out", c.out, "the results (independent.tsv)")->required()->type_name("FILE");
  app.add_option("--bench-groups", c.bench_groups,
                 "the bench's groups.tsv: every point's largest step and reltol must each be at most "
                 "half of the smallest of the bench's group decks behind it")
      ->required()
      ->type_name("FILE");
  app.add_option("--jobs", jobs, "parallel ngspice runs (default 1)")->type_name("N");
  app.add_option("--batch", batch, "samples per deck (default: all)")->type_name("K");
  app.add_option("--pdk-root", c.pdk_root, "the kit's root (default: $PDK_ROOT)")->type_name("DIR");
  app.add_option("--cdl", c.cdl, "this CDL instead of the kit's (tests)")->type_name("FILE");
  app.add_option("--liberty", c.liberty, "this Liberty (.lib or .lib.gz) instead of the kit's shipped one (tests)")
      ->type_name("FILE");
  app.add_option("--ngspice", c.ngspice, "the ngspice program (default: ngspice)")->type_name("PROGRAM");
  app.add_option("--stop", stop,
                 "pilot (default): each deck stops after the pilot's last output crossing of its "
                 "point and edge, and each point's step comes from the pilot's output transition; "
                 "formula: ramp + 3 ns + 15 ns/pF x load, fixed step")
      ->type_name("RULE");
  app.add_option("--group", group,
                 "test setting: point (default): a rise and a fall deck per point and batch; "
                 "sample: a rise and a fall deck of every point per batch")
      ->type_name("HOW");
  app.add_option("--tstop-ns", tstop, "test setting: this stop time for every deck (no pilot)")->type_name("T");
  app.add_flag("--kit-devices", c.kit_devices,
               "test setting: the kit's own device subcircuits, no mismatch (z ignored)");
  bool pinCapMode = false, vectorsMode = false;
  app.add_flag("--pin-cap", pinCapMode,
               "the input pin-capacitance mode, with its own options: gbw-independent --pin-cap --help");
  app.add_flag("--vectors", vectorsMode,
               "the worst-vector check's nominal runs, with their own options: gbw-independent "
               "--vectors --help");
  {
    std::ostringstream f;
    f << "Time step per point and input edge (with the pilot): largest step = clamp(t / "
      << kEdgeOverStep << ", " << kStepMinPs << " ps, " << kStepMaxPs
      << " ps), t = the pilot's output transition of the point on that edge; reltol " << kStepReltol
      << " (steps.tsv of the run folder). The kit's files: $PDK_ROOT/sky130A/libs.ref/<lib>/cdl, "
         "/lib (else $PDK_ROOT/<lib>/cdl, /nldm), $PDK_ROOT/sky130A/libs.tech/combined.";
    app.footer(f.str());
  }
  try {
    app.parse(argc, argv);
  } catch (const CLI::CallForHelp& e) {
    return app.exit(e);
  } catch (const CLI::ParseError& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n(gbw-independent --help lists the options)\n";
    return 2;
  }
  try {
    oneOf("--library", c.library, {"hd", "hdll"});
    oneOf("--corner", c.corner, {"tt", "ss", "ff"});
    try {
      fullCellName(c.library, c.cell);
    } catch (const gbw::Error& e) {
      throw gbw::Error(std::string("option --cell: ") + e.what());
    }
    for (const auto& [opt, v] : {std::pair<const char*, const std::string*>{"--related", &c.related},
                                 {"--output", &c.output},
                                 {"--samples", &c.samples},
                                 {"--points", &c.points},
                                 {"--run-dir", &c.run_dir},
                                 {"--out", &c.out},
                                 {"--bench-groups", &c.bench_groups},
                                 {"--ngspice", &c.ngspice}})
      notEmpty(opt, *v);
    if (c.related == c.output) throw gbw::Error("options --related and --output name the same pin " + c.related);
    if (app.count("--sense")) oneOf("--sense", c.sense, {"positive_unate", "negative_unate"});
    if (app.count("--side-rise") != app.count("--side-fall"))
      throw gbw::Error("options --side-rise and --side-fall are given together or not at all");
    c.has_sides = app.count("--side-rise") > 0;
    c.jobs = static_cast<int>(wholeNumber("--jobs", jobs, 1, 256));
    if (!batch.empty()) c.batch = static_cast<std::size_t>(wholeNumber("--batch", batch, 1, 1000000));
    oneOf("--stop", stop, {"pilot", "formula"});
    c.stop = parseStopRule(stop);
    oneOf("--group", group, {"point", "sample"});
    c.grouping = parseGrouping(group);
    if (!tstop.empty()) c.tstop_ns = positiveNumber("--tstop-ns", tstop);
    c.pdk_root = kitRoot(app, c.pdk_root);
    if (app.count("--cdl")) notEmpty("--cdl", c.cdl);
    if (app.count("--liberty")) notEmpty("--liberty", c.liberty);
    run(c, std::cerr);
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "gbw-independent: error: " << e.what() << "\n";
    return 1;
  }
}
