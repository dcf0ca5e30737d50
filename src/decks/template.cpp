#include "decks/template.h"

#include "core/error.h"

namespace gbw::decks {
namespace {

std::string renderScalars(const std::string& body, const std::map<std::string, std::string>& a,
                          const std::map<std::string, std::string>& b) {
  std::string out;
  std::size_t pos = 0;
  while (true) {
    const std::size_t open = body.find("{{", pos);
    if (open == std::string::npos) {
      out += body.substr(pos);
      break;
    }
    const std::size_t close = body.find("}}", open);
    if (close == std::string::npos) throw Error("deck template: unclosed '{{' at offset " + std::to_string(open));
    out += body.substr(pos, open - pos);
    const std::string name = body.substr(open + 2, close - open - 2);
    auto it = a.find(name);
    if (it != a.end()) {
      out += it->second;
    } else if ((it = b.find(name)) != b.end()) {
      out += it->second;
    } else {
      throw Error("deck template: no value for '{{" + name + "}}'");
    }
    pos = close + 2;
  }
  return out;
}

}  // namespace

std::string render(const std::string& tmpl, const Values& v) {
  std::string out;
  std::size_t pos = 0;
  while (true) {
    const std::size_t open = tmpl.find("{{#", pos);
    if (open == std::string::npos) {
      out += renderScalars(tmpl.substr(pos), v.scalars, {});
      break;
    }
    out += renderScalars(tmpl.substr(pos, open - pos), v.scalars, {});
    const std::size_t name_end = tmpl.find("}}", open);
    if (name_end == std::string::npos) throw Error("deck template: unclosed list tag");
    const std::string name = tmpl.substr(open + 3, name_end - open - 3);
    const std::string close_tag = "{{/" + name + "}}";
    const std::size_t close = tmpl.find(close_tag, name_end);
    if (close == std::string::npos) throw Error("deck template: list '" + name + "' is not closed");
    auto it = v.lists.find(name);
    if (it == v.lists.end()) throw Error("deck template: no list '" + name + "'");
    std::string body = tmpl.substr(name_end + 2, close - name_end - 2);
    if (!body.empty() && body[0] == '\n') body.erase(0, 1);
    for (const auto& entry : it->second) out += renderScalars(body, entry, v.scalars);
    pos = close + close_tag.size();
    if (pos < tmpl.size() && tmpl[pos] == '\n') ++pos;
  }
  return out;
}

}  // namespace gbw::decks
