// Liberty Boolean expressions: recursive-descent parser into a small tree, truth-table comparison.
#include "liberty/boolexpr.h"

#include <algorithm>
#include <cctype>
#include <cstdint>
#include <memory>

#include "core/error.h"

namespace gbw::liberty {

namespace {

constexpr std::size_t kMaxVariables = 24;  // 2^24 rows: larger truth tables are refused

struct Node {
  enum class Op { Var, Const, Not, And, Or, Xor };
  Op op = Op::Const;
  bool value = false;  // Const
  int var = -1;        // Var: index into the variable list
  std::unique_ptr<Node> a, b;
};

class ExprParser {
 public:
  ExprParser(const std::string& text, std::vector<std::string>& vars) : s_(text), vars_(vars) {}

  std::unique_ptr<Node> parse() {
    skipSpace();
    if (pos_ >= s_.size()) fail("empty expression");
    auto n = parseOr();
    skipSpace();
    if (pos_ < s_.size()) fail(std::string("unexpected '") + s_[pos_] + "'");
    return n;
  }

 private:
  const std::string& s_;
  std::vector<std::string>& vars_;
  std::size_t pos_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    throw Error("Boolean expression \"" + s_ + "\": " + what + " at position " +
                std::to_string(pos_ + 1));
  }

  void skipSpace() {
    while (pos_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[pos_]))) ++pos_;
  }

  static bool identStart(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
  }
  static bool identChar(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' ||
           c == '.' || c == '$';
  }

  // True when the next character can begin an operand: then white space between operands is AND.
  bool operandStarts() {
    skipSpace();
    if (pos_ >= s_.size()) return false;
    const char c = s_[pos_];
    return identStart(c) || c == '(' || c == '!' || c == '0' || c == '1';
  }

  static std::unique_ptr<Node> binary(Node::Op op, std::unique_ptr<Node> a, std::unique_ptr<Node> b) {
    auto n = std::make_unique<Node>();
    n->op = op;
    n->a = std::move(a);
    n->b = std::move(b);
    return n;
  }

  std::unique_ptr<Node> parseOr() {
    auto left = parseAnd();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && (s_[pos_] == '+' || s_[pos_] == '|')) {
        ++pos_;
        left = binary(Node::Op::Or, std::move(left), parseAnd());
      } else {
        return left;
      }
    }
  }

  std::unique_ptr<Node> parseAnd() {
    auto left = parseXor();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && (s_[pos_] == '&' || s_[pos_] == '*')) {
        ++pos_;
        left = binary(Node::Op::And, std::move(left), parseXor());
      } else if (operandStarts()) {
        left = binary(Node::Op::And, std::move(left), parseXor());
      } else {
        return left;
      }
    }
  }

  std::unique_ptr<Node> parseXor() {
    auto left = parseUnary();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && s_[pos_] == '^') {
        ++pos_;
        left = binary(Node::Op::Xor, std::move(left), parseUnary());
      } else {
        return left;
      }
    }
  }

  std::unique_ptr<Node> parseUnary() {
    skipSpace();
    if (pos_ >= s_.size()) fail("operand expected, found the end");
    std::unique_ptr<Node> n;
    if (s_[pos_] == '!') {
      ++pos_;
      n = std::make_unique<Node>();
      n->op = Node::Op::Not;
      n->a = parseUnary();
      return n;  // a postfix ' after !X applies to X through parseUnary's own loop
    }
    n = parsePrimary();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && s_[pos_] == '\'') {
        ++pos_;
        auto m = std::make_unique<Node>();
        m->op = Node::Op::Not;
        m->a = std::move(n);
        n = std::move(m);
      } else {
        return n;
      }
    }
  }

  std::unique_ptr<Node> parsePrimary() {
    skipSpace();
    if (pos_ >= s_.size()) fail("operand expected, found the end");
    const char c = s_[pos_];
    if (c == '(') {
      ++pos_;
      auto n = parseOr();
      skipSpace();
      if (pos_ >= s_.size() || s_[pos_] != ')') fail("')' expected");
      ++pos_;
      return n;
    }
    if (c == '0' || c == '1') {
      ++pos_;
      if (pos_ < s_.size() && identChar(s_[pos_])) fail("a name cannot start with a digit");
      auto n = std::make_unique<Node>();
      n->op = Node::Op::Const;
      n->value = c == '1';
      return n;
    }
    if (identStart(c)) {
      std::size_t start = pos_;
      while (pos_ < s_.size() && identChar(s_[pos_])) ++pos_;
      std::string name = s_.substr(start, pos_ - start);
      auto it = std::find(vars_.begin(), vars_.end(), name);
      int idx = static_cast<int>(it - vars_.begin());
      if (it == vars_.end()) vars_.push_back(name);
      auto n = std::make_unique<Node>();
      n->op = Node::Op::Var;
      n->var = idx;
      return n;
    }
    fail(std::string("operand expected, found '") + c + "'");
  }
};

bool eval(const Node& n, std::uint64_t bits) {
  switch (n.op) {
    case Node::Op::Var:
      return (bits >> n.var) & 1u;
    case Node::Op::Const:
      return n.value;
    case Node::Op::Not:
      return !eval(*n.a, bits);
    case Node::Op::And:
      return eval(*n.a, bits) && eval(*n.b, bits);
    case Node::Op::Or:
      return eval(*n.a, bits) || eval(*n.b, bits);
    case Node::Op::Xor:
      return eval(*n.a, bits) != eval(*n.b, bits);
  }
  return false;
}

bool blank(const std::string& s) {
  return std::all_of(s.begin(), s.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); });
}

}  // namespace

std::vector<std::string> boolVariables(const std::string& expr) {
  std::vector<std::string> vars;
  ExprParser(expr, vars).parse();
  return vars;
}

bool evaluateBool(const std::string& expr, const std::vector<std::string>& true_vars) {
  std::vector<std::string> vars;
  auto tree = ExprParser(expr, vars).parse();
  std::uint64_t bits = 0;
  for (std::size_t i = 0; i < vars.size(); ++i)
    if (std::find(true_vars.begin(), true_vars.end(), vars[i]) != true_vars.end())
      bits |= std::uint64_t{1} << i;
  return eval(*tree, bits);
}

bool equivalentWhen(const std::string& a, const std::string& b) {
  const bool ea = blank(a), eb = blank(b);
  if (ea || eb) return ea && eb;
  // One variable list shared by both expressions: the union, each name one bit.
  std::vector<std::string> vars;
  auto ta = ExprParser(a, vars).parse();
  auto tb = ExprParser(b, vars).parse();
  if (vars.size() > kMaxVariables)
    throw Error("Boolean expressions \"" + a + "\" and \"" + b + "\" hold " +
                std::to_string(vars.size()) + " variables, more than the " +
                std::to_string(kMaxVariables) + " a truth table is built for");
  const std::uint64_t rows = std::uint64_t{1} << vars.size();
  for (std::uint64_t r = 0; r < rows; ++r)
    if (eval(*ta, r) != eval(*tb, r)) return false;
  return true;
}

}  // namespace gbw::liberty
