/* Liberty parser: bison C++ (lalr1.cc) grammar of groups, simple attributes, complex attributes
   and define, after the grammar OpenSTA's Liberty reader uses. Attribute terminators `;` are
   optional as in Liberty practice; values in a complex attribute are separated by commas or by
   white space. */
%require "3.2"
%language "c++"
%define api.namespace {gbw::liberty::parse}
%define api.parser.class {Parser}
%define api.value.type variant
%define api.token.constructor
%define parse.error verbose

%code requires {
#include <memory>
#include <string>
#include <vector>
#include "liberty/tree.h"
namespace gbw::liberty {
struct Tok {
  std::string text;
  int line = 0;
};
}  // namespace gbw::liberty
typedef void* yyscan_t;
}

%param {yyscan_t scanner} {gbw::liberty::ParseContext& ctx}

%code provides {
namespace gbw::liberty::parse {
// The scanner's entry (scanner.l); the parser calls it as yylex.
Parser::symbol_type nextToken(yyscan_t scanner, gbw::liberty::ParseContext& ctx);
inline Parser::symbol_type yylex(yyscan_t scanner, gbw::liberty::ParseContext& ctx) {
  return nextToken(scanner, ctx);
}
}  // namespace gbw::liberty::parse
}

%code {
#include <cstdlib>
namespace {
using gbw::liberty::LibValue;
LibValue makeValue(gbw::liberty::Tok&& t, LibValue::Kind kind) {
  LibValue v;
  v.kind = kind;
  v.line = t.line;
  v.text = std::move(t.text);
  if (kind == LibValue::Kind::Number) v.number = std::strtod(v.text.c_str(), nullptr);
  return v;
}
}  // namespace
}

%token <gbw::liberty::Tok> WORD STRING NUMBER
%token <int> RBRACE
%token LPAREN "(" RPAREN ")" LBRACE "{" COLON ":" SEMI ";" COMMA ","
%token LEXERR "invalid token"
%token END 0 "end of file"

%type <std::unique_ptr<gbw::liberty::LibGroup>> group
%type <std::vector<gbw::liberty::LibStatement>> statements
%type <gbw::liberty::LibStatement> statement
%type <gbw::liberty::LibValue> value
%type <std::vector<gbw::liberty::LibValue>> values values_opt

%%

file
  : group { ctx.root = std::move($1); }
  ;

group
  : WORD "(" values_opt ")" "{" statements RBRACE
    {
      $$ = std::make_unique<gbw::liberty::LibGroup>();
      $$->type = std::move($1.text);
      $$->line = $1.line;
      $$->params = std::move($3);
      $$->children = std::move($6);
      $$->end_line = $7;
    }
  ;

statements
  : %empty {}
  | statements statement { $$ = std::move($1); $$.push_back(std::move($2)); }
  ;

statement
  : WORD ":" value semi_opt
    {
      $$.kind = gbw::liberty::LibStatement::Kind::Simple;
      $$.line = $1.line;
      $$.name = std::move($1.text);
      $$.values.push_back(std::move($3));
    }
  | WORD "(" values_opt ")" semi_opt
    {
      const bool def = $1.text == "define" || $1.text == "define_group" ||
                       $1.text == "define_cell_area";
      $$.kind = def ? gbw::liberty::LibStatement::Kind::Define
                    : gbw::liberty::LibStatement::Kind::Complex;
      $$.line = $1.line;
      $$.name = std::move($1.text);
      $$.values = std::move($3);
    }
  | group
    {
      $$.kind = gbw::liberty::LibStatement::Kind::Group;
      $$.line = $1->line;
      $$.name = $1->type;
      $$.group = std::move($1);
    }
  ;

semi_opt
  : %empty
  | ";"
  ;

values_opt
  : %empty {}
  | values { $$ = std::move($1); }
  ;

values
  : value { $$.push_back(std::move($1)); }
  | values "," value { $$ = std::move($1); $$.push_back(std::move($3)); }
  | values value { $$ = std::move($1); $$.push_back(std::move($2)); }
  ;

value
  : NUMBER { $$ = makeValue(std::move($1), LibValue::Kind::Number); }
  | STRING { $$ = makeValue(std::move($1), LibValue::Kind::String); }
  | WORD { $$ = makeValue(std::move($1), LibValue::Kind::Word); }
  ;

%%

void gbw::liberty::parse::Parser::error(const std::string& msg) {
  if (!ctx.parse_error.empty()) return;
  ctx.parse_error = ctx.source + ":" + std::to_string(ctx.line) + ": " + msg;
  if (ctx.at_eof && !ctx.open_groups.empty())
    ctx.parse_error += " (the file ends inside the group opened on line " +
                       std::to_string(ctx.open_groups.back()) + ")";
}
