#include "spice/worker.h"

#include <sys/resource.h>
#include <unistd.h>

#include <cerrno>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/text.h"
#include "measure/charge.h"
#include "measure/crossing.h"
#include "spice/session.h"
#include "stats/samples.h"

namespace gbw::spice {
namespace {

std::string num(double v) { return exactNumber(v); }

double toDouble(const std::string& s, const std::string& what) { return parseNumber(s, "job file: " + what); }

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> out;
  std::istringstream f(line);
  for (std::string t; std::getline(f, t, '\t');) out.push_back(t);
  return out;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

double secondsSince(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

std::string devicePath(const JobCopy& c, const JobDevice& d) {
  return "@m.x" + c.tag() + "." + lower(d.name) + ".m" + lower(d.model) + "[delvto]";
}

double readParam(Session& s, const std::string& at) {
  s.command("let gbw_read = " + at);
  const auto v = s.vector("gbw_read");
  if (v.size() != 1) throw Error("reading " + at + " gave " + std::to_string(v.size()) + " values");
  return v[0];
}

}  // namespace

std::string JobCopy::tag() const {
  return "a" + std::to_string(arc) + (input_rise ? "r" : "f") + std::to_string(i) + "_" + std::to_string(j);
}

JobCopy parseJobCopy(const std::string& t, const std::string& where) {
  auto digits = [](const std::string& x) {
    if (x.empty() || x.size() > 5) return false;
    for (char ch : x)
      if (ch < '0' || ch > '9') return false;
    return true;
  };
  const auto edge = t.find_first_of("rf", 1);
  const auto us = t.find('_');
  if (t.size() < 6 || t[0] != 'a' || edge == std::string::npos || us == std::string::npos || us < edge ||
      !digits(t.substr(1, edge - 1)) || !digits(t.substr(edge + 1, us - edge - 1)) || !digits(t.substr(us + 1)))
    throw Error(where + ": '" + t + "' is not a copy name (a<k>r<i>_<j> or a<k>f<i>_<j>)");
  return JobCopy{std::stoul(t.substr(edge + 1, us - edge - 1)), std::stoul(t.substr(us + 1)), t[edge] == 'r',
                 std::stoul(t.substr(1, edge - 1))};
}

std::string RunSettings::analysis(double tstop_ns) const {
  return "tran " + num(tstep_ps) + "p " + num(tstop_ns) + "n 0 " + num(tmax_ps) + "p";
}

void writeJob(const std::string& path, const Job& j) {
  std::ofstream o(path);
  if (!o) throw Error("cannot write job file " + path);
  o << "# GuardbandWatch worker job\n";
  o << "deck\t" << j.deck << "\nsamples\t" << j.samples << "\ncorner\t" << j.corner << "\nsection\t"
    << j.section << "\ntemperature_c\t" << num(j.temperature_c) << "\nsupply_v\t" << num(j.supply_v)
    << "\nprobe_nfet_delvto\t" << num(j.probe_nfet_delvto) << "\nprobe_pfet_delvto\t"
    << num(j.probe_pfet_delvto) << "\ntstop_ns\t" << num(j.tstop_ns)
    << "\nthresholds\t" << num(j.in_rise) << '\t' << num(j.in_fall)
    << '\t' << num(j.out_rise) << '\t' << num(j.out_fall) << '\t' << num(j.lo_rise) << '\t'
    << num(j.up_rise) << '\t' << num(j.lo_fall) << '\t' << num(j.up_fall) << '\t' << num(j.derate)
    << "\nbackground\t" << (j.background ? 1 : 0) << '\n';
  if (j.has_settings)
    o << "steps\t" << num(j.settings.tstep_ps) << '\t' << num(j.settings.tmax_ps) << '\t' << num(j.settings.reltol) << '\n';
  if (j.autostop) o << "autostop\t" << num(j.stop_rise) << '\t' << num(j.stop_fall) << '\n';
  for (std::size_t k = 0; k < j.arcs.size(); ++k) {
    const JobArc& a = j.arcs[k];
    o << "arc\t" << k << '\t' << a.name << '\t' << a.timing_sense << '\t' << a.n_slews << '\t' << a.n_loads << '\n';
    for (std::size_t i = 0; i < a.stimulus.size(); ++i)
      o << "stimulus\t" << k << '\t' << i << '\t' << num(a.stimulus[i].t1) << '\t' << num(a.stimulus[i].t2) << '\t'
        << num(a.stimulus[i].t3) << '\t' << num(a.stimulus[i].t4) << '\n';
  }
  for (const auto& c : j.copies) o << "copy\t" << c.tag() << '\n';
  for (const auto& c : j.pincap) o << "pincap\t" << c.tag() << '\n';
  for (const auto& d : j.devices)
    o << "device\t" << d.name << '\t' << d.model << '\t' << num(d.w) << '\t' << num(d.l) << '\t'
      << num(d.coefficient) << '\n';
  if (!o) throw Error("write failed: " + path);
}

Job readJob(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read job file " + path);
  Job j;
  std::set<std::string> seen;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const auto c = split(line);
    const std::string& k = c[0];
    auto need = [&](std::size_t n) {
      if (c.size() != n) throw Error(path + ":" + std::to_string(lineno) + ": '" + k + "' needs " + std::to_string(n - 1) + " fields");
    };
    seen.insert(k);
    auto where = [&] { return path + ":" + std::to_string(lineno); };
    if (k == "deck") need(2), j.deck = c[1];
    else if (k == "samples") need(2), j.samples = c[1];
    else if (k == "corner") need(2), j.corner = c[1];
    else if (k == "section") need(2), j.section = c[1];
    else if (k == "temperature_c") need(2), j.temperature_c = toDouble(c[1], k);
    else if (k == "supply_v") need(2), j.supply_v = toDouble(c[1], k);
    else if (k == "probe_nfet_delvto") need(2), j.probe_nfet_delvto = toDouble(c[1], k);
    else if (k == "probe_pfet_delvto") need(2), j.probe_pfet_delvto = toDouble(c[1], k);
    else if (k == "tstop_ns") need(2), j.tstop_ns = toDouble(c[1], k);
    else if (k == "background") need(2), j.background = c[1] == "1";
    else if (k == "thresholds") {
      need(10);
      double* f[] = {&j.in_rise, &j.in_fall, &j.out_rise, &j.out_fall, &j.lo_rise, &j.up_rise, &j.lo_fall, &j.up_fall, &j.derate};
      for (int q = 0; q < 9; ++q) *f[q] = toDouble(c[q + 1], k);
    } else if (k == "arc") {
      need(6);
      if (static_cast<std::size_t>(toDouble(c[1], k)) != j.arcs.size() || c[1] != std::to_string(j.arcs.size()))
        throw Error(where() + ": arc " + c[1] + " out of order (arc " + std::to_string(j.arcs.size()) + " expected)");
      JobArc a;
      a.name = c[2];
      a.timing_sense = c[3];
      a.n_slews = static_cast<std::size_t>(toDouble(c[4], k));
      a.n_loads = static_cast<std::size_t>(toDouble(c[5], k));
      if (a.timing_sense != "positive_unate" && a.timing_sense != "negative_unate")
        throw Error(where() + ": arc " + c[1] + " has timing_sense '" + a.timing_sense + "' (positive_unate or negative_unate)");
      if (a.n_slews == 0 || a.n_loads == 0) throw Error(where() + ": arc " + c[1] + " has an empty grid");
      j.arcs.push_back(a);
    } else if (k == "stimulus") {
      need(7);
      const auto arc = static_cast<std::size_t>(toDouble(c[1], k));
      if (arc >= j.arcs.size()) throw Error(where() + ": stimulus of arc " + c[1] + " before its arc line");
      if (static_cast<std::size_t>(toDouble(c[2], k)) != j.arcs[arc].stimulus.size())
        throw Error(where() + ": stimulus of arc " + c[1] + " slew index " + c[2] + " out of order");
      j.arcs[arc].stimulus.push_back({toDouble(c[3], k), toDouble(c[4], k), toDouble(c[5], k), toDouble(c[6], k)});
    } else if (k == "steps") {
      need(4);
      j.has_settings = true;
      j.settings = RunSettings{toDouble(c[1], k), toDouble(c[2], k), toDouble(c[3], k)};
      if (!(j.settings.tstep_ps > 0) || !(j.settings.tmax_ps > 0) || !(j.settings.reltol > 0))
        throw Error(path + ":" + std::to_string(lineno) + ": time-step settings must be positive");
    } else if (k == "autostop") {
      need(3);
      j.autostop = true;
      j.stop_rise = toDouble(c[1], k);
      j.stop_fall = toDouble(c[2], k);
    } else if (k == "copy") {
      need(2);
      j.copies.push_back(parseJobCopy(c[1], where()));
    } else if (k == "pincap") {
      need(2);
      j.pincap.push_back(parseJobCopy(c[1], where()));
    } else if (k == "device") {
      need(6);
      j.devices.push_back({c[1], c[2], toDouble(c[3], k), toDouble(c[4], k), toDouble(c[5], k)});
    } else {
      throw Error(path + ":" + std::to_string(lineno) + ": unknown key '" + k + "'");
    }
  }
  for (const char* k : {"deck", "samples", "corner", "section", "temperature_c", "supply_v", "probe_nfet_delvto",
                        "probe_pfet_delvto", "tstop_ns", "thresholds", "arc"})
    if (!seen.count(k)) throw Error(path + ": missing '" + std::string(k) + "'");
  for (std::size_t k = 0; k < j.arcs.size(); ++k)
    if (j.arcs[k].stimulus.size() != j.arcs[k].n_slews)
      throw Error(path + ": stimulus rows of arc " + std::to_string(k) + " do not match its grid");
  // Paths in a job are relative to the job file's folder (a run folder can be moved whole).
  const auto slash = path.rfind('/');
  const std::string base = slash == std::string::npos ? "." : path.substr(0, slash);
  for (std::string* f : {&j.deck, &j.samples})
    if (!f->empty() && (*f)[0] != '/') *f = base + "/" + *f;
  if (j.devices.empty()) throw Error(path + ": no devices");
  if (j.copies.empty()) {
    for (std::size_t k = 0; k < j.arcs.size(); ++k)
      for (std::size_t i = 0; i < j.arcs[k].n_slews; ++i)
        for (std::size_t jj = 0; jj < j.arcs[k].n_loads; ++jj) {
          j.copies.push_back({i, jj, true, k});
          j.copies.push_back({i, jj, false, k});
        }
  }
  auto check = [&](const std::vector<JobCopy>& list, const char* what) {
    for (std::size_t a = 0; a < list.size(); ++a) {
      const JobCopy& c = list[a];
      if (c.arc >= j.arcs.size() || c.i >= j.arcs[c.arc].n_slews || c.j >= j.arcs[c.arc].n_loads)
        throw Error(path + ": " + what + " " + c.tag() + " is outside the arcs and grids of the job");
      for (std::size_t b = 0; b < a; ++b)
        if (c == list[b]) throw Error(path + ": " + what + " " + c.tag() + " given twice");
    }
  };
  check(j.copies, "copy");
  check(j.pincap, "pincap copy");
  for (const auto& p : j.pincap)
    if (std::find(j.copies.begin(), j.copies.end(), p) == j.copies.end())
      throw Error(path + ": pincap copy " + p.tag() + " is not a copy of the deck");
  return j;
}

std::vector<PointResult> readResults(const std::string& path) {
  std::vector<PointResult> out;
  std::ifstream in(path);
  if (!in) return out;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    const auto c = split(line);
    if (c.size() != 6 || (c[2] != "rise" && c[2] != "fall")) throw Error(where + ": malformed result line");
    const JobCopy cp = parseJobCopy(c[1], where);
    PointResult r{static_cast<std::size_t>(toDouble(c[0], "sample")), cp.i, cp.j, c[2] == "rise", toDouble(c[3], "delay"),
                  toDouble(c[4], "transition")};
    r.arc = cp.arc;
    r.input_rise = cp.input_rise;
    if (c[5] != "-") {
      r.has_charge = true;
      r.charge_fc = toDouble(c[5], "charge");
    }
    out.push_back(r);
  }
  return out;
}

void cornerProbe(Session& s, const Job& job, const std::string& nfet_path, const std::string& pfet_path) {
  std::vector<std::string> bad;
  // The circuit's temperature is set up by an analysis: one operating point first.
  s.command("op");
  auto check = [&](const std::string& what, double got, double want, double tol) {
    if (std::fabs(got - want) > tol)
      bad.push_back(what + " reads " + num(got) + ", corner " + job.corner + " asks " + num(want));
  };
  check("nominal delvto of " + nfet_path + " (section " + job.section + ")", readParam(s, nfet_path), job.probe_nfet_delvto, 1e-9);
  check("nominal delvto of " + pfet_path + " (section " + job.section + ")", readParam(s, pfet_path), job.probe_pfet_delvto, 1e-9);
  check("supply @vsupply[dc] (V)", readParam(s, "@vsupply[dc]"), job.supply_v, 1e-9);
  // Circuit temperature: printed by `option` as "temp = <K>".
  s.clearOutput();
  s.command("option");
  bool got_temp = false;
  for (std::string l : s.output()) {
    if (l.rfind("stdout ", 0) == 0) l = l.substr(7);
    const auto p = l.find("temp = ");
    if (p != std::string::npos && l.find("tnom") == std::string::npos && p < 3) {
      check("circuit temperature (degC)", std::stod(l.substr(p + 7)) - 273.15, job.temperature_c, 1e-6);
      got_temp = true;
      break;
    }
  }
  if (!got_temp) bad.push_back("the loaded deck's temperature could not be read back");
  if (!bad.empty()) {
    std::string msg = "corner probe failed for corner " + job.corner + ":";
    for (const auto& b : bad) msg += "\n  " + b;
    throw Error(msg);
  }
}

WorkerBench::WorkerBench(const std::string& job_path, const std::string& run_dir)
    : job_(readJob(job_path)), samples_(std::make_unique<stats::SampleSet>(stats::readSamples(job_.samples))) {
  if (samples_->devices.size() != job_.devices.size()) throw Error("sample set and job disagree on the device count");
  for (std::size_t d = 0; d < job_.devices.size(); ++d)
    if (samples_->devices[d] != job_.devices[d].name)
      throw Error("sample set column " + samples_->devices[d] + " is not job device " + job_.devices[d].name);
  if (chdir(run_dir.c_str()) != 0) throw Error("cannot enter run folder " + run_dir);
  {
    std::ofstream si(".spiceinit");
    si << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  }
  session_ = std::make_unique<Session>();
  session_->command("set ngbehavior=hsa");
  session_->command("set ng_nomodcheck");
}

WorkerBench::~WorkerBench() = default;

std::size_t WorkerBench::sampleCount() const { return samples_->size(); }

std::string WorkerBench::delvtoPath(int copy, std::size_t i, std::size_t j, std::size_t d, std::size_t arc) const {
  return devicePath(job_.copies[copyIndex(copy, i, j, arc)], job_.devices.at(d));
}

double WorkerBench::readDelvto(int copy, std::size_t i, std::size_t j, std::size_t d, std::size_t arc) {
  return readParam(*session_, delvtoPath(copy, i, j, d, arc));
}

std::size_t WorkerBench::copyIndex(int copy, std::size_t i, std::size_t j, std::size_t arc) const {
  const JobCopy want{i, j, copy == 0, arc};
  for (std::size_t c = 0; c < job_.copies.size(); ++c)
    if (job_.copies[c] == want) return c;
  throw Error("copy " + want.tag() + " is not in this deck");
}

double WorkerBench::load() {
  std::vector<std::string> lines;
  {
    std::ifstream d(job_.deck);
    if (!d) throw Error("cannot read deck " + job_.deck);
    for (std::string l; std::getline(d, l);) lines.push_back(l);
  }
  auto t0 = std::chrono::steady_clock::now();
  session_->loadDeck(lines);
  // Nominal delvto of every device in every copy, as the loaded section computed it.
  nominal_.assign(job_.copies.size(), std::vector<double>(job_.devices.size()));
  for (std::size_t c = 0; c < job_.copies.size(); ++c)
    for (std::size_t d = 0; d < job_.devices.size(); ++d)
      nominal_[c][d] = readParam(*session_, devicePath(job_.copies[c], job_.devices[d]));
  return secondsSince(t0);
}

void WorkerBench::probe() {
  const JobDevice* nf = nullptr;
  const JobDevice* pf = nullptr;
  for (const auto& d : job_.devices) {
    if (!nf && d.model == "sky130_fd_pr__nfet_01v8") nf = &d;
    if (!pf && d.model == "sky130_fd_pr__pfet_01v8_hvt") pf = &d;
  }
  if (!nf || !pf) throw Error("the corner probe needs one nfet_01v8 and one pfet_01v8_hvt in the cell");
  if (job_.copies.empty()) throw Error("the deck holds no copy");
  cornerProbe(*session_, job_, devicePath(job_.copies[0], *nf), devicePath(job_.copies[0], *pf));
}

double WorkerBench::applySample(std::size_t k) {
  if (k >= samples_->size()) throw Error("sample " + std::to_string(k) + " is not in the sample set");
  return applyZ(&samples_->z[k]);
}

double WorkerBench::applyNominal() { return applyZ(nullptr); }

double WorkerBench::applyZ(const std::vector<double>* z) {
  if (nominal_.empty()) throw Error("no deck loaded");
  auto ta = std::chrono::steady_clock::now();
  // The same z of a device in every copy, through the kit's expression (its coefficient per unit
  // draw), on top of the nominal value the loaded section computed.
  for (std::size_t c = 0; c < job_.copies.size(); ++c)
    for (std::size_t d = 0; d < job_.devices.size(); ++d) {
      const double v = nominal_[c][d] + (z ? job_.devices[d].coefficient * (*z)[d] : 0.0);
      session_->command("alter " + devicePath(job_.copies[c], job_.devices[d]) + "=" + num(v));
    }
  return secondsSince(ta);
}

std::vector<PointResult> WorkerBench::simulate(std::size_t k, double* transient_s, double* measure_s, std::size_t* points,
                                               const RunSettings* at) {
  for (const auto& a : job_.arcs)
    if (a.timing_sense != "positive_unate" && a.timing_sense != "negative_unate")
      throw Error("job: unsupported timing_sense " + a.timing_sense + " of arc " + a.name);
  if (at && !job_.has_settings) throw Error("job: a run at other settings needs a job with a `steps` line");
  const RunSettings* rs = at ? at : (job_.has_settings ? &job_.settings : nullptr);
  auto tt = std::chrono::steady_clock::now();
  Waveforms wf;
  try {
    std::string analysis;
    if (rs) {
      session_->command("option reltol=" + num(rs->reltol));
      analysis = rs->analysis(job_.tstop_ns);
    }
    wf = session_->run(job_.tstop_ns * 1e-9, job_.background, analysis, job_.autostop);
  } catch (const ControlledExit&) {
    throw;
  } catch (const Error& e) {
    throw Error("sample " + std::to_string(k) + ": " + e.what());
  }
  // The run's plots are not needed after the data callbacks: free them.
  session_->command("destroy all");
  if (transient_s) *transient_s = secondsSince(tt);
  auto tm = std::chrono::steady_clock::now();
  const auto& time = wf.column("time");
  if (points) *points = time.size();
  std::vector<PointResult> out;
  for (const auto& c : job_.copies) {
    const JobArc& arc = job_.arcs.at(c.arc);
    const bool pos = arc.timing_sense == "positive_unate";
    const std::string where = "sample " + std::to_string(k) + ", arc " + arc.name + ", grid point (" + std::to_string(c.i) + ", " +
                              std::to_string(c.j) + ")";
    const bool in_rise = c.input_rise;
    const bool out_rise = pos ? in_rise : !in_rise;
    const auto& vin = wf.column("ina" + std::to_string(c.arc) + (in_rise ? "r" : "f") + std::to_string(c.i));
    const auto& vout = wf.column("out" + c.tag());
    const JobStimulus& st = arc.stimulus.at(c.i);
    measure::EdgeWindow w;
    w.t_from = (in_rise ? st.t1 : st.t3) * 1e-9;
    w.t_to = time.back();
    w.input_rising = in_rise;
    w.output_rising = out_rise;
    measure::EdgeLevels lv;
    lv.supply = job_.supply_v;
    lv.input_threshold = in_rise ? job_.in_rise : job_.in_fall;
    lv.output_threshold = out_rise ? job_.out_rise : job_.out_fall;
    lv.slew_lower = out_rise ? job_.lo_rise : job_.lo_fall;
    lv.slew_upper = out_rise ? job_.up_rise : job_.up_fall;
    lv.derate = job_.derate;
    const double stop_level = out_rise ? job_.stop_rise : job_.stop_fall;
    if (job_.autostop) lv.end_level = stop_level;
    const auto r = measure::measureEdge(time, vin, vout, w, lv, where);
    double stop_at = 0;
    if (!measure::crossing(time, vout, stop_level * job_.supply_v, out_rise, w.t_from, w.t_to, measure::Interp::linear, &stop_at))
      stop_at = time.back();  // a run to tstop whose output stays short of the stop level (measured above)
    PointResult p{k, c.i, c.j, out_rise, r.delay_ns, r.transition_ns, stop_at * 1e9, vout.front(), vout.back()};
    p.arc = c.arc;
    p.input_rise = in_rise;
    if (std::find(job_.pincap.begin(), job_.pincap.end(), c) != job_.pincap.end()) {
      // The charge the input source delivered into the related pin over its ramp, 0-100 %
      // (docs/pincap.md): the current of Vpin<tag>, positive into the pin.
      const auto& cur = wf.column("vpin" + c.tag() + "#branch");
      const double t0 = (in_rise ? st.t1 : st.t3) * 1e-9, t1 = (in_rise ? st.t2 : st.t4) * 1e-9;
      p.has_charge = true;
      p.charge_fc = measure::integrate(time, cur, t0, t1, where + ", input charge") * 1e15;
    }
    out.push_back(p);
  }
  if (measure_s) *measure_s = secondsSince(tm);
  return out;
}

int runWorker(const std::string& job_path, const std::string& run_dir, std::size_t offset,
              std::size_t stride, bool verbose) {
  WorkerBench b(job_path, run_dir);
  const std::string results_path = "results.tsv";
  std::set<std::size_t> done;
  for (const auto& r : readResults(results_path)) done.insert(r.sample);
  std::ofstream results(results_path, std::ios::app);
  std::ofstream timing("timing.tsv", std::ios::app);
  std::ofstream status("status.txt");
  b.session().setProgress([&](const std::string& st) {
    status.seekp(0);
    status << st << "          \n";
    status.flush();
  });
  const double load_s = b.load();
  timing << "deck_load\t" << num(load_s) << "\tloads\t" << b.session().deckLoads() << '\n';
  b.probe();
  for (std::size_t k = offset; k < b.sampleCount(); k += stride) {
    if (done.count(k)) continue;
    const double alter_s = b.applySample(k);
    double tran_s = 0, meas_s = 0;
    std::size_t points = 0;
    const auto rs = b.simulate(k, &tran_s, &meas_s, &points);
    std::ostringstream rows;
    for (const auto& r : rs)
      rows << r.sample << '\t' << r.copy().tag() << '\t' << (r.output_rising ? "rise" : "fall") << '\t' << num(r.delay_ns) << '\t'
           << num(r.transition_ns) << '\t' << (r.has_charge ? num(r.charge_fc) : std::string("-")) << '\n';
    results << rows.str();
    results.flush();
    timing << "sample\t" << k << "\talter\t" << num(alter_s) << "\ttransient\t" << num(tran_s) << "\tmeasure\t"
           << num(meas_s) << "\tpoints\t" << points << '\n';
    timing.flush();
    if (verbose) std::cerr << "worker " << offset << ": sample " << k << " done (" << tran_s << " s)\n";
  }
  return kExitOk;
}

namespace {

double processCpuSeconds() {
  rusage r{};
  getrusage(RUSAGE_SELF, &r);
  return static_cast<double>(r.ru_utime.tv_sec + r.ru_stime.tv_sec) + 1e-6 * static_cast<double>(r.ru_utime.tv_usec + r.ru_stime.tv_usec);
}

// Line-wise reading and writing on raw file descriptors (the pipes of `gbw worker --serve`).
bool readLine(int fd, std::string* line) {
  line->clear();
  char ch;
  while (true) {
    const ssize_t n = ::read(fd, &ch, 1);
    if (n == 0) return !line->empty();
    if (n < 0) {
      if (errno == EINTR) continue;
      return false;
    }
    if (ch == '\n') return true;
    *line += ch;
  }
}

void writeAll(int fd, const std::string& text) {
  std::size_t done = 0;
  while (done < text.size()) {
    const ssize_t n = ::write(fd, text.data() + done, text.size() - done);
    if (n < 0) {
      if (errno == EINTR) continue;
      throw Error("cannot answer on the serve pipe");
    }
    done += static_cast<std::size_t>(n);
  }
}

}  // namespace

int serveWorker(const std::string& job_path, const std::string& run_dir, int in_fd, int out_fd) {
  try {
    WorkerBench b(job_path, run_dir);
    std::ofstream timing("timing.tsv", std::ios::app);
    const double load_s = b.load();
    timing << "deck_load\t" << num(load_s) << "\tloads\t" << b.session().deckLoads() << '\n';
    timing.flush();
    b.probe();
    writeAll(out_fd, "ready " + std::to_string(b.copyCount()) + "\n");
    std::size_t current = 0;  // the sample named in messages; nominal runs are named by the count
    for (std::string line; readLine(in_fd, &line);) {
      std::istringstream f(line);
      std::string cmd;
      f >> cmd;
      if (cmd == "quit") return kExitOk;
      if (cmd == "nominal") {
        b.applyNominal();
        current = b.sampleCount();
        writeAll(out_fd, "ok\n");
      } else if (cmd == "sample") {
        std::size_t k = 0;
        if (!(f >> k)) throw Error("serve: 'sample' needs a sample number");
        b.applySample(k);
        current = k;
        writeAll(out_fd, "ok\n");
      } else if (cmd == "run") {
        RunSettings rs;
        const RunSettings* at = nullptr;
        std::string a, m, r;
        if (f >> a) {
          if (!(f >> m >> r)) throw Error("serve: 'run' needs no value or three (tstep_ps tmax_ps reltol)");
          rs = RunSettings{toDouble(a, "tstep_ps"), toDouble(m, "tmax_ps"), toDouble(r, "reltol")};
          at = &rs;
        }
        const double c0 = processCpuSeconds();
        std::size_t points = 0;
        const auto res = b.simulate(current, nullptr, nullptr, &points, at);
        const double cpu = processCpuSeconds() - c0;
        std::ostringstream o;
        for (const auto& p : res)
          o << "copy\t" << p.copy().tag() << '\t' << num(p.delay_ns) << '\t' << num(p.transition_ns) << '\t' << num(p.stop_ns) << '\t'
            << num(p.out_start_v) << '\t' << num(p.out_end_v) << '\t' << (p.has_charge ? num(p.charge_fc) : std::string("-")) << '\n';
        o << "done\t" << num(cpu) << '\t' << points << '\n';
        writeAll(out_fd, o.str());
        timing << "run\t" << current << "\tcpu\t" << num(cpu) << "\tpoints\t" << points << '\n';
        timing.flush();
      } else {
        throw Error("serve: unknown command '" + line + "'");
      }
    }
    return kExitOk;  // the parent closed the pipe
  } catch (const ControlledExit& e) {
    // The message on the worker's stderr first, then the answer on one line.
    std::cerr << "error: " << e.what() << std::endl;
    std::string m = e.what();
    for (auto& ch : m)
      if (ch == '\n') ch = ' ';
    try { writeAll(out_fd, "error " + m + "\n"); } catch (...) {}
    return kExitControlled;
  } catch (const std::exception& e) {
    std::cerr << "error: " << e.what() << std::endl;
    std::string m = e.what();
    for (auto& ch : m)
      if (ch == '\n') ch = ' ';
    try { writeAll(out_fd, "error " + m + "\n"); } catch (...) {}
    return kExitFailed;
  }
}

}  // namespace gbw::spice
