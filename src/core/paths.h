// Paths as written into files that may be committed (the GuardbandWatch issue 6, item 6: no path
// of the machine in a committed file). A path under $PDK_ROOT is written "$PDK_ROOT/...", one in
// the run folder "<run folder>/...", one in the repository relative to its root, any other
// absolute path by its file name only. The repository root is the source tree this program was
// built from (GBW_REPO_ROOT, set by src/core/CMakeLists.txt); it is never written itself.
#pragma once
#include <unistd.h>

#include <cstdlib>
#include <string>
#include <vector>

namespace gbw {

inline std::string repositoryRoot() {
#ifdef GBW_REPO_ROOT
  return GBW_REPO_ROOT;
#else
  return "";
#endif
}

namespace detail {
inline std::string trimSlash(std::string s) {
  while (s.size() > 1 && s.back() == '/') s.pop_back();
  return s;
}
// `path` starts with folder `root` (as a whole path component): the rest after "root/", or
// "" for the root itself; false when not under it.
inline bool under(const std::string& path, const std::string& root, std::string* rest) {
  if (root.empty() || root == "/") return false;
  if (path == root) {
    *rest = "";
    return true;
  }
  if (path.size() > root.size() && path.compare(0, root.size(), root) == 0 && path[root.size()] == '/') {
    *rest = path.substr(root.size() + 1);
    return true;
  }
  return false;
}
inline std::string cwd() {
  char b[4096];
  return getcwd(b, sizeof b) ? std::string(b) : std::string();
}
}  // namespace detail

// The form of `path` that may be written into a committed file. A relative path is taken against
// the working folder. `run_dir` (absolute; may be empty) is named "<run folder>".
inline std::string portablePath(const std::string& path_in, const std::string& run_dir = "") {
  if (path_in.empty()) return path_in;
  std::string path = path_in;
  if (path[0] != '/') {
    const std::string here = detail::cwd();
    if (here.empty()) return path_in;
    path = here + "/" + path_in;
  }
  std::string rest;
  const char* pdk = std::getenv("PDK_ROOT");
  if (pdk && detail::under(path, detail::trimSlash(pdk), &rest)) return rest.empty() ? "$PDK_ROOT" : "$PDK_ROOT/" + rest;
  if (!run_dir.empty() && detail::under(path, detail::trimSlash(run_dir), &rest))
    return rest.empty() ? "<run folder>" : "<run folder>/" + rest;
  if (detail::under(path, detail::trimSlash(repositoryRoot()), &rest)) return rest.empty() ? "." : rest;
  // A path given relative to the working folder and outside every known root stays as given.
  if (path_in[0] != '/') return path_in;
  const auto slash = path.rfind('/');
  return slash == std::string::npos ? path : path.substr(slash + 1);
}

// A text (a command line, a message) with every machine path replaced: each word, or the value
// after '=' in a word, that starts with '/' goes through portablePath; known roots inside longer
// words ($PDK_ROOT's value, the run folder, the repository root, $HOME) are replaced where they
// appear.
inline std::string portableText(const std::string& text, const std::string& run_dir = "") {
  // Known roots, longest first so that a run folder inside the repository is named as such.
  std::vector<std::pair<std::string, std::string>> roots;
  if (!run_dir.empty() && run_dir != "/") roots.push_back({detail::trimSlash(run_dir), "<run folder>"});
  const std::string repo = detail::trimSlash(repositoryRoot());
  if (!repo.empty() && repo != "/") roots.push_back({repo, "."});
  if (const char* pdk = std::getenv("PDK_ROOT"); pdk && *pdk && std::string(pdk) != "/")
    roots.push_back({detail::trimSlash(pdk), "$PDK_ROOT"});
  if (const char* home = std::getenv("HOME"); home && *home && std::string(home) != "/")
    roots.push_back({detail::trimSlash(home), "~"});
  for (std::size_t a = 0; a < roots.size(); ++a)
    for (std::size_t b = a + 1; b < roots.size(); ++b)
      if (roots[b].first.size() > roots[a].first.size()) std::swap(roots[a], roots[b]);
  std::string out;
  std::size_t i = 0;
  auto pathChar = [](char c) { return c != ' ' && c != '\t' && c != '\n' && c != '"' && c != '\'' && c != ',' && c != ';' && c != ')'; };
  while (i < text.size()) {
    const bool boundary = i == 0 || text[i - 1] == ' ' || text[i - 1] == '\t' || text[i - 1] == '\n' || text[i - 1] == '=' ||
                          text[i - 1] == '"' || text[i - 1] == '\'' || text[i - 1] == '(' || text[i - 1] == ':';
    if (text[i] == '/' && boundary) {
      std::size_t j = i;
      while (j < text.size() && pathChar(text[j])) ++j;
      std::string word = text.substr(i, j - i);
      std::string trail;
      while (word.size() > 1 && (word.back() == '.' || word.back() == ':')) {
        trail.insert(trail.begin(), word.back());
        word.pop_back();
      }
      std::string rest, repl;
      bool done = false;
      for (const auto& [root, name] : roots)
        if (detail::under(word, root, &rest)) {
          repl = rest.empty() ? name : (name == "." ? rest : name + "/" + rest);
          done = true;
          break;
        }
      if (!done) {
        const auto slash = word.rfind('/');
        repl = slash + 1 < word.size() ? word.substr(slash + 1) : std::string("<path>");
      }
      out += repl + trail;
      i = j;
      continue;
    }
    out += text[i++];
  }
  return out;
}

}  // namespace gbw
