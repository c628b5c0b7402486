#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace vardo::smt {

class Z3Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// An unknown verdict: a limit ran out. The caller decides what undecided means; it is never a pass.
class Z3Unknown : public Z3Error {
public:
    using Z3Error::Z3Error;
};

struct Z3Answer {
    std::vector<std::string> verdicts;  // "sat" or "unsat", one per (check-sat), in order
    std::string values;                 // the rest of stdout (get-value / get-model text)
};

// Counts (check-sat), (check-sat-assuming ...) and (check-sat-using ...) commands in SMT-LIB2
// text, outside comments, string literals and |quoted| symbols. Each prints one verdict.
int count_check_sat(const std::string& smt2_text);

// Judges one z3 run. Throws Z3Error on: exit_code != 0; any line containing "(error"; any verdict
// "unknown" (as Z3Unknown); an output line that is neither a verdict nor part of a parenthesised value block; an
// unterminated block; a count of verdicts other than expected_checks.
Z3Answer judge_z3_output(const std::string& stdout_text, int exit_code, int expected_checks);

// Runs `z3_path -smt2 smt2_path` (posix_spawn, no shell, stdin from /dev/null), counts the file's
// (check-sat) and returns judge_z3_output(...). Throws Z3Error on a missing or non-executable
// binary, a missing file, a run killed by a signal, or any output on stderr.
// With print_model, z3 runs with -model and prints each sat answer's model, which parse_values reads.
Z3Answer run_z3(const std::string& z3_path, const std::string& smt2_path, bool print_model = false);

// Parses get-value output such as ((x 5) (flip_3 true) (y (- 2))), or a model as z3 -model prints
// it, ((define-fun x () Int 5) (define-fun f () Bool false)), into name -> integer
// (true = 1, false = 0). Several blocks may follow one another. Throws Z3Error on empty text, a
// garbled block, a value that is not an integer or a Boolean, an integer out of range, or one
// name with two different values.
std::map<std::string, long long> parse_values(const std::string& values_text);

}  // namespace vardo::smt
