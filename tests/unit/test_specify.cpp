#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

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

namespace fs = std::filesystem;
const std::string kRoot = VARDO_ROOT;

std::string read(const fs::path& path) {
  std::ifstream in(path);
  REQUIRE(in);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

void put(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream(path) << text;
}

// A well tie: supplies only, no pin and no arc.
liberty::Cell tap() {
  liberty::Cell c;
  c.name = "case_tap_1";
  c.pg_pins = liberty::supply_pg_pins();
  return c;
}

liberty::Cell named(liberty::Cell c, const std::string& name) {
  c.name = name;
  return c;
}

// A project under build/test_specify/NAME: the two libraries in views/lib and a model a cell.
fs::path project(const std::string& name, const std::vector<liberty::Cell>& typical, const std::vector<liberty::Cell>& slow,
                 const std::vector<std::string>& models) {
  const fs::path root = fs::path(kRoot) / "build" / "test_specify" / name;
  fs::remove_all(root);
  put(root / "views/lib/typical.lib", liberty::write(liberty::make_library("case", {"tt_025C_1v80", "tt", 1.8, 25, 1}, typical)));
  put(root / "views/lib/slow.lib", liberty::write(liberty::make_library("case", {"ss_100C_1v60", "ss", 1.6, 100, 1}, slow)));
  for (const auto& cell : models)
    put(root / "cells" / cell / (cell + ".v"), "// Model of " + cell + ".\n" + kModel);
  return root;
}

std::map<std::string, std::string> models(const fs::path& root, const std::vector<std::string>& without = {}) {
  return liberty::specify_models(root.string(), "views/lib/typical.lib", "views/lib/slow.lib", without);
}

int run(const std::string& command, const fs::path& log) {
  fs::create_directories(log.parent_path());
  return std::system((command + " > '" + log.string() + "' 2>&1").c_str());
}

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

TEST_CASE("specify: an arc of the slow corner alone, or a setup arc, fails", "[specify]") {
  auto slow = inverter(2);
  slow.pins[0].timing.push_back(slow.pins[0].timing[0]);
  slow.pins[0].timing.back().related_pin = "B";
  REQUIRE_THROWS_WITH(liberty::with_specify(kModel, inverter(1), slow), ContainsSubstring("typical corner lacks the arc B to Y"));
  auto typical = inverter(1);
  typical.pins[0].timing[0].type = liberty::TimingType::setup_rising;
  REQUIRE_THROWS_WITH(liberty::with_specify(kModel, typical, inverter(2)), ContainsSubstring("no specify form"));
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

TEST_CASE("specify: a cell with no path and no check keeps its model", "[specify]") {
  const std::string model = "module case_tap_1 (VGND, VPWR);\n  inout VGND;\n  inout VPWR;\nendmodule\n";
  CHECK(liberty::with_specify(model, tap(), tap()) == model);
  auto quiet = inverter(1);
  quiet.pins[0].timing.clear();
  CHECK(liberty::with_specify(kModel, quiet, quiet) == kModel);
}

TEST_CASE("specify models: a generated line, then the model with its specify block", "[specify]") {
  const auto root = project("models", {named(inverter(1), "case_inv_1"), tap()}, {tap(), named(inverter(2), "case_inv_1")},
                            {"case_inv_1", "case_tap_1"});
  const auto out = models(root);
  REQUIRE(out.size() == 2);
  const std::string header = "// generated by vardo specify from views/lib/typical.lib and views/lib/slow.lib, do not edit\n";
  const auto& inv = out.at("case_inv_1");
  CHECK(inv.rfind(header + "// Model of case_inv_1.\nmodule inv", 0) == 0);
  CHECK_THAT(inv, ContainsSubstring("(A -=> Y) = (0.200:0.200:0.400, 0.100:0.100:0.200);"));
  CHECK(out.at("case_tap_1") == header + "// Model of case_tap_1.\n" + kModel);
}

TEST_CASE("specify models: what must fail", "[specify]") {
  const auto inv = named(inverter(1), "case_inv_1");

  // a cell of one library only, in either order
  auto root = project("one_library", {inv, tap()}, {inv}, {"case_inv_1", "case_tap_1"});
  CHECK_THROWS_WITH(models(root), ContainsSubstring("case_tap_1: in views/lib/typical.lib but not in views/lib/slow.lib"));
  root = project("one_library", {inv}, {inv, tap()}, {"case_inv_1", "case_tap_1"});
  CHECK_THROWS_WITH(models(root), ContainsSubstring("case_tap_1: in views/lib/slow.lib but not in views/lib/typical.lib"));

  // a cell without a model, unless it is named as one
  root = project("no_model", {inv, tap()}, {inv, tap()}, {"case_inv_1"});
  CHECK_THROWS_WITH(models(root), ContainsSubstring("case_tap_1: no Verilog model cells/case_tap_1/case_tap_1.v"));
  CHECK(models(root, {"case_tap_1"}).size() == 1);
  CHECK_THROWS_WITH(models(root, {"case_inv_1"}), ContainsSubstring("case_inv_1: named as a cell without a Verilog model, but cells/"));
  CHECK_THROWS_WITH(models(root, {"case_tap_1", "case_nand2_1"}), ContainsSubstring("case_nand2_1: named as a cell without a Verilog model, but not in"));

  // a missing or garbled library
  fs::remove(root / "views/lib/slow.lib");
  CHECK_THROWS_WITH(models(root, {"case_tap_1"}), ContainsSubstring("cannot read the Liberty"));
  put(root / "views/lib/slow.lib", "library (\"case\") {\n  cell (\"case_tap_1\") {\n    area : 1.0;\n}\n");
  CHECK_THROWS_WITH(models(root, {"case_tap_1"}), ContainsSubstring("views/lib/slow.lib: line 1: unbalanced braces"));
}

// The committed models against a fresh run of the generator on the committed libraries, as
// `make verilog` runs it.
TEST_CASE("specify models: views/verilog is what vardo specify writes from views/lib", "[specify]") {
  const auto out = liberty::specify_models(kRoot, "views/lib/vardo12__tt_025C_1v80.lib", "views/lib/vardo12__ss_100C_1v60.lib", {"vardo12_bias_1"});
  std::set<std::string> committed;
  for (const auto& entry : fs::directory_iterator(fs::path(kRoot) / "views/verilog")) committed.insert(entry.path().filename().string());
  std::set<std::string> generated;
  for (const auto& [cell, text] : out) {
    generated.insert(cell + ".v");
    CHECK(read(fs::path(kRoot) / "views/verilog" / (cell + ".v")) == text);
  }
  CHECK(committed == generated);
}

// A missing iverilog or Yosys fails here. Yosys reads the models with the slang frontend, as its
// own read_verilog -specify has no $width.
TEST_CASE("specify models: iverilog and Yosys read every committed model", "[specify]") {
  const fs::path logs = fs::path(kRoot) / "build" / "test_specify" / "tools";
  size_t count = 0;
  for (const auto& entry : fs::directory_iterator(fs::path(kRoot) / "views/verilog")) {
    const std::string file = entry.path().string(), name = entry.path().stem().string();
    ++count;
    CAPTURE(file);
    CHECK(run("iverilog -gspecify -Ttyp -o /dev/null '" + file + "'", logs / (name + ".iverilog.log")) == 0);
    CHECK(run("yosys -q -m slang -p 'read_slang " + file + "'", logs / (name + ".yosys.log")) == 0);
  }
  CHECK(count > 0);
}
