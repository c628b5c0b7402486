#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>

#include "vardo/specify.hpp"

using namespace vardo;
using Catch::Matchers::ContainsSubstring;

namespace {

liberty::Table table(double low, double high) {
  liberty::Table t;
  t.variable_1 = liberty::kInputSlew;
  t.variable_2 = liberty::kOutputLoad;
  t.index_1 = {0.01, 0.1, 1.0};
  t.index_2 = {0.001, 0.01, 0.1};
  t.values = {{low, low, low}, {low, (low + high) / 2, high}, {high, high, high}};
  return t;
}

// Y = !A with one arc, or two arcs under two side states of unequal delay.
liberty::Cell inverter(double scale, bool two_states = false) {
  liberty::Cell c;
  c.name = "inv";
  liberty::Pin y;
  y.name = "Y";
  y.direction = liberty::Direction::output;
  y.function = "!A";
  for (int state = 0; state < (two_states ? 2 : 1); ++state) {
    liberty::Timing t;
    t.related_pin = "A";
    t.sense = liberty::Sense::negative_unate;
    t.when = state ? "B" : "!B";
    const double s = scale * (state ? 1.5 : 1.0);
    t.cell_rise = table(0.1 * s, 0.3 * s);
    t.cell_fall = table(0.05 * s, 0.15 * s);
    y.timing.push_back(t);
  }
  c.pins.push_back(y);
  return c;
}

const std::string kModel = "module inv (A, Y);\n  input A;\n  output Y;\n  assign Y = !A;\nendmodule\n";

}  // namespace

TEST_CASE("specify: a path a delay arc, typical and slow corner, middle of the table", "[specify]") {
  const auto v = liberty::with_specify(kModel, inverter(1), inverter(2));
  REQUIRE_THAT(v, ContainsSubstring("(A -=> Y) = (0.200:0.200:0.400, 0.100:0.100:0.200);"));
  REQUIRE(v.find("specify") < v.find("endmodule"));
  REQUIRE(v.rfind("endmodule\n") == v.size() - 10);
}

TEST_CASE("specify: the slowest of two side states, in either order", "[specify]") {
  auto typical = inverter(1, true), slow = inverter(2, true);
  REQUIRE_THAT(liberty::with_specify(kModel, typical, slow), ContainsSubstring("(A -=> Y) = (0.300:0.300:0.600, 0.150:0.150:0.300);"));
  std::reverse(typical.pins[0].timing.begin(), typical.pins[0].timing.end());
  std::reverse(slow.pins[0].timing.begin(), slow.pins[0].timing.end());
  REQUIRE_THAT(liberty::with_specify(kModel, typical, slow), ContainsSubstring("(A -=> Y) = (0.300:0.300:0.600, 0.150:0.150:0.300);"));
}

TEST_CASE("specify: what must fail", "[specify]") {
  auto slow = inverter(2);
  slow.pins[0].timing[0].related_pin = "B";
  REQUIRE_THROWS_WITH(liberty::with_specify(kModel, inverter(1), slow), ContainsSubstring("lacks the arc A to Y"));
  REQUIRE_THROWS_AS(liberty::with_specify("module inv (A, Y);\n", inverter(1), inverter(2)), liberty::LibertyError);
  REQUIRE_THROWS_AS(liberty::with_specify(kModel + kModel, inverter(1), inverter(2)), liberty::LibertyError);
  const std::string timed = "module inv (A, Y);\n  specify\n  endspecify\nendmodule\n";
  REQUIRE_THROWS_WITH(liberty::with_specify(timed, inverter(1), inverter(2)), ContainsSubstring("specify block already"));
  auto bare = inverter(1);
  bare.pins[0].timing[0].cell_rise.reset();
  bare.pins[0].timing[0].cell_fall.reset();
  REQUIRE_THROWS_WITH(liberty::with_specify(kModel, bare, inverter(2)), ContainsSubstring("no table"));
}

TEST_CASE("specify: pulse widths and recovery with removal of a reset flop", "[specify]") {
  liberty::Cell f;
  f.name = "flop";
  liberty::Pin q, reset;
  q.name = "Q";
  q.direction = liberty::Direction::output;
  liberty::Timing clk_q;
  clk_q.type = liberty::TimingType::rising_edge;
  clk_q.related_pin = "CLK";
  clk_q.sense = liberty::Sense::non_unate;
  clk_q.cell_rise = table(0.2, 0.4);
  clk_q.cell_fall = table(0.2, 0.4);
  liberty::Timing clear;
  clear.type = liberty::TimingType::clear;
  clear.related_pin = "RESET_B";
  clear.sense = liberty::Sense::positive_unate;
  clear.cell_fall = table(0.25, 0.45);
  q.timing = {clk_q, clear};
  reset.name = "RESET_B";
  liberty::Timing recovery, removal, width;
  recovery.type = liberty::TimingType::recovery_rising;
  recovery.related_pin = "CLK";
  recovery.rise_constraint = table(0.1, 0.1);
  removal.type = liberty::TimingType::removal_rising;
  removal.related_pin = "CLK";
  removal.rise_constraint = table(0.05, 0.05);
  width.type = liberty::TimingType::min_pulse_width;
  width.related_pin = "RESET_B";
  width.fall_constraint = table(0.3, 0.3);
  reset.timing = {recovery, removal, width};
  f.pins = {q, reset};
  const std::string model = "module flop (CLK, RESET_B, Q);\nendmodule\n";
  const auto v = liberty::with_specify(model, f, f);
  REQUIRE_THAT(v, ContainsSubstring("(CLK => Q) = (0.300:0.300:0.300, 0.300:0.300:0.300);"));
  REQUIRE_THAT(v, ContainsSubstring("(RESET_B +=> Q) = (0.350:0.350:0.350, 0.350:0.350:0.350);"));
  REQUIRE_THAT(v, ContainsSubstring("$recrem(posedge RESET_B, posedge CLK, 0.100:0.100:0.100, 0.050:0.050:0.050);"));
  REQUIRE_THAT(v, ContainsSubstring("$width(negedge RESET_B, 0.300:0.300:0.300);"));
  REQUIRE(v.find("$width(posedge RESET_B") == std::string::npos);

  auto lone = f;
  lone.pins[1].timing.erase(lone.pins[1].timing.begin() + 1);
  REQUIRE_THROWS_WITH(liberty::with_specify(model, lone, lone), ContainsSubstring("recovery of RESET_B without its removal"));
}
