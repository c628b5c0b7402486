#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "vardo/char_seq.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace vardo;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCases = kRoot + "/tests/cases/char_seq/";

// One grid point and one constraint slew, as the log in tests/cases/char_seq was run.
liberty::Setup one_point(const std::string& corner, const std::string& netlist, const std::string& run) {
  liberty::Setup s;
  s.root = kRoot;
  s.cell = char_seq::kCell;
  if (corner == "tt") s.corner = {"tt_025C_1v80", "tt", 1.8, 25, 1};
  else s.corner = {"ss_100C_1v60", "ss", 1.6, 100, 1};
  const char* pdk = std::getenv("PDK_ROOT");
  s.pdk_root = pdk ? pdk : "";
  s.netlist = netlist;
  s.dir = kRoot + "/build/test_char_seq/" + run;
  s.slews = {0.06};
  s.loads = {0.005};
  return s;
}

char_seq::Options one_slew() {
  char_seq::Options o;
  o.constraint_slews = {0.06};
  o.steps = 10;
  return o;
}

std::string schematic() { return kRoot + "/cells/vardo12_tfrtp_1/vardo12_tfrtp_1.spice"; }

std::string case_log() {
  std::ifstream in(kCases + "one_point_tt.txt");
  REQUIRE(in);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// The log with the line that starts with key replaced.
std::string with_line(const std::string& key, const std::string& line) {
  std::istringstream in(case_log());
  std::string out;
  int found = 0;
  for (std::string l; std::getline(in, l);) {
    if (l.rfind(key, 0) == 0) {
      ++found;
      l = line;
    }
    out += l + "\n";
  }
  REQUIRE(found == 1);
  return out;
}

char_seq::Figures read(const std::string& log) {
  return char_seq::read_log(log, one_point("tt", schematic(), "log"), one_slew());
}

}  // namespace

TEST_CASE("toggle flop log: the case log reads in ns, pF, pJ and nW", "[char_seq]") {
  const auto f = read(case_log());
  CHECK(f.clk_q_rise[0][0] > 0.1);
  CHECK(f.clk_q_rise[0][0] < 0.4);
  CHECK(f.clk_rise_cap > 0.001);
  CHECK(f.clk_rise_cap < 0.01);
  CHECK(f.leakage.size() == 6);
  CHECK(f.constraint.size() == 8);
}

TEST_CASE("toggle flop log: a bisection whose bracket does not hold fails", "[char_seq]") {
  CHECK_THROWS_WITH(read(with_line("vardo-bracket recovery 0 0", "vardo-bracket recovery 0 0 1 1")),
                    ContainsSubstring("bracket does not hold"));
  CHECK_THROWS_WITH(read(with_line("vardo-bracket clk_low_q_rise 0 0", "vardo-bracket clk_low_q_rise 0 0 0 0")),
                    ContainsSubstring("bracket does not hold"));
}

TEST_CASE("toggle flop log: a bisection of another step count fails", "[char_seq]") {
  CHECK_THROWS_WITH(read(with_line("vardo-bisect removal 0 0", "vardo-bisect removal 0 0 5e-11 5.1e-11 9")),
                    ContainsSubstring("steps"));
}

TEST_CASE("toggle flop log: a garbled or missing measurement line fails", "[char_seq]") {
  CHECK_THROWS_WITH(read(with_line("vardo-delay 0 0", "vardo-delay 0 0 2.0E-10 2.1E-10")), ContainsSubstring("garbled"));
  CHECK_THROWS_WITH(read(with_line("vardo-clear 0 0", "vardo-clear 0 0 2.5E-10 1e-10 failed 1e-10 -1.5e-14 4e-15 -4e-15")),
                    ContainsSubstring("not a number"));
  CHECK_THROWS_WITH(read(with_line("vardo-leak 3", "")), ContainsSubstring("lacks leakage"));
  CHECK_THROWS_WITH(read(with_line("vardo-done", "")), ContainsSubstring("before the end"));
}

TEST_CASE("toggle flop log: RESET_B to Q is the slower CLK phase, in either order", "[char_seq]") {
  const std::string high_slow = "vardo-clear 0 0 3e-10 1e-10 2e-10 0.5e-10 -1.5e-14 4e-15 -4e-15";
  const std::string low_slow = "vardo-clear 0 0 2e-10 0.5e-10 3e-10 1e-10 -1.5e-14 4e-15 -4e-15";
  for (const auto& line : {high_slow, low_slow}) {
    const auto f = read(with_line("vardo-clear 0 0", line));
    CHECK(f.reset_q[0][0] == Catch::Approx(0.3));
    CHECK(f.reset_q_slew[0][0] == Catch::Approx(0.1));
  }
}

TEST_CASE("toggle flop: a pulse width is the greater of its two runs, in either order", "[char_seq]") {
  using char_seq::Constraint;
  for (const auto& [first, second] : {std::pair{Constraint::reset_low_clk_high, Constraint::reset_low_clk_low},
                                      std::pair{Constraint::clk_high_q_rise, Constraint::clk_high_q_fall},
                                      std::pair{Constraint::clk_low_q_rise, Constraint::clk_low_q_fall}}) {
    char_seq::Figures f;
    f.constraint[first] = {{0.3}, {0.1}};
    f.constraint[second] = {{0.2}, {0.4}};
    const auto out = char_seq::greater(f, first, second);
    CHECK(out[0][0] == Catch::Approx(0.3));
    CHECK(out[1][0] == Catch::Approx(0.4));
    CHECK(char_seq::greater(f, second, first) == out);
  }
}

TEST_CASE("toggle flop: a pulse width with a run missing or of another size fails", "[char_seq]") {
  using char_seq::Constraint;
  char_seq::Figures f;
  f.constraint[Constraint::clk_high_q_rise] = {{0.3}};
  CHECK_THROWS_WITH(char_seq::greater(f, Constraint::clk_high_q_rise, Constraint::clk_high_q_fall), ContainsSubstring("no figures"));
  f.constraint[Constraint::clk_high_q_fall] = {{0.3}, {0.4}};
  CHECK_THROWS_WITH(char_seq::greater(f, Constraint::clk_high_q_rise, Constraint::clk_high_q_fall), ContainsSubstring("unequal size"));
}

TEST_CASE("toggle flop: a missing netlist fails before ngspice runs", "[char_seq]") {
  const auto s = one_point("tt", kCases + "no_such_netlist.spice", "missing");
  CHECK_THROWS_WITH(char_seq::measure(s, one_slew()), ContainsSubstring("no netlist"));
  CHECK_FALSE(fs::exists(s.dir + "/char_vardo12_tfrtp_1_tt_025C_1v80.sp"));
}

// The schematic study (benches/study/tfrtp_toggle.sh, README of vardo12_tfrtp_1) gives CLK to Q
// of 193 ps (Q rising) and 201 ps (Q falling) at tt with 5 fF and a 100 ps ramp, which is 60 ps
// from 20% to 80%. Its deck is another one, so a swapped edge or a factor of 2 shows here.
TEST_CASE("toggle flop: CLK to Q on the schematic against the study", "[char_seq][ngspice]") {
  auto o = one_slew();
  o.constraints = false;
  const auto f = char_seq::measure(one_point("tt", schematic(), "study"), o);
  CHECK(f.clk_q_rise[0][0] == Catch::Approx(0.193).epsilon(0.10));
  CHECK(f.clk_q_fall[0][0] == Catch::Approx(0.201).epsilon(0.10));
}

// The extracted cell if signoff extract has written it, else the schematic.
TEST_CASE("toggle flop: works at each constraint and fails 30% short of it", "[char_seq][ngspice]") {
  const std::string extracted = kRoot + "/build/extracted/vardo12_tfrtp_1.spice";
  const auto s = one_point("tt", fs::exists(extracted) ? extracted : schematic(), "constraints");
  auto o = one_slew();
  o.delays = false;
  const auto f = char_seq::measure(s, o);
  std::vector<char_seq::Trial> trials;
  for (const auto& [kind, table] : f.constraint) {
    const double value = table[0][0];
    trials.push_back({kind, value});
    trials.push_back({kind, value - 0.3 * std::fabs(value)});
  }
  const auto ok = char_seq::judge(s, o, 0.06, trials);
  REQUIRE(ok.size() == 16);
  for (size_t k = 0; k < ok.size(); k += 2) {
    INFO(char_seq::name(trials[k].kind) << " at " << trials[k].value_ns << " ns");
    CHECK(ok[k]);
    CHECK_FALSE(ok[k + 1]);
  }
}
