#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

namespace fs = std::filesystem;

namespace {

const std::string kRoot = VARDO_ROOT;

std::string read(const fs::path& path) {
  std::ifstream in(path);
  REQUIRE(in);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// -fall factor of one cell in a derate file
double factor(const std::string& sdc, const std::string& cell) {
  const std::regex line(R"(set_timing_derate -late -cell_delay -fall ([0-9.]+) \[get_lib_cells \*/)" + cell + R"(\])");
  std::smatch m;
  REQUIRE(std::regex_search(sdc, m, line));
  return std::stod(m[1]);
}

struct Delays {
  double rise = 0, fall = 0;  // of Y, ns
};

// A0 to Y of one cell at 0.05 ns and 5 fF, before and after the derate file
std::pair<Delays, Delays> timed(const std::string& corner, const std::string& cell) {
  const fs::path dir = fs::path(kRoot) / "build" / "test_derate" / (corner + "_" + cell);
  fs::create_directories(dir);
  std::ofstream(dir / "t.v") << "module t (a0, a1, a2, a3, a4, a5, a6, a7, vbp, y);\n"
                             << "  input a0, a1, a2, a3, a4, a5, a6, a7, vbp;\n  output y;\n"
                             << "  " << cell << " u (.A0(a0), .A1(a1), .A2(a2), .A3(a3), .A4(a4), .A5(a5), .A6(a6), .A7(a7), "
                             << (cell == "vardo12_th8m5_1" ? ".VBP(vbp), " : "") << ".Y(y));\nendmodule\n";
  std::ostringstream tcl;
  tcl << "read_liberty " << kRoot << "/views/lib/vardo12__" << corner << ".lib\nread_verilog t.v\nlink_design t\n"
      << "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [get_ports y]\n";
  const std::string report = "report_checks -from a0 -rise_to y -unconstrained -digits 5\n"
                             "report_checks -from a0 -fall_to y -unconstrained -digits 5\n";
  tcl << report << "source " << kRoot << "/views/sdc/vardo12_derate__" << corner << ".sdc\n" << report;
  std::ofstream(dir / "t.tcl") << tcl.str();
  const std::string cmd = "cd '" + dir.string() + "' && sta -no_init -no_splash -exit t.tcl > sta.log 2>&1";
  REQUIRE(std::system(cmd.c_str()) == 0);
  const std::string log = read(dir / "sta.log");
  REQUIRE(log.find("Warning") == std::string::npos);
  REQUIRE(log.find("Error") == std::string::npos);
  const std::regex edge(R"(\s+([0-9.]+)\s+[0-9.]+ ([\^v]) u/Y \()");
  std::vector<std::pair<double, char>> seen;
  for (auto it = std::sregex_iterator(log.begin(), log.end(), edge); it != std::sregex_iterator(); ++it)
    seen.push_back({std::stod((*it)[1]), (*it)[2].str()[0]});
  REQUIRE(seen.size() == 4);
  REQUIRE(seen[0].second == '^');
  REQUIRE(seen[1].second == 'v');
  REQUIRE(seen[2].second == '^');
  REQUIRE(seen[3].second == 'v');
  return {{seen[0].first, seen[1].first}, {seen[2].first, seen[3].first}};
}

}  // namespace

// The slow edge is Y's rise after a falling input; the fall keeps the Liberty's delay.
TEST_CASE("derate: OpenSTA stretches the ratioed cells' rise of Y and only that", "[derate]") {
  for (const std::string corner : {"tt_025C_1v80", "ss_100C_1v60"}) {
    const std::string sdc = read(fs::path(kRoot) / "views" / "sdc" / ("vardo12_derate__" + corner + ".sdc"));
    for (const std::string cell : {"vardo12_th8m2_1", "vardo12_th8m5_1"}) {
      INFO(cell << " at " << corner);
      const auto [plain, derated] = timed(corner, cell);
      CHECK(derated.rise / plain.rise == Catch::Approx(factor(sdc, cell)).epsilon(1e-3));
      CHECK(derated.fall == Catch::Approx(plain.fall).epsilon(1e-6));
    }
  }
}
