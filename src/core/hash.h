// The project's content hash: 64-bit FNV-1a (offset basis 0xcbf29ce484222325, prime
// 0x100000001b3) over bytes, written as "fnv1a64:" and 16 lower-case hex digits. The sample-set
// hash of a run folder is this hash of samples.tsv exactly as stored on disk (docs/formats.md, "Sample-set and file hashes"); the run record (run.tsv) uses it for every file it names.
#pragma once
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <string>

#include "core/error.h"

namespace gbw {

constexpr std::uint64_t kFnv1a64Basis = 0xcbf29ce484222325ULL;
constexpr std::uint64_t kFnv1a64Prime = 0x100000001b3ULL;

inline std::uint64_t fnv1a64(const std::string& bytes, std::uint64_t h = kFnv1a64Basis) {
  for (unsigned char c : bytes) {
    h ^= c;
    h *= kFnv1a64Prime;
  }
  return h;
}

// "fnv1a64:0123456789abcdef"
inline std::string hashText(std::uint64_t h) {
  char b[40];
  std::snprintf(b, sizeof b, "fnv1a64:%016llx", static_cast<unsigned long long>(h));
  return b;
}

inline std::string textHash(const std::string& bytes) { return hashText(fnv1a64(bytes)); }

// Every byte of a file; throws gbw::Error naming it when it cannot be read.
inline std::string fileBytes(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path);
  std::string s((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  if (in.bad()) throw Error("cannot read " + path);
  return s;
}

inline std::string fileHash(const std::string& path) { return textHash(fileBytes(path)); }

}  // namespace gbw
