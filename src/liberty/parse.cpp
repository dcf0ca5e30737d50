// Reading a Liberty file (plain or gzip-compressed through zlib) and running the flex/bison parser.
#include <zlib.h>

#include <cerrno>
#include <cstring>
#include <string>
#include <sys/stat.h>

#include "core/error.h"
#include "liberty/tree.h"

namespace gbw::liberty {

void runLibertyParser(const char* data, std::size_t size, ParseContext& ctx);

ParseResult parseLibertyText(const std::string& text, const std::string& source_name) {
  ParseContext ctx;
  ctx.source = source_name;
  runLibertyParser(text.data(), text.size(), ctx);
  if (!ctx.lex_error.empty()) throw Error("Liberty: " + ctx.lex_error);
  if (!ctx.parse_error.empty()) throw Error("Liberty: " + ctx.parse_error);
  if (!ctx.root) throw Error("Liberty: " + source_name + ": no library group found");
  ParseResult r;
  r.root = std::move(ctx.root);
  r.comments = std::move(ctx.comments);
  r.source = source_name;
  return r;
}

static std::string readWholeFile(const std::string& path) {
  struct stat st {};
  if (::stat(path.c_str(), &st) != 0)
    throw Error("Liberty: cannot open file " + path + ": " + std::strerror(errno));
  if (S_ISDIR(st.st_mode)) throw Error("Liberty: " + path + " is a directory, not a Liberty file");
  // gzopen reads plain files unchanged and gzip files decompressed.
  gzFile f = gzopen(path.c_str(), "rb");
  if (!f) throw Error("Liberty: cannot open file " + path);
  gzbuffer(f, 1 << 17);
  std::string out;
  out.reserve(static_cast<std::size_t>(st.st_size) + 1);
  char buf[1 << 16];
  for (;;) {
    int n = gzread(f, buf, sizeof buf);
    if (n < 0) {
      int errnum = 0;
      std::string msg = gzerror(f, &errnum);
      gzclose(f);
      throw Error("Liberty: cannot read file " + path + ": " + msg);
    }
    if (n == 0) break;
    out.append(buf, static_cast<std::size_t>(n));
  }
  int errnum = 0;
  const char* msg = gzerror(f, &errnum);
  if (errnum != Z_OK && errnum != Z_STREAM_END) {
    std::string m = msg ? msg : "zlib error";
    gzclose(f);
    throw Error("Liberty: cannot read file " + path + ": " + m);
  }
  gzclose(f);
  return out;
}

ParseResult parseLibertyFile(const std::string& path) {
  return parseLibertyText(readWholeFile(path), path);
}

}  // namespace gbw::liberty
