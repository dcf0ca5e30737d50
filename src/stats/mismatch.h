// The kit's own local-mismatch expression (specification, section 4), read from the kit's model
// files at run time and evaluated here: for a device of a given model and size, the threshold
// shift `delvto` as a function of its standard-normal draw z.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace gbw::stats {

// Evaluates a SPICE parameter expression (+ - * / unary minus, parentheses, numbers with SPICE
// scale suffixes, sqrt, agauss) with identifiers looked up through `lookup`.
// agauss(mu, avar, sig) evaluates to mu + avar / sig * z. Throws gbw::Error naming the text on a
// syntax error, an unknown function or identifier.
class Expression {
 public:
  using Lookup = double (*)(const std::string& name, void* ctx);
  static double evaluate(const std::string& text, Lookup lookup, void* ctx, double z);
};

class MismatchModel {
 public:
  // Reads the `.lib <section>` block of the combined library (its .param lines and included
  // parameter files), models_global.spice, and the device subcircuits of models_fet.spice.
  static MismatchModel load(const std::string& combined_lib, const std::string& section);

  // delvto of one device instance as the kit's subcircuit computes it, with MC_MM_SWITCH = 1 and
  // its AGAUSS draw equal to z. model is "sky130_fd_pr__nfet_01v8" or "..._pfet_01v8_hvt"; w and
  // l in µm (the kit's scale); mult is the CDL-free default 1.
  double delvto(const std::string& model, double w, double l, double z) const;
  // Shift per unit draw: delvto(z = 1) - delvto(z = 0) (the expression is linear in z).
  double coefficient(const std::string& model, double w, double l) const;

  const std::string& section() const { return section_; }

 private:
  struct Subckt {
    std::vector<std::pair<std::string, std::string>> params;  // in order, raw value text
    std::string delvto;                                       // the M line's delvto expression
  };
  std::string section_;
  std::map<std::string, std::string> globals_;  // name -> raw value text (last definition wins)
  std::map<std::string, Subckt> subckts_;
};

}  // namespace gbw::stats
