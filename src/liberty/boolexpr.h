// Liberty Boolean expressions (`function`, `three_state`, `when`) compared by truth table.
#pragma once
#include <string>
#include <vector>

namespace gbw::liberty {

// Variables of an expression in first-appearance order. Throws gbw::Error on a garbled expression.
std::vector<std::string> boolVariables(const std::string& expr);

// Value of an expression for the variables set to true in `true_vars` (all others false).
bool evaluateBool(const std::string& expr, const std::vector<std::string>& true_vars);

// True when both expressions have the same truth table over the union of their variables.
// Operators as Liberty writes them: ! and postfix ' (not), & * and white space between operands
// (and), + | (or), ^ (xor), parentheses, constants 0 and 1. Precedence from loose to tight:
// or, and, xor, not. Two empty strings (no `when`) are equal; an empty and a non-empty one are not.
// Throws gbw::Error naming the expression on a garbled expression.
bool equivalentWhen(const std::string& a, const std::string& b);

}  // namespace gbw::liberty
