#include <catch2/catch_test_macros.hpp>

#include <climits>
#include <fstream>
#include <sstream>
#include <string>

#include <sys/stat.h>

#include "vardo/z3run.hpp"

using namespace vardo::smt;

namespace {

const std::string root = VARDO_ROOT;
const std::string cases = root + "/tests/cases/z3/";
const std::string z3_bin = root + "/.venv/bin/z3";

std::string read_case(const std::string& name) {
    std::ifstream in(cases + name, std::ios::binary);
    INFO("case file " << cases + name);
    REQUIRE(in.good());
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

// The Z3Error message of f(), or "" when f() does not throw Z3Error.
template <class F>
std::string z3_error_of(F f) {
    try {
        f();
    } catch (const Z3Error& e) {
        return e.what();
    }
    return "";
}

bool contains(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

void require_z3_binary() {
    struct stat st {};
    if (::stat(z3_bin.c_str(), &st) != 0) FAIL("z3 not found at " << z3_bin << ": run `make venv`");
}

}  // namespace

// ---- judge_z3_output on canned outputs ----

TEST_CASE("clean sat with values passes", "[z3]") {
    Z3Answer a = judge_z3_output(read_case("sat_with_values.out"), 0, 1);
    REQUIRE(a.verdicts == std::vector<std::string>{"sat"});
    REQUIRE(a.values == "((x 5)\n (flip_3 true)\n (y (- 2)))\n");
    auto v = parse_values(a.values);
    REQUIRE(v.size() == 3);
    REQUIRE(v.at("x") == 5);
    REQUIRE(v.at("flip_3") == 1);
    REQUIRE(v.at("y") == -2);
}

TEST_CASE("clean unsat passes", "[z3]") {
    Z3Answer a = judge_z3_output(read_case("unsat.out"), 0, 1);
    REQUIRE(a.verdicts == std::vector<std::string>{"unsat"});
    REQUIRE(a.values.empty());
}

TEST_CASE("unknown verdict fails", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("unknown_verdict.out"), 0, 1); });
    REQUIRE(contains(msg, "answered unknown for check-sat 1"));
    // After a sat, the second verdict unknown fails too.
    msg = z3_error_of([] { judge_z3_output("sat\nunknown\n", 0, 2); });
    REQUIRE(contains(msg, "answered unknown for check-sat 2"));
    // It is the undecided kind, which the layout search tells from a broken run.
    REQUIRE_THROWS_AS(judge_z3_output("unknown\n", 0, 1), Z3Unknown);
    bool broken_is_unknown = false;
    try {
        judge_z3_output("(error \"line 1\")\nunknown\n", 0, 1);
    } catch (const Z3Unknown&) {
        broken_is_unknown = true;
    } catch (const Z3Error&) {
    }
    REQUIRE_FALSE(broken_is_unknown);
}

TEST_CASE("error line then unsat with exit 1 fails (design-review R8)", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("error_unknown_constant_then_unsat.out"), 1, 1); });
    REQUIRE(contains(msg, "unknown constant x"));
}

TEST_CASE("error line then unsat with exit 0 fails", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("error_unknown_constant_then_unsat.out"), 0, 1); });
    REQUIRE(contains(msg, "(error"));
}

TEST_CASE("non-zero exit with clean output fails", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("unsat.out"), 1, 1); });
    REQUIRE(contains(msg, "exit code 1"));
}

TEST_CASE("two check-sat in the file, one verdict printed, fails", "[z3]") {
    int checks = count_check_sat(read_case("two_checks.smt2"));
    REQUIRE(checks == 2);
    std::string msg = z3_error_of([&] { judge_z3_output(read_case("one_verdict.out"), 0, checks); });
    REQUIRE(contains(msg, "1 verdicts for 2 check-sat"));
}

TEST_CASE("one check-sat, two verdicts printed, fails", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("two_verdicts.out"), 0, 1); });
    REQUIRE(contains(msg, "2 verdicts for 1 check-sat"));
    // The same output passes when two are expected.
    REQUIRE(judge_z3_output(read_case("two_verdicts.out"), 0, 2).verdicts ==
            std::vector<std::string>{"sat", "unsat"});
}

TEST_CASE("an unparsable line fails", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("unparsable_line.out"), 0, 1); });
    REQUIRE(contains(msg, "unsupported"));
}

TEST_CASE("an unterminated get-value block fails", "[z3]") {
    std::string msg = z3_error_of([] { judge_z3_output(read_case("garbled_get_value_unterminated.out"), 0, 1); });
    REQUIRE(contains(msg, "unterminated"));
}

TEST_CASE("a get-value block with a non-integer value fails in parse_values", "[z3]") {
    Z3Answer a = judge_z3_output(read_case("garbled_get_value_not_integer.out"), 0, 1);
    std::string msg = z3_error_of([&] { parse_values(a.values); });
    REQUIRE(contains(msg, "five"));
}

TEST_CASE("empty output with no check-sat passes; with one check-sat fails", "[z3]") {
    REQUIRE(judge_z3_output("", 0, 0).verdicts.empty());
    REQUIRE_FALSE(z3_error_of([] { judge_z3_output("", 0, 1); }).empty());
}

TEST_CASE("text after a closed block and a stray ')' fail", "[z3]") {
    REQUIRE_FALSE(z3_error_of([] { judge_z3_output("sat\n((x 1)) sat\n", 0, 1); }).empty());
    REQUIRE_FALSE(z3_error_of([] { judge_z3_output("sat\n((x 1)))\n", 0, 1); }).empty());
    REQUIRE_FALSE(z3_error_of([] { judge_z3_output("sat\n", 0, -1); }).empty());
}

TEST_CASE("a get-model block and CRLF line ends pass", "[z3]") {
    std::string out = "sat\r\n(\r\n  (define-fun x () Int\r\n    (- 3))\r\n)\r\nunsat\r\n";
    Z3Answer a = judge_z3_output(out, 0, 2);
    REQUIRE(a.verdicts == std::vector<std::string>{"sat", "unsat"});
    REQUIRE(contains(a.values, "define-fun x"));
}

// ---- count_check_sat ----

TEST_CASE("count_check_sat skips comments, string literals and quoted symbols", "[z3]") {
    REQUIRE(count_check_sat(read_case("check_sat_in_comment_and_string.smt2")) == 3);
    REQUIRE(count_check_sat("; (check-sat)\n") == 0);
    REQUIRE(count_check_sat("(echo \"(check-sat)\")") == 0);
    REQUIRE(count_check_sat("(echo \"a \"\" (check-sat)\")") == 0);
    REQUIRE(count_check_sat("(declare-const |(check-sat)| Int)") == 0);
    REQUIRE(count_check_sat("(check-satx)") == 0);
    REQUIRE(count_check_sat("(check-sat)(check-sat)") == 2);
    REQUIRE(count_check_sat("(check-sat) ; (check-sat)\n(check-sat)") == 2);
    REQUIRE(count_check_sat("") == 0);
}

// ---- parse_values ----

TEST_CASE("parse_values reads integers, negatives and Booleans over several blocks", "[z3]") {
    auto v = parse_values("((x 5) (flip_3 true) (y (- 2)))\n((|odd name| false) (z 0))\n");
    REQUIRE(v.size() == 5);
    REQUIRE(v.at("x") == 5);
    REQUIRE(v.at("flip_3") == 1);
    REQUIRE(v.at("y") == -2);
    REQUIRE(v.at("odd name") == 0);
    REQUIRE(v.at("z") == 0);
}

TEST_CASE("parse_values holds the limits of long long", "[z3]") {
    auto v = parse_values("((a 9223372036854775807) (b (- 9223372036854775808)))");
    REQUIRE(v.at("a") == LLONG_MAX);
    REQUIRE(v.at("b") == LLONG_MIN);
    REQUIRE_FALSE(z3_error_of([] { parse_values("((a 9223372036854775808))"); }).empty());
    REQUIRE_FALSE(z3_error_of([] { parse_values("((b (- 9223372036854775809)))"); }).empty());
}

TEST_CASE("parse_values rejects garbled blocks", "[z3]") {
    const char* bad[] = {
        "",                              // nothing to parse
        "()",                            // empty block
        "((x 5)",                        // unterminated
        "((x 5)))",                      // stray ')'
        "x 5",                           // no block
        "((x))",                         // missing value
        "((x 5 6))",                     // two values
        "((x 1.5))",                     // a real
        "((x #b101))",                   // a bit-vector
        "((x (- y)))",                   // (- symbol)
        "((x (+ 1 2)))",                 // an expression
        "((x \"s\"))",                   // a string
        "((5 5))",                       // a numeral as name
        "((x 1) (x 2))",                 // one name, two values
        "((define-fun x (Int) Int 5))",  // a function, not a constant
        "((define-fun x () Real 5))",    // a sort other than Int and Bool
        "((define-fun () Int 5))",       // no name
        "((define-fun x () Int))",       // no value
    };
    for (const char* text : bad) {
        INFO("text: " << text);
        REQUIRE_FALSE(z3_error_of([&] { parse_values(text); }).empty());
    }
    // The same name twice with one value is not ambiguous.
    REQUIRE(parse_values("((x 1))\n((x 1))").at("x") == 1);
}

TEST_CASE("parse_values reads a model as z3 -model prints it", "[z3]") {
    auto v = parse_values("(\n  (define-fun x () Int\n    (- 3))\n  (define-fun b () Bool\n    true)\n)");
    REQUIRE(v.size() == 2);
    REQUIRE(v.at("x") == -3);
    REQUIRE(v.at("b") == 1);
}

// ---- run_z3 ----

TEST_CASE("run_z3 fails on a missing binary or file", "[z3]") {
    REQUIRE(contains(z3_error_of([] { run_z3(root + "/.venv/bin/no_such_z3", cases + "tiny_sat.smt2"); }),
                     "not found"));
    REQUIRE(contains(z3_error_of([] { run_z3("/bin/sh", cases + "no_such_model.smt2"); }), "not found"));
    // A directory is not a binary.
    REQUIRE_FALSE(z3_error_of([] { run_z3(root, cases + "tiny_sat.smt2"); }).empty());
}

TEST_CASE("run_z3 fails on a binary that exits 1 silently or prints a stray line", "[z3]") {
    REQUIRE(contains(z3_error_of([] { run_z3("/bin/false", cases + "tiny_sat.smt2"); }), "exit code 1"));
    REQUIRE(contains(z3_error_of([] { run_z3("/bin/echo", cases + "tiny_sat.smt2"); }), "-smt2"));
}

TEST_CASE("run_z3 fails on text on stderr, even with a clean verdict and exit 0", "[z3]") {
    std::string msg = z3_error_of([] { run_z3(cases + "fake_z3_warns_on_stderr.sh", cases + "tiny_sat.smt2"); });
    REQUIRE(contains(msg, "wrote to stderr"));
    REQUIRE(contains(msg, "test warning"));
}

TEST_CASE("run_z3 with .venv/bin/z3: sat with values", "[z3][tool]") {
    require_z3_binary();
    Z3Answer a = run_z3(z3_bin, cases + "tiny_sat.smt2");
    REQUIRE(a.verdicts == std::vector<std::string>{"sat"});
    auto v = parse_values(a.values);
    REQUIRE(v.size() == 3);
    REQUIRE(v.at("x") == -3);
    REQUIRE(v.at("b") == 1);
    REQUIRE(v.at("k") == 7);
}

TEST_CASE("run_z3 with .venv/bin/z3 -model: the sat answer's model", "[z3][tool]") {
    require_z3_binary();
    Z3Answer a = run_z3(z3_bin, cases + "tiny_sat.smt2", true);
    REQUIRE(a.verdicts == std::vector<std::string>{"sat"});
    auto v = parse_values(a.values);
    REQUIRE(v.at("x") == -3);
    REQUIRE(v.at("b") == 1);
    REQUIRE(v.at("k") == 7);
}

TEST_CASE("run_z3 with .venv/bin/z3: sat then unsat", "[z3][tool]") {
    require_z3_binary();
    Z3Answer a = run_z3(z3_bin, cases + "tiny_unsat.smt2");
    REQUIRE(a.verdicts == std::vector<std::string>{"sat", "unsat"});
    REQUIRE(parse_values(a.values).at("w") == 3);
}

TEST_CASE("run_z3 with .venv/bin/z3: an unknown constant fails (design-review R8)", "[z3][tool]") {
    require_z3_binary();
    std::string msg = z3_error_of([] { run_z3(z3_bin, cases + "error_unknown_constant.smt2"); });
    REQUIRE(contains(msg, "unknown constant x"));
}
