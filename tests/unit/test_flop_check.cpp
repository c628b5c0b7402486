#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

#include "vardo/char_seq.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace vardo;
using liberty::Table;
using liberty::TimingType;

namespace {

const std::string kRoot = VARDO_ROOT;

Table one_d(double a, double b) {
  Table t;
  t.variable_1 = liberty::kRelatedSlew;
  t.index_1 = {0.05, 0.5};
  t.values = {{a, b}};
  return t;
}

Table two_d(double a, double b) {
  Table t;
  t.variable_1 = liberty::kRelatedSlew;
  t.variable_2 = liberty::kConstrainedSlew;
  t.index_1 = t.index_2 = {0.05, 0.5};
  t.values = {{a, 9}, {9, b}};
  return t;
}

liberty::Timing timing(TimingType type, const std::string& related) {
  liberty::Timing t;
  t.type = type;
  t.related_pin = related;
  return t;
}

// Every figure differs, so a value taken from the wrong group or the wrong slew shows.
liberty::Cell flop() {
  liberty::Cell c;
  c.name = char_seq::kCell;
  liberty::Pin clk, reset;
  clk.name = "CLK";
  reset.name = "RESET_B";
  auto clk_pulse = timing(TimingType::min_pulse_width, "CLK");
  clk_pulse.rise_constraint = one_d(0.11, 0.12);
  clk_pulse.fall_constraint = one_d(0.21, 0.22);
  clk.timing.push_back(clk_pulse);
  auto recovery = timing(TimingType::recovery_rising, "CLK");
  recovery.rise_constraint = two_d(-0.31, -0.32);
  auto removal = timing(TimingType::removal_rising, "CLK");
  removal.rise_constraint = two_d(0.41, 0.42);
  auto reset_pulse = timing(TimingType::min_pulse_width, "RESET_B");
  reset_pulse.fall_constraint = one_d(0.51, 0.52);
  reset.timing = {recovery, removal, reset_pulse};
  c.pins = {clk, reset};
  return c;
}

liberty::Setup standin(const std::string& verdicts, const std::string& run) {
  setenv("VARDO_CASE_VERDICTS", verdicts.c_str(), 1);
  liberty::Setup s;
  s.root = kRoot;
  s.cell = char_seq::kCell;
  s.corner = {"tt_025C_1v80", "tt", 1.8, 25, 1};
  const char* pdk = std::getenv("PDK_ROOT");
  s.pdk_root = pdk ? pdk : "";
  s.netlist = kRoot + "/cells/vardo12_tfrtp_1/vardo12_tfrtp_1.spice";
  s.dir = kRoot + "/build/test_flop_check/" + run;
  s.ngspice = kRoot + "/tests/cases/char_seq/ngspice_verdicts.sh";
  s.slews = {0.05};
  s.loads = {0.005};
  return s;
}

}  // namespace

TEST_CASE("flop check: each constraint from its own group and slew", "[flop_check]") {
  const auto c = char_seq::library_constraints(flop(), 1);
  CHECK(c.slew == 0.5);
  CHECK(c.recovery == -0.32);
  CHECK(c.removal == 0.42);
  CHECK(c.clk_high == 0.12);
  CHECK(c.clk_low == 0.22);
  CHECK(c.reset_pulse == 0.52);
  CHECK(char_seq::library_constraints(flop(), 0).clk_high == 0.11);
}

TEST_CASE("flop check: a missing group, a missing slew or tables of other slews fail", "[flop_check]") {
  auto cell = flop();
  cell.pins[1].timing.pop_back();
  CHECK_THROWS_WITH(char_seq::library_constraints(cell, 0), ContainsSubstring("RESET_B min_pulse_width"));
  CHECK_THROWS_WITH(char_seq::library_constraints(flop(), 2), ContainsSubstring("no slew of index 2"));
  cell = flop();
  cell.pins[0].timing[0].rise_constraint->index_1 = {0.06, 0.5};
  CHECK_THROWS_WITH(char_seq::library_constraints(cell, 0), ContainsSubstring("other slews"));
  cell = flop();
  cell.pins[1].timing[0].rise_constraint->index_2 = {0.05, 0.6};
  CHECK_THROWS_WITH(char_seq::library_constraints(cell, 0), ContainsSubstring("slews differ"));
}

// Trials, each at its value and then 30% short: recovery, removal, the CLK high pulse from Q low
// and from Q high, the CLK low pulse before Q rises and before it falls, the RESET_B pulse with
// CLK high and with CLK low.
namespace {

std::vector<char_seq::Verdict> verdicts(const std::string& ok, const std::string& run) {
  const auto v = char_seq::check_library(standin(ok, run), {}, char_seq::library_constraints(flop(), 0));
  REQUIRE(v.size() == 5);
  return v;
}

// the verdict of figure k when its two runs give `pair` and every other trial is as it should be
char_seq::Verdict pair_case(size_t k, const std::string& pair, const std::string& run) {
  std::string ok = "1 0 1 0";
  for (size_t figure = 2; figure < 5; ++figure) ok += figure == k ? " " + pair : " 1 0 1 0";
  const auto v = verdicts(ok, run);
  for (size_t other = 0; other < 5; ++other)
    if (other != k) {
      CHECK(v[other].works);
      CHECK(v[other].disturbed);
    }
  return v[k];
}

}  // namespace

TEST_CASE("flop check: each pulse must work in both its runs and fail short in either", "[flop_check]") {
  const std::vector<std::string> names = {"clk_high", "clk_low", "reset_pulse"};
  for (size_t k = 2; k < 5; ++k) {
    INFO(names[k - 2]);
    const std::string run = names[k - 2] + "_";
    CHECK(pair_case(k, "1 0 1 0", run + "clean").what == names[k - 2]);
    CHECK(pair_case(k, "1 1 1 0", run + "first_short_works").disturbed);
    CHECK(pair_case(k, "1 0 1 1", run + "second_short_works").disturbed);
    CHECK_FALSE(pair_case(k, "1 1 1 1", run + "both_short_work").disturbed);
    CHECK_FALSE(pair_case(k, "1 0 0 0", run + "second_fails").works);
    CHECK_FALSE(pair_case(k, "0 0 1 0", run + "first_fails").works);
  }
}

TEST_CASE("flop check: recovery that works short of its value is not disturbed", "[flop_check]") {
  const auto v = verdicts("1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0", "recovery_short");
  CHECK(v[0].what == "recovery");
  CHECK(v[0].works);
  CHECK_FALSE(v[0].disturbed);
  CHECK(v[1].disturbed);
}

TEST_CASE("flop check: a trial without its verdict fails", "[flop_check]") {
  CHECK_THROWS_WITH(verdicts("1 0 1 0 1 0 1 0 1 0 1 0 1 0 1", "short_log"), ContainsSubstring("without its verdict"));
}

// 30% short: toward the harder side, for a negative recovery too
TEST_CASE("flop check: the short trials lie 30% of the value below it", "[flop_check]") {
  const auto s = standin("1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0", "short_values");
  char_seq::check_library(s, {}, char_seq::library_constraints(flop(), 0));
  std::ifstream in(s.dir + "/trial_vardo12_tfrtp_1_tt_025C_1v80.sp");
  REQUIRE(in);
  std::vector<double> c;
  for (std::string line; std::getline(in, line);)
    if (line.rfind("let c = ", 0) == 0) c.push_back(std::stod(line.substr(8)) * 1e9);
  const std::vector<double> expected = {-0.31, -0.403, 0.41, 0.287, 0.11, 0.077, 0.11, 0.077,
                                        0.21,  0.147,  0.21, 0.147, 0.51, 0.357, 0.51, 0.357};
  REQUIRE(c.size() == expected.size());
  for (size_t k = 0; k < c.size(); ++k) CHECK(c[k] == Catch::Approx(expected[k]).epsilon(1e-9));
}
