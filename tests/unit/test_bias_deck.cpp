#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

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

// benches/bias.sp on a stand-in cell, as signoff runs it: title, vdd, the cell, the deck's body.
std::map<std::string, std::vector<double>> run_deck(const std::string& standin, const std::string& name) {
  const fs::path dir = fs::path(kRoot) / "build" / "test_bias" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  std::ifstream in(kRoot + "/benches/bias.sp");
  std::string title, body;
  std::getline(in, title);
  for (std::string line; std::getline(in, line);) body += line + "\n";
  std::ofstream(dir / "bias.sp") << title << "\n.param vdd=1.8\n.include " << standin << "\n" << body;
  const std::string cmd = "cd '" + dir.string() + "' && OMP_NUM_THREADS=1 ngspice -b bias.sp > run.txt 2> run.err";
  REQUIRE(std::system(cmd.c_str()) == 0);
  std::map<std::string, std::vector<double>> figures;
  std::ifstream log(dir / "run.txt");
  for (std::string line; std::getline(log, line);) {
    std::istringstream words(line);
    std::string key, eq, value;
    if (words >> key >> eq >> value && eq == "=" && key.find('(') == std::string::npos && std::isalpha(key[0]))
      figures[key].push_back(std::stod(value));
  }
  return figures;
}

}  // namespace

// With tau = 100 kohm x (50 fF on VBP + 20 fF of the kick), a ramp of T leaves VBP behind by
// 0.4 x (tau / T) x (1 - exp(-T / tau)) at its end, and the lag decays with tau. The kick, a
// 1.8 V step of 1 ns through 20 fF, moves VBP by 1.8 x 20 / 70 less that same share of decay.
TEST_CASE("bias bench: figures of an RC stand-in against the hand values", "[bias][ngspice]") {
  const auto f = run_deck(kRoot + "/tests/cases/bias/rc_standin.spice", "rc");
  const double tau = 100e3 * 70e-15;
  auto settle_ns = [&](double lag) { return lag > 0.005 ? tau * std::log(lag / 0.005) * 1e9 : 0.0; };
  auto lag = [&](double ramp) { return 0.4 * tau / ramp * (1 - std::exp(-ramp / tau)); };

  REQUIRE(f.at("vbp_v").size() == 1);
  CHECK(f.at("vbp_v")[0] == Catch::Approx(0.4).epsilon(0.01));
  CHECK(f.at("replica_error_mv")[0] == Catch::Approx(10).epsilon(0.01));
  CHECK(f.at("ivdd_ua")[0] == Catch::Approx(100).epsilon(0.01));

  const auto& up = f.at("startup_ns");
  REQUIRE(up.size() == 3);
  CHECK(up[0] == Catch::Approx(settle_ns(lag(1e-9))).epsilon(0.05));
  CHECK(up[1] == Catch::Approx(settle_ns(lag(1e-7))).epsilon(0.05));
  CHECK(up[2] == 0);

  const double kick = 1.8 * 20.0 / 70.0 * tau / 1e-9 * (1 - std::exp(-1e-9 / tau));
  CHECK(f.at("kick_mv")[0] == Catch::Approx(kick * 1000).epsilon(0.05));
  CHECK(f.at("settle_ns")[0] == Catch::Approx(settle_ns(kick)).epsilon(0.05));
}
