// Liberty parse tree: groups, simple attributes `name : value ;`, complex attributes
// `name (v1, v2, ...) ;` and `define (...)`, as the flex scanner and bison parser build them.
// The reader (reader.cpp) turns this tree into the typed model of model.h.
#pragma once
#include <memory>
#include <string>
#include <vector>

namespace gbw::liberty {

struct LibValue {
  enum class Kind { Number, String, Word };
  Kind kind = Kind::Word;
  std::string text;  // the token text; strings without their quotes and line continuations
  double number = 0.0;  // set when kind == Number
  int line = 0;
};

struct LibGroup;

struct LibStatement {
  enum class Kind { Simple, Complex, Define, Group };
  Kind kind = Kind::Simple;
  std::string name;               // attribute name or group type
  std::vector<LibValue> values;   // Simple: one value; Complex/Define: the parenthesis list
  std::unique_ptr<LibGroup> group;  // Group only
  int line = 0;
};

struct LibGroup {
  std::string type;               // library, cell, pin, timing, cell_rise, ...
  std::vector<LibValue> params;   // the names in the parenthesis
  std::vector<LibStatement> children;
  int line = 0;      // line of the group type
  int end_line = 0;  // line of the closing brace
};

struct LibComment {
  std::string text;  // between /* and */, unchanged
  int line = 0;
  int end_line = 0;
};

struct ParseResult {
  std::unique_ptr<LibGroup> root;
  std::vector<LibComment> comments;
  std::string source;
};

// Parse Liberty text. Throws gbw::Error "<source>:<line>: <what>" on any lexical or syntax error.
ParseResult parseLibertyText(const std::string& text, const std::string& source_name);
// Read a file (plain or gzip-compressed, through zlib) and parse it.
ParseResult parseLibertyFile(const std::string& path);

// State shared by the scanner and the parser of one parse.
struct ParseContext {
  std::string source;
  int line = 1;
  std::string buf;         // string being scanned
  int token_line = 0;      // line where the current string or comment started
  std::string lex_error;   // first lexical error, with its line
  std::string parse_error; // first syntax error, with its line
  std::vector<int> open_groups;  // lines of the '{' not yet closed
  bool at_eof = false;
  std::unique_ptr<LibGroup> root;
  std::vector<LibComment> comments;
};

}  // namespace gbw::liberty
