// A small renderer for the SPICE deck templates of src/decks: {{name}} is replaced by a value,
// {{#list}} ... {{/list}} repeats its body for each entry of a list. An unknown name, an
// unclosed list or a value left unused is an error: a deck is never rendered half-filled.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace gbw::decks {

struct Values {
  std::map<std::string, std::string> scalars;
  std::map<std::string, std::vector<std::map<std::string, std::string>>> lists;
};

std::string render(const std::string& tmpl, const Values& v);

}  // namespace gbw::decks
