#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "vardo/liberty.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace vardo::liberty;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCases = kRoot + "/tests/cases/char/";

std::string read(const std::string& path) {
  std::ifstream in(path);
  REQUIRE(in);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

const std::map<std::string, size_t> kCounts = {{"leak", 2}, {"side", 4}, {"pick", 3}};

Table grid(const char* one, const char* two, double base) {
  Table t;
  t.variable_1 = one;
  t.variable_2 = two;
  t.index_1 = {0.01, 0.1};
  t.index_2 = {0.001, 0.01};
  t.values = {{base, base * 2}, {base * 1.5, base * 3}};
  return t;
}

// A two-input NAND with one arc a pin, a leakage state each and an energy table.
Library small_library() {
  Cell c;
  c.name = "case_nand2_1";
  c.area = 4.6;
  c.pg_pins = supply_pg_pins();
  c.leakage = {{1.5, "!A&!B"}, {2.5, "A&B"}};
  Pin y;
  y.name = "Y";
  y.direction = Direction::output;
  y.function = "!(A&B)";
  y.max_capacitance = 0.01;
  for (const char* name : {"A", "B"}) {
    Pin in;
    in.name = name;
    in.capacitance = 0.002;
    c.pins.push_back(in);
    Timing t;
    t.related_pin = name;
    t.sense = Sense::negative_unate;
    t.cell_rise = grid(kInputSlew, kOutputLoad, 0.05);
    t.cell_fall = grid(kInputSlew, kOutputLoad, 0.04);
    t.rise_transition = grid(kInputSlew, kOutputLoad, 0.03);
    t.fall_transition = grid(kInputSlew, kOutputLoad, 0.02);
    y.timing.push_back(t);
    InternalPower p;
    p.related_pin = name;
    p.rise_power = grid(kPowerSlew, kOutputLoad, 0.001);
    p.fall_power = grid(kPowerSlew, kOutputLoad, 0.002);
    y.internal_power.push_back(p);
  }
  c.pins.push_back(y);
  return make_library("case", {"tt_025C_1v80", "tt", 1.8, 25, 1}, {c});
}

std::string written(const std::string& name) {
  const fs::path dir = fs::path(kRoot) / "build" / "test_char";
  fs::create_directories(dir);
  const auto path = (dir / name).string();
  std::ofstream(path) << write(small_library());
  return path;
}

int run(const std::string& cmd, const std::string& log) {
  const int status = std::system((cmd + " > '" + log + "' 2>&1").c_str());
  return status;
}

}  // namespace

TEST_CASE("a corner that the limits file lacks fails", "[char]") {
  CHECK(read_corner(kCases + "limits.toml", "tt_025C_1v80").process == "tt");
  CHECK_THROWS_WITH(read_corner(kCases + "limits.toml", "ss_100C_1v60"), ContainsSubstring("no corner ss_100C_1v60"));
  CHECK_THROWS_AS(read_corner(kCases + "missing.toml", "tt_025C_1v80"), LibertyError);
}

TEST_CASE("a garbled or unfinished measurement log fails", "[char]") {
  CHECK(read_measures(read(kCases + "measures.txt"), kCounts).size() == 4);
  CHECK_THROWS_WITH(read_measures(read(kCases + "garbled.txt"), kCounts), ContainsSubstring("garbled"));
  CHECK_THROWS_WITH(read_measures(read(kCases + "unfinished.txt"), kCounts), ContainsSubstring("vardo-done"));
}

TEST_CASE("a bisection whose bracket does not hold fails", "[char]") {
  int calls = 0;
  const auto works = [&](double t) {
    ++calls;
    return t >= 0.3;
  };
  const double least = bisect(1.0, 0.0, 10, works);
  CHECK(calls == 12);
  CHECK(least >= 0.3);
  CHECK(least - 0.3 < 1.0 / 1024);
  CHECK_THROWS_WITH(bisect(0.0, 1.0, 10, works), ContainsSubstring("bracket"));
  CHECK_THROWS_WITH(bisect(1.0, 0.9, 10, works), ContainsSubstring("bracket"));
}

// Side state 1 is slower on the input's rise and state 0 on its fall (tests/cases/char/measures.txt).
TEST_CASE("the slowest side state is taken, in both orders", "[char]") {
  std::vector<double> rise, fall;
  for (const auto& m : read_measures(read(kCases + "measures.txt"), kCounts))
    if (m.key == "side") {
      rise.push_back(m.values[2]);
      fall.push_back(m.values[3]);
    }
  CHECK(slowest(rise) == 1);
  CHECK(slowest(fall) == 0);
  CHECK_NOTHROW(check_pick(rise, 1, "rise"));
  CHECK_NOTHROW(check_pick(fall, 0, "fall"));
  CHECK_THROWS_WITH(check_pick(rise, 0, "rise"), ContainsSubstring("not the slowest"));
  CHECK_THROWS_WITH(check_pick(fall, 1, "fall"), ContainsSubstring("not the slowest"));
  CHECK(slowest({2.0, 2.0}) == 0);
  CHECK_THROWS_AS(slowest({}), LibertyError);
}

TEST_CASE("the writer refuses a table that does not fit its indices", "[char]") {
  auto lib = small_library();
  lib.cells[0].pins.back().timing[0].cell_rise->values[1].pop_back();
  CHECK_THROWS_WITH(write(lib), ContainsSubstring("index_2"));
  lib = small_library();
  lib.cells[0].pins.back().timing[0].cell_fall->index_1 = {0.1, 0.01};
  CHECK_THROWS_WITH(write(lib), ContainsSubstring("does not rise"));
}

TEST_CASE("OpenSTA reads a written library without a warning", "[char]") {
  const auto lib = written("case_sta.lib");
  const auto dir = fs::path(lib).parent_path();
  std::ofstream(dir / "read.tcl") << "read_liberty " << lib << "\nputs \"cells [llength [get_lib_cells */*]]\"\n";
  const auto log = (dir / "sta.log").string();
  REQUIRE(run("sta -no_init -no_splash -exit " + (dir / "read.tcl").string(), log) == 0);
  const auto text = read(log);
  CHECK_THAT(text, ContainsSubstring("cells 1"));
  CHECK(text.find("Warning") == std::string::npos);
  CHECK(text.find("Error") == std::string::npos);
  CHECK(read(lib).rfind("/* generated by vardo char", 0) == 0);
}

TEST_CASE("Yosys reads a written library", "[char]") {
  const auto lib = written("case_yosys.lib");
  const auto log = (fs::path(lib).parent_path() / "yosys.log").string();
  REQUIRE(run("yosys -q -p 'read_liberty -lib " + lib + "; stat'", log) == 0);
  CHECK(read(log).find("ERROR") == std::string::npos);
}

TEST_CASE("an aborted transient fails though ngspice exits 0", "[char]") {
  Setup s;
  s.dir = kRoot + "/build/test_char/abort";
  s.ngspice = kCases + "ngspice_clean.sh";
  CHECK_THAT(run_ngspice(s, "clean", "* clean\n"), ContainsSubstring("vardo-done"));
  s.ngspice = kCases + "ngspice_aborted.sh";
  CHECK_THROWS_WITH(run_ngspice(s, "aborted", "* aborted\n"), ContainsSubstring("simulation(s) aborted"));
  s.ngspice = kCases + "ngspice_missing.sh";
  CHECK_THROWS_AS(run_ngspice(s, "missing", "* missing\n"), LibertyError);
}

TEST_CASE("an aborted run passes only with its retry", "[char]") {
  Setup s;
  s.dir = kRoot + "/build/test_char/retry";
  s.ngspice = kCases + "ngspice_retried.sh";
  auto with = [&](const char* aborts, const char* retries) {
    setenv("VARDO_CASE_ABORTS", aborts, 1);
    setenv("VARDO_CASE_RETRIES", retries, 1);
    return run_ngspice(s, "retry", "* retry\n");
  };
  CHECK_NOTHROW(with("2", "2"));
  CHECK_NOTHROW(with("0", "0"));
  CHECK_THROWS_WITH(with("2", "1"), ContainsSubstring("2 aborted runs, 1 taken again"));
  CHECK_THROWS_WITH(with("1", "0"), ContainsSubstring("aborted"));
}

TEST_CASE("OpenSTA and Yosys read the committed libraries", "[char]") {
  for (const std::string corner : {"tt_025C_1v80", "ss_100C_1v60"}) {
    INFO(corner);
    const std::string lib = kRoot + "/views/lib/vardo12__" + corner + ".lib";
    REQUIRE(fs::exists(lib));
    const fs::path dir = fs::path(kRoot) / "build" / "test_char" / ("views_" + corner);
    fs::create_directories(dir);
    std::ofstream(dir / "read.tcl") << "read_liberty " << lib << "\nputs \"cells [llength [get_lib_cells */*]]\"\n";
    REQUIRE(run("sta -no_init -no_splash -exit " + (dir / "read.tcl").string(), (dir / "sta.log").string()) == 0);
    const auto text = read((dir / "sta.log").string());
    CHECK_THAT(text, ContainsSubstring("cells 6"));
    CHECK(text.find("Warning") == std::string::npos);
    CHECK(text.find("Error") == std::string::npos);
    REQUIRE(run("yosys -q -p 'read_liberty -lib " + lib + "; stat'", (dir / "yosys.log").string()) == 0);
    CHECK(read((dir / "yosys.log").string()).find("ERROR") == std::string::npos);
  }
}

TEST_CASE("an update keeps the other cells in their order", "[char]") {
  auto cell = [](const char* name, double area) {
    Cell c;
    c.name = name;
    c.area = area;
    return c;
  };
  const auto out = replace_cells({cell("a", 1), cell("b", 2), cell("c", 3)}, {cell("d", 40), cell("b", 20)});
  REQUIRE(out.size() == 4);
  CHECK(out[0].name == "a");
  CHECK(out[1].name == "b");
  CHECK(out[1].area == 20);
  CHECK(out[2].area == 3);
  CHECK(out[3].name == "d");
}
