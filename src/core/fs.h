// Small file-system helpers shared by the parts of GuardbandWatch.
#pragma once
#include <sys/stat.h>

#include <cstdlib>
#include <string>

#include "core/error.h"

namespace gbw {

// Creates a folder and its parents; throws gbw::Error when it cannot.
inline void makeDirs(const std::string& path) {
  std::string cur;
  for (std::size_t i = 0; i <= path.size(); ++i) {
    if ((i == path.size() || path[i] == '/') && !cur.empty()) mkdir(cur.c_str(), 0755);
    if (i < path.size()) cur += path[i];
  }
  struct stat st {};
  if (stat(path.c_str(), &st) != 0 || !S_ISDIR(st.st_mode)) throw Error("cannot create folder " + path);
}

// The absolute form of an existing path; throws gbw::Error when it does not exist.
inline std::string absolutePath(const std::string& path) {
  char* abs = realpath(path.c_str(), nullptr);
  if (!abs) throw Error("cannot resolve " + path);
  std::string out = abs;
  std::free(abs);
  return out;
}

}  // namespace gbw
