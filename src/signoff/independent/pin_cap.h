// The independent measurement of input pin capacitance (GuardbandWatch specification, section 5:
// `capacitance`, `rise_capacitance`, `fall_capacitance`; section 7, L11), by the method fixed
// between the bench and this check for issue 7 (docs/formats.md, "Independent pin capacitance"):
// for each input pin P of the cell, the arc P -> output with the side inputs the check chooses
// itself from the shipped `function` (liberty_scan.h: or4_2 has the other inputs low), at the
// shipped index grids' point (slew index 3, load index 3) of the arc P -> output read by the
// check's own scanner, P driven through a zero-volt source by the ideal linear ramp of the
// characterization (0-100 % time = slew x derate / (upper - lower slew threshold fraction), the
// input edge's own thresholds), the output loaded by the grid point's load; the charge the source
// delivers from the ramp's start to its end is ngspice's own `.meas tran q_... INTEG i(Vs...)
// FROM=<ramp start> TO=<ramp end>` per sample, pin and input edge; C = |Q| / supply; mean and
// sample standard deviation (n - 1) over the sample set.
//
// Like the delay check it shares nothing with the bench: its own CDL conversion (cdl.h), its own
// copies of the kit's device subcircuits with the sample set's z as `mmz` (independent.h), its own
// Liberty scanner and Boolean evaluation, batch-mode `ngspice -b` with the kit's full combined
// library at the corner's nominal section.
#pragma once
#include <cstddef>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "signoff/independent/independent.h"
#include "signoff/independent/kit_files.h"

namespace gbw::independent {

// The grid point of the method: slew index 3, load index 3 of the arc's shipped index grids.
inline constexpr std::size_t kPinCapSlewIndex = 3;
inline constexpr std::size_t kPinCapLoadIndex = 3;

// Time step of a pin-capacitance deck: largest internal step = clamp(r / kPinCapStepsPerRamp,
// kPinCapStepMinPs, kPinCapStepMaxPs), r the shortest input ramp (0-100 %) of the deck, reltol
// kPinCapReltol; print step half the largest step. Measured on hd or4_2 pin A at tt (slew
// 0.122474 ns, load 0.0124574 pF, ramp 204.1 ps, 2026-12-17): this check's deck of samples 0..2
// of the CI sample set (seed 20261217) at 0.5 ps and reltol 5e-6 against the same deck at 0.125 ps
// and reltol 1e-6: every charge within 0.018 % (largest: sample 1, falling input, -1.67474e-15
// against -1.67503e-15 C); a deck of the kit's devices at z = 0 at 4 ps and reltol 1e-4 was 0.21 %
// off its 0.125 ps reference. L11's limit is 2 %.
inline constexpr double kPinCapStepsPerRamp = 400.0;
inline constexpr double kPinCapStepMinPs = 0.05;
inline constexpr double kPinCapStepMaxPs = 0.5;
inline constexpr double kPinCapReltol = 5e-6;
// Cost, measured (CPU s = user + sys by /usr/bin/time; the machine was shared with other runs,
// load average 6-9): `gbw-independent --pin-cap --library hd --cell or4_2 --corner tt --samples
// samples.tsv --run-dir D --out D/independent_pincap.tsv --jobs 2 --pins A,B,C,D` on the CI run
// folder's samples.tsv (100 samples, seed 20261217), started 2026-12-17T19:33:13Z: four decks of
// 200 instances, 194.6 s CPU (186.1 + 8.5), 99 s wall, each deck 45-52 s of which about 8 s load
// the kit's library; 1.6 GB per ngspice (--batch 50 halves it for four more library loads).
// The deck stops this long after its latest ramp end (the charge is integrated up to the ramp's
// end only).
inline constexpr double kPinCapTailNs = 0.02;

// The largest step (ps) of a deck whose shortest ramp is `ramp_ns`; throws for a ramp not > 0.
double pinCapStepPs(double ramp_ns);

// What one pin-capacitance run is given (docs/formats.md, "The independent pin-capacitance
// command line").
struct PinCapConfig {
  std::string library;  // "hd" or "hdll"
  std::string cell;     // "or4_2" (or the full name)
  std::string corner;   // "tt", "ss", "ff"
  std::string output;   // the arcs' output pin; empty: the cell's only output pin
  std::vector<std::string> pins;  // the input pins measured; empty: every input pin of the cell
  std::string samples, run_dir, out;
  std::string pdk_root;
  std::string cdl, liberty;  // files instead of the kit's (tests)
  int jobs = 1;
  std::size_t batch = 0;  // samples per deck; 0: all samples
  std::string ngspice = "ngspice";
  bool kit_devices = false;  // test setting: the kit's own devices, z ignored
  // --pin-side "PIN rise|fall V" (each as given): the side inputs of pin PIN on that INPUT edge.
  std::vector<std::string> pin_sides;
};

// One --pin-side value, split: "S rise A0=0 A1=1" -> pin S, edge rise, vector "A0=0 A1=1".
struct PinSide {
  std::string pin;
  Edge edge = Edge::rise;
  std::string vector;
};
// Throws gbw::Error naming the option for a text without a pin, an edge other than rise and fall,
// or no vector.
PinSide parsePinSide(const std::string& text);

// The check's own choices for one pin.
struct PinCapPin {
  std::string pin, output;
  // Side inputs and their levels of the instances of a rising and of a falling input (INPUT
  // edges): --pin-side, else the pin's only candidate vector.
  std::vector<std::pair<std::string, int>> ties_rise, ties_fall;
  const std::vector<std::pair<std::string, int>>& tiesOf(Edge e) const {
    return e == Edge::rise ? ties_rise : ties_fall;
  }
  std::string side_inputs;  // "B=0 C=0 D=0", or "rise <v>; fall <v>" where the edges differ
  std::string side_inputs_rise, side_inputs_fall;  // of the INPUT edges ("none": no side input)
  std::string side_reason;  // how they were chosen
  double slew_ns = 0, load_pf = 0;  // the grid point (slew index 3, load index 3)
  std::string grid_from;            // which shipped tables gave the grids
};

// Everything the run reads and chooses before it simulates.
struct PinCapPrepared {
  std::string full_cell, corner, section;
  double temp_c = 25, vdd = 1.8;
  KitFiles files;
  CellNetlist cell;
  std::string time_unit, cap_unit;  // as the shipped Liberty writes them
  Thresholds thresholds;
  double derate = 1.0;
  std::vector<std::string> power, ground;  // pg pins by their shipped pg_type
  std::vector<PinCapPin> pins;
  SampleSet samples;
  std::string sample_set_hash;
  // Set by the run (the deck's include lines): the model library and the device copies.
  std::string model_lib, nfet_copy_path, pfet_copy_path;
  bool kit_devices = false;
};

// Reads and checks every input (kit files, CDL, shipped Liberty, samples) and chooses each pin's
// output, side inputs and grid point. Throws gbw::Error naming the file or option and what is
// missing or garbled: a pin of --pins that is not an input of the cell or is given twice, a cell
// with no or several output pins when --output is not given, a grid with fewer than four values.
// Side inputs per pin and input edge: the --pin-side vector (it must sensitize the pin, checked by
// the check's own evaluation of the shipped function, and be a candidate of one of the pin's
// timing groups; a pin that is not measured, or a pin and edge given twice, throws), else the
// pin's only candidate vector (several throw, naming them).
PinCapPrepared preparePinCap(const PinCapConfig& c);

// The 0-100 % time of pin input edge `e`'s ramp (the edge's own slew thresholds).
double pinCapRampNs(const PinCapPrepared& p, const PinCapPin& pin, Edge e);

struct PinCapKey {
  std::string name;  // lower case, as ngspice prints it: q_s<sample>_<pin index>_<r|f>
  std::size_t sample = 0;  // index into the sample set
  std::size_t pin = 0;     // index into PinCapPrepared::pins
  Edge edge = Edge::rise;  // the input edge
  double from_ns = 0, to_ns = 0;  // the integration window asked for (the ramp's start and end)
};

struct PinCapDeck {
  std::string text;
  std::vector<PinCapKey> meas;
  double tstop_ns = 0, tmax_ps = 0, reltol = 0;
};

// One deck: samples [first, first + count) of pin `pin`, one instance per sample and input edge
// (rise and fall), each with its own drive, zero-volt source, side-input ties and output load.
// Throws for a window outside the sample set, a pin index outside the pins, a port of the cell
// that is not connected, or a device without a z column.
PinCapDeck writePinCapDeck(const PinCapPrepared& p, std::size_t first, std::size_t count,
                           std::size_t pin);

// Reads ngspice's printed `.meas` results for every key (charges in C, in key order). A `failed`
// line, a missing or repeated result, an unparsed value, an ngspice error line, or a result whose
// printed window (`from=`, `to=`) is not the one asked for throws gbw::Error naming the sample
// (its id), the pin and the edge. (ngspice-45 cuts an INTEG window that ends after the stop time
// short to the stop time and reports no error: tests/cases/independent/pincap_meas_cut.out.)
std::vector<double> parsePinCapMeas(const std::string& stdout_text, const std::string& stderr_text,
                                    const std::vector<PinCapKey>& keys, const SampleSet& samples,
                                    const std::vector<PinCapPin>& pins);

// The capacitance (pF) of a charge `q` (C) delivered on input edge `e` at supply `vdd`: |q| / vdd.
// A rising input's charge must be > 0 and a falling input's < 0 (the sense source's current is
// positive into the pin); otherwise throws naming `what`.
double pinCapOfChargePf(double q, Edge e, double vdd, const std::string& what);

struct PinCapRow {
  std::string pin;
  Edge edge = Edge::rise;
  std::size_t n = 0;
  double mean_pf = 0, sigma_pf = 0, slew_ns = 0, load_pf = 0;
};

// The `run` rows of independent_pincap.tsv: cell, corner, samples, seed, sample_set, in order,
// then per measured pin `side_inputs:<pin>:rise` and `side_inputs:<pin>:fall` (INPUT edges).
std::string formatPinCapRunRows(const PinCapPrepared& p);
// The header `pin edge n mean_pf sigma_pf slew_ns load_pf` and one row per pin and edge.
std::string formatPinCapRows(const std::vector<PinCapRow>& rows);

// Makes the run folder (device copies, job folders with their `.spiceinit`), writes one deck per
// pin and batch of samples, runs them with `jobs` parallel `ngspice -b` (one thread each), reads
// every charge, writes `out` (comment lines: the inputs, each pin's choices, the method, the
// decks; then the `run` rows, the header and the rows) and returns the rows. Progress (decks done
// / total) goes to `progress`. Nothing is written to `out` unless every value was measured.
std::vector<PinCapRow> runPinCap(const PinCapConfig& c, std::ostream& progress);

}  // namespace gbw::independent
