// The sample set of the specification, section 4: a fixed seed and a stated generator give a
// table of standard-normal z per sample and device, written to the run folder as text.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace gbw::stats {

// The generator, stated: std::mt19937_64 (its output sequence is fixed by the C++ standard) seeded
// with the seed; each uniform u in (0, 1) is ((x >> 11) + 0.5) * 2^-53 of one 64-bit output; z
// pairs come from the Box-Muller transform z1 = sqrt(-2 ln u1) cos(2 pi u2),
// z2 = sqrt(-2 ln u1) sin(2 pi u2). Draws fill the table sample by sample, device by device.
constexpr const char* kGeneratorName =
    "std::mt19937_64, u = ((x >> 11) + 0.5) * 2^-53, Box-Muller (cos, sin) pairs, sample-major";

struct SampleSet {
  std::uint64_t seed = 0;
  std::string cell;
  std::vector<std::string> devices;      // converted netlist instance names
  std::vector<std::vector<double>> z;    // z[sample][device]
  std::size_t size() const { return z.size(); }
};

SampleSet drawSamples(std::uint64_t seed, std::size_t n_samples, const std::vector<std::string>& devices,
                      const std::string& cell);

// Written with 17 significant digits so that a reader gets the same doubles back.
void writeSamples(const std::string& path, const SampleSet& s);
SampleSet readSamples(const std::string& path);  // throws gbw::Error on a malformed file

}  // namespace gbw::stats
