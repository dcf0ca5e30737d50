// The check that no committed file holds an absolute path of the machine (issue 6, item 6).
// Machine paths: the source tree's own absolute path (and the main tree's, for a git worktree),
// the build folder's, $PDK_ROOT's value, $HOME's value, and anything in /tmp and in the folder
// above the source tree. A hit is a needle that starts a path: not preceded by a character that
// continues a word or a path (so "$out/tmp/x" is not a hit), and for a root not followed by one (a
// $PDK_ROOT of "/x/pdk" is not found in "/x/pdk2"); the /tmp and folder-above needles count only
// when a name follows their slash (a bare "/tmp" is every machine's). Rows of
// tests/repo/path_allow.tsv (file, needle kind, reason) accept
// the hits of one kind in one file, each with its reason.
#pragma once
#include <sys/stat.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace gbw::repo {

struct Needle {
  std::string text;  // $PDK_ROOT's value, or the /tmp needle with its slash
  std::string kind;  // "$PDK_ROOT", "/tmp/", "source tree", ...
  bool needs_name_after = false;
};

struct Hit {
  std::string file;
  int line = 0;
  std::string kind, needle, text;
  std::string describe() const { return file + ":" + std::to_string(line) + ": " + kind + " path '" + needle + "' in: " + text; }
};

struct Allow {
  std::string file, kind, reason;
};

inline bool continuesWord(char c) {
  return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_' || c == '.' || c == '-' ||
         c == '~' || c == '$' || c == '}' || c == '/';
}
inline bool nameChar(char c) {
  return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_' || c == '.' || c == '-';
}

// The hits of `needles` in one line of text.
inline std::vector<std::pair<const Needle*, std::size_t>> lineHits(const std::string& line, const std::vector<Needle>& needles) {
  std::vector<std::pair<const Needle*, std::size_t>> out;
  for (const auto& n : needles) {
    if (n.text.empty()) continue;
    for (std::size_t p = line.find(n.text); p != std::string::npos; p = line.find(n.text, p + 1)) {
      if (p > 0 && continuesWord(line[p - 1])) continue;
      const std::size_t e = p + n.text.size();
      if (n.needs_name_after) {
        if (e >= line.size() || !nameChar(line[e])) continue;
      } else if (e < line.size() && nameChar(line[e])) {
        continue;
      }
      out.push_back({&n, p});
      break;
    }
  }
  return out;
}

inline std::string trimSlash(std::string s) {
  while (s.size() > 1 && s.back() == '/') s.pop_back();
  return s;
}

inline std::string realOf(const std::string& p) {
  char* r = realpath(p.c_str(), nullptr);
  if (!r) return p;
  std::string s = r;
  std::free(r);
  return s;
}

// The output of a command; throws when it cannot run or exits nonzero.
inline std::string commandOutput(const std::string& cmd) {
  FILE* f = popen(cmd.c_str(), "r");
  if (!f) throw std::runtime_error("cannot run: " + cmd);
  std::string out;
  char buf[65536];
  for (std::size_t n; (n = std::fread(buf, 1, sizeof buf, f)) > 0;) out.append(buf, n);
  const int st = pclose(f);
  if (st != 0) throw std::runtime_error("'" + cmd + "' failed (status " + std::to_string(st) + ")");
  return out;
}

// The committed files of the source tree (git ls-files), relative to its root. Throws when git
// cannot list them: a check that cannot run fails.
inline std::vector<std::string> committedFiles(const std::string& root) {
  const std::string out = commandOutput("git -C '" + root + "' ls-files -z");
  std::vector<std::string> files;
  std::string cur;
  for (char c : out) {
    if (c == '\0') {
      if (!cur.empty()) files.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  if (files.empty()) throw std::runtime_error("git ls-files listed no file in " + root);
  return files;
}

// The machine's paths. Throws when one that must be known is not ($PDK_ROOT unset).
inline std::vector<Needle> machineNeedles(const std::string& root, const std::string& build_dir) {
  std::vector<Needle> n;
  auto add = [&](const std::string& p, const std::string& kind) {
    const std::string t = trimSlash(p);
    if (t.empty() || t == "/" || t[0] != '/') return;
    for (const auto& x : n)
      if (x.text == t) return;
    n.push_back({t, kind, false});
  };
  add(root, "source tree");
  add(realOf(root), "source tree");
  try {
    // A git worktree: the main tree beside it.
    std::string common = commandOutput("git -C '" + root + "' rev-parse --path-format=absolute --git-common-dir");
    while (!common.empty() && (common.back() == '\n' || common.back() == '\r')) common.pop_back();
    if (common.size() > 5 && common.compare(common.size() - 5, 5, "/.git") == 0) add(common.substr(0, common.size() - 5), "source tree");
  } catch (const std::exception&) {
  }
  if (!build_dir.empty()) {
    add(build_dir, "build folder");
    add(realOf(build_dir), "build folder");
  }
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk || !*pdk) throw std::runtime_error("$PDK_ROOT is not set: its value cannot be looked for");
  add(pdk, "$PDK_ROOT");
  add(realOf(pdk), "$PDK_ROOT");
  if (const char* home = std::getenv("HOME"); home && *home) {
    add(home, "$HOME");
    add(realOf(home), "$HOME");
  }
  n.push_back({"/tmp/", "/tmp/", true});
  // The folder that holds the source tree (where a clone's siblings, such as the shared folder,
  // live), found from the tree itself rather than written here.
  {
    const std::string t = trimSlash(realOf(root));
    const auto s = t.rfind('/');
    if (s != std::string::npos && s > 0) n.push_back({t.substr(0, s) + "/", "folder above the source tree", true});
  }
  return n;
}

inline std::vector<Allow> readAllow(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::vector<Allow> out;
  int lineno = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (l.empty() || l[0] == '#') continue;
    std::vector<std::string> c;
    std::istringstream f(l);
    for (std::string t; std::getline(f, t, '\t');) c.push_back(t);
    if (c.size() == 3 && c[0] == "file" && c[1] == "kind") continue;
    if (c.size() != 3 || c[2].empty()) throw std::runtime_error(path + ":" + std::to_string(lineno) + ": file, kind and reason expected");
    out.push_back({c[0], c[1], c[2]});
  }
  return out;
}

// Scans `files` (relative to root, or absolute) for the needles; returns every hit not accepted
// by `allow`. Files holding a NUL byte (binary) are skipped. Throws when a listed file cannot be
// read.
inline std::vector<Hit> scan(const std::string& root, const std::vector<std::string>& files, const std::vector<Needle>& needles,
                             const std::vector<Allow>& allow) {
  std::vector<Hit> hits;
  for (const auto& f : files) {
    const std::string path = !f.empty() && f[0] == '/' ? f : root + "/" + f;
    struct stat st {};
    if (lstat(path.c_str(), &st) != 0) throw std::runtime_error("cannot read the committed file " + path);
    if (S_ISLNK(st.st_mode)) continue;  // a link's target is its own committed file or outside
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read the committed file " + path);
    std::ostringstream s;
    s << in.rdbuf();
    const std::string text = s.str();
    if (text.find('\0') != std::string::npos) continue;
    std::istringstream lines(text);
    int lineno = 0;
    for (std::string l; std::getline(lines, l);) {
      ++lineno;
      for (const auto& [n, at] : lineHits(l, needles)) {
        bool ok = false;
        for (const auto& a : allow)
          if (a.file == f && a.kind == n->kind) ok = true;
        if (!ok) hits.push_back({f, lineno, n->kind, n->text, l.size() > 200 ? l.substr(0, 200) + "..." : l});
      }
    }
  }
  return hits;
}

}  // namespace gbw::repo
