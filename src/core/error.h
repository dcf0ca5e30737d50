// Errors of GuardbandWatch: every failure is an exception that names what was looked for or what
// failed; no failure is turned into a default value.
#pragma once
#include <stdexcept>
#include <string>

namespace gbw {

class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& what) : std::runtime_error(what) {}
};

}  // namespace gbw
