// `when` strings compared as Boolean expressions.
#include <gtest/gtest.h>

#include "core/error.h"
#include "liberty/boolexpr.h"

using gbw::liberty::equivalentWhen;

TEST(LibertyWhen, EqualButDifferentTextIsEquivalent) {
  EXPECT_TRUE(equivalentWhen("(!B&!C&!D)", "!B&!C&!D"));
  EXPECT_TRUE(equivalentWhen("(!B&!C&!D)", "!(B|C|D)"));
  EXPECT_TRUE(equivalentWhen("!B&!C&!D", "B' C' D'"));       // postfix not, space as and
  EXPECT_TRUE(equivalentWhen("!B*!C*!D", "!(B+C+D)"));
  EXPECT_TRUE(equivalentWhen("A^B", "(A&!B)|(!A&B)"));
  EXPECT_TRUE(equivalentWhen("A B + C", "(A&B)|C"));         // and binds tighter than or
  EXPECT_TRUE(equivalentWhen("!A^B", "(!A)^B"));
  EXPECT_TRUE(equivalentWhen("A | !A", "1"));
  EXPECT_TRUE(equivalentWhen("A & !A", "0"));
  EXPECT_TRUE(equivalentWhen("(A)(B)", "B&A"));
  EXPECT_TRUE(equivalentWhen("A[0]&!A[1]", "!A[1] A[0]"));
  EXPECT_TRUE(equivalentWhen("", ""));
}

TEST(LibertyWhen, DifferentIsNotEquivalent) {
  EXPECT_FALSE(equivalentWhen("(!B&!C&!D)", "(!B&!C)"));      // fewer side inputs
  EXPECT_FALSE(equivalentWhen("!B&!C&!D", "B&!C&!D"));
  EXPECT_FALSE(equivalentWhen("A B + C", "A (B + C)"));
  EXPECT_FALSE(equivalentWhen("A^B", "A|B"));
  EXPECT_FALSE(equivalentWhen("A", "a"));                     // names are case-sensitive
  EXPECT_FALSE(equivalentWhen("", "!B"));
  EXPECT_FALSE(equivalentWhen("!B", ""));
}

TEST(LibertyWhen, GarbledThrows) {
  EXPECT_THROW(equivalentWhen("(!B&!C", "!B&!C"), gbw::Error);
  EXPECT_THROW(equivalentWhen("!B&!C", "!B&&!C"), gbw::Error);
  EXPECT_THROW(equivalentWhen("A + ", "A"), gbw::Error);
  EXPECT_THROW(equivalentWhen("A # B", "A"), gbw::Error);
  EXPECT_THROW(equivalentWhen("A)", "A"), gbw::Error);
  EXPECT_THROW(equivalentWhen("A", "2B"), gbw::Error);
  try {
    equivalentWhen("(!B&!C", "!B");
    FAIL() << "no error";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("(!B&!C"), std::string::npos) << e.what();
  }
}
