#include "stats/samples.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <random>
#include <sstream>

#include "core/error.h"

namespace gbw::stats {

SampleSet drawSamples(std::uint64_t seed, std::size_t n_samples, const std::vector<std::string>& devices,
                      const std::string& cell) {
  if (devices.empty()) throw Error("sample set: no devices");
  SampleSet s;
  s.seed = seed;
  s.cell = cell;
  s.devices = devices;
  std::mt19937_64 gen(seed);
  const double two_pi = 6.283185307179586476925286766559;
  auto uniform = [&]() { return (static_cast<double>(gen() >> 11) + 0.5) * 0x1.0p-53; };
  bool have_spare = false;
  double spare = 0;
  auto normal = [&]() {
    if (have_spare) {
      have_spare = false;
      return spare;
    }
    const double u1 = uniform(), u2 = uniform();
    const double r = std::sqrt(-2.0 * std::log(u1));
    spare = r * std::sin(two_pi * u2);
    have_spare = true;
    return r * std::cos(two_pi * u2);
  };
  s.z.assign(n_samples, std::vector<double>(devices.size()));
  for (auto& row : s.z)
    for (auto& v : row) v = normal();
  return s;
}

void writeSamples(const std::string& path, const SampleSet& s) {
  std::ofstream out(path);
  if (!out) throw Error("cannot write sample set " + path);
  out << "# GuardbandWatch sample set\n";
  out << "# generator: " << kGeneratorName << ", seed " << s.seed << "\n";
  out << "# cell: " << s.cell << "\n";
  out << "sample";
  for (const auto& d : s.devices) out << '\t' << d;
  out << '\n';
  char b[40];
  for (std::size_t k = 0; k < s.z.size(); ++k) {
    out << k;
    for (double v : s.z[k]) {
      std::snprintf(b, sizeof b, "%.17g", v);
      out << '\t' << b;
    }
    out << '\n';
  }
  if (!out) throw Error("write failed: " + path);
}

SampleSet readSamples(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read sample set " + path);
  SampleSet s;
  std::string line;
  bool header = false;
  int lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    if (line.empty()) continue;
    if (line[0] == '#') {
      const auto p = line.find("seed ");
      if (line.rfind("# generator:", 0) == 0 && p != std::string::npos)
        s.seed = std::stoull(line.substr(p + 5));
      if (line.rfind("# cell: ", 0) == 0) s.cell = line.substr(8);
      continue;
    }
    std::istringstream f(line);
    std::string tok;
    std::vector<std::string> cols;
    while (std::getline(f, tok, '\t')) cols.push_back(tok);
    if (!header) {
      if (cols.empty() || cols[0] != "sample") throw Error(path + ":" + std::to_string(lineno) + ": expected the header row 'sample ...'");
      s.devices.assign(cols.begin() + 1, cols.end());
      if (s.devices.empty()) throw Error(path + ": no device columns");
      header = true;
      continue;
    }
    if (cols.size() != s.devices.size() + 1)
      throw Error(path + ":" + std::to_string(lineno) + ": " + std::to_string(cols.size()) + " columns, expected " + std::to_string(s.devices.size() + 1));
    if (std::stoul(cols[0]) != s.z.size()) throw Error(path + ":" + std::to_string(lineno) + ": samples out of order");
    std::vector<double> row;
    for (std::size_t c = 1; c < cols.size(); ++c) {
      std::size_t used = 0;
      double v = 0;
      try {
        v = std::stod(cols[c], &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != cols[c].size() || !std::isfinite(v))
        throw Error(path + ":" + std::to_string(lineno) + ": not a number: '" + cols[c] + "'");
      row.push_back(v);
    }
    s.z.push_back(std::move(row));
  }
  if (!header) throw Error(path + ": no header row");
  if (s.z.empty()) throw Error(path + ": no samples");
  return s;
}

}  // namespace gbw::stats
