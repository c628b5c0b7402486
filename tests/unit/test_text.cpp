#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdexcept>

#include "vardo/text.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace vardo;

namespace {
struct CaseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};
}  // namespace

TEST_CASE("text: a number is the whole word and finite", "[text]") {
  CHECK(text::number<CaseError>("1.5e-9", "case") == 1.5e-9);
  CHECK_THROWS_AS(text::number<CaseError>("1.5e-9x", "case"), CaseError);
  CHECK_THROWS_AS(text::number<CaseError>("", "case"), CaseError);
  CHECK_THROWS_AS(text::number<CaseError>("nan", "case"), CaseError);
  CHECK_THROWS_AS(text::number<CaseError>("1e999", "case"), CaseError);
  CHECK_THROWS_WITH(text::number<CaseError>("abc", "line 3"), ContainsSubstring("line 3: 'abc' is not a number"));
}

TEST_CASE("text: a missing file fails with its own error", "[text]") {
  CHECK_THROWS_AS(text::read_text<CaseError>(VARDO_ROOT "/tests/cases/nokit/missing.txt", "case"), CaseError);
  CHECK_THROWS_AS(text::read_text<CaseError>("", "case"), CaseError);
}

TEST_CASE("text: split, fmt and quote", "[text]") {
  CHECK(text::split("  a b\tc \n") == std::vector<std::string>{"a", "b", "c"});
  CHECK(text::fmt(1.0 / 3) == "0.333333333");
  CHECK(text::fmt(1.0 / 3, 3) == "0.333");
  CHECK(text::quote("it's") == "'it'\\''s'");
  CHECK(text::lower("VBP") == "vbp");
}
