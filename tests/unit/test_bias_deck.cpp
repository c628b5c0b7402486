#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCases = kRoot + "/tests/cases/bias/";

struct Run {
  int status = -1;
  std::map<std::string, std::vector<double>> figures;
};

// benches/bias.sp on stand-in cells, as signoff runs it: title, vdd, the cells, the deck's body, then the
// parameters of the run. A .param after the deck's own line wins, which is how signoff sets cvbp.
Run run_deck(const std::vector<std::string>& cells, const std::string& params, const std::string& name) {
  const fs::path dir = fs::path(kRoot) / "build" / "test_bias" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  std::ifstream in(kRoot + "/benches/bias.sp");
  std::string title, body;
  std::getline(in, title);
  for (std::string line; std::getline(in, line) && line != ".end";) body += line + "\n";
  std::ofstream deck(dir / "bias.sp");
  deck << title << "\n.param vdd=1.8\n";
  for (const auto& file : cells) deck << ".include " << file << "\n";
  deck << body << params << ".end\n";
  deck.close();
  const std::string cmd = "cd '" + dir.string() + "' && OMP_NUM_THREADS=1 ngspice -b bias.sp > run.txt 2> run.err";
  Run run;
  run.status = std::system(cmd.c_str());
  std::ifstream log(dir / "run.txt");
  for (std::string line; std::getline(log, line);) {
    std::istringstream words(line);
    std::string key, eq, value;
    if (words >> key >> eq >> value && eq == "=" && key.find('(') == std::string::npos && std::isalpha(key[0]))
      run.figures[key].push_back(std::stod(value));
  }
  return run;
}

// HAND VALUES OF THE STAND-INS
// The bias stand-in drives VBP to 0.4 V through 100 kohm. On VBP: cvbp 10 fF, the th8m5 stand-in's
// 4 + 6 fF and each agg8 stand-in's 3 + 8 fF, 42 fF in all, so tau = 4.2 ns.
const double kTau = 100e3 * 42e-15;

double settle_ns(double lag, double band) { return lag > band ? kTau * std::log(lag / band) * 1e9 : 0.0; }

// A ramp or a pulse of T seen through tau keeps (tau / T) x (1 - exp(-T / tau)) of its step.
double through(double t) { return kTau / t * (1 - std::exp(-t / kTau)); }

// The word's edge (100 ps) brings A1's F down between 50 and 100 ps and M_1's between 57 and 71 ps:
// 7 fF x 1.8 V over 42 fF, less about 40 ps of decay by the end of the edge.
const double kKick = 1.8 * 7.0 / 42.0;
const double kKickHeld = kKick * std::exp(-40e-12 / kTau);

}  // namespace

TEST_CASE("bias bench: figures of RC stand-ins against the hand values", "[bias][ngspice]") {
  const Run run = run_deck({kCases + "rc_standin.spice", kCases + "cells_standin.spice"}, "", "rc");
  REQUIRE(run.status == 0);
  const auto& f = run.figures;

  REQUIRE(f.at("vbp_v").size() == 1);
  CHECK(f.at("vbp_v")[0] == Catch::Approx(0.4).epsilon(0.01));
  CHECK(f.at("replica_error_mv")[0] == Catch::Approx(10).epsilon(0.01));
  CHECK(f.at("ivdd_ua")[0] == Catch::Approx(100).epsilon(0.01));

  // start-up: VBP follows 2/9 of a ramp to 1.8 V
  const auto& up = f.at("startup_ns");
  REQUIRE(up.size() == 3);
  CHECK(up[0] == Catch::Approx(settle_ns(0.4 * through(1e-9), 0.005)).epsilon(0.05));
  CHECK(up[1] == Catch::Approx(settle_ns(0.4 * through(1e-7), 0.005)).epsilon(0.05));
  CHECK(up[2] == 0);

  // step: 1.8 V x 20 fF of charge over 1 ns
  const double step = 1.8 * 20e-15 / 42e-15 * through(1e-9);
  CHECK(f.at("step_mv")[0] == Catch::Approx(step * 1000).epsilon(0.02));
  CHECK(f.at("settle_ns")[0] == Catch::Approx(settle_ns(step, 0.005)).epsilon(0.05));

  // kick: clk low, then clk high, each from the end of the edge; the settling counts from the edge's start
  REQUIRE(f.at("kick_mv").size() == 2);
  REQUIRE(f.at("kick_settle_ns").size() == 2);
  for (int phase = 0; phase < 2; ++phase) {
    INFO("phase " << phase);
    CHECK(f.at("kick_mv")[phase] == Catch::Approx(kKickHeld * 1000).epsilon(0.02));
    CHECK(f.at("kick_settle_ns")[phase] == Catch::Approx(0.07 + settle_ns(kKick, 0.009)).epsilon(0.05));
  }

  // the word back to 0 raises both F nodes by the same 1.8 V
  CHECK(f.at("kick_rise_mv")[0] == Catch::Approx(kKickHeld * 1000).epsilon(0.02));
}

TEST_CASE("bias bench: a kick just inside and just outside the band of ktol", "[bias][ngspice]") {
  const std::vector<std::string> cells = {kCases + "rc_standin.spice", kCases + "cells_standin.spice"};
  const Run outside = run_deck(cells, ".param ktol=" + std::to_string(kKickHeld * 0.97) + "\n", "band_outside");
  REQUIRE(outside.status == 0);
  REQUIRE(outside.figures.at("kick_settle_ns").size() == 2);
  for (double settle : outside.figures.at("kick_settle_ns")) {
    CHECK(settle > 0.1);
    CHECK(settle < 0.3);
  }

  const Run inside = run_deck(cells, ".param ktol=" + std::to_string(kKick * 1.03) + "\n", "band_inside");
  REQUIRE(inside.status == 0);
  for (double settle : inside.figures.at("kick_settle_ns")) CHECK(settle == 0);
}

TEST_CASE("bias bench: a missing or truncated cell fails the run", "[bias][ngspice]") {
  SECTION("no cells on VBP") {
    const Run run = run_deck({kCases + "rc_standin.spice"}, "", "no_cells");
    CHECK(run.status != 0);
    CHECK(run.figures.count("kick_mv") == 0);
  }
  SECTION("the aggregate cell cut off before its .ends") {
    const Run run = run_deck({kCases + "rc_standin.spice", kCases + "cells_truncated.spice"}, "", "truncated");
    CHECK(run.status != 0);
    CHECK(run.figures.count("kick_mv") == 0);
  }
  SECTION("no such file") {
    const Run run = run_deck({kCases + "rc_standin.spice", kCases + "no_such_file.spice"}, "", "no_file");
    CHECK(run.status != 0);
    CHECK(run.figures.count("kick_mv") == 0);
  }
}
