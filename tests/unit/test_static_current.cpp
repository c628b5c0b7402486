#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cctype>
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
const std::string kCases = kRoot + "/tests/cases/static_current/";

struct Run {
  int status = -1;
  std::map<std::string, std::vector<double>> figures;
  std::string log;
};

// benches/static_current.sp on stand-in cells, as signoff runs it: title, vdd, the cells, the deck's body.
Run run_deck(const std::string& cells, double vbp, const std::string& name) {
  const fs::path dir = fs::path(kRoot) / "build" / "test_static_current" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  std::ifstream in(kRoot + "/benches/static_current.sp");
  std::string title, body;
  std::getline(in, title);
  for (std::string line; std::getline(in, line);) body += line + "\n";
  std::ofstream(dir / "deck.sp") << title << "\n.param vdd=1.8\n.param vbp_set=" << vbp << "\n.include " << cells
                                 << "\n.include " << kCases << "bias.spice\n" << body;
  const std::string cmd = "cd '" + dir.string() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.txt 2> run.err";
  Run run;
  run.status = std::system(cmd.c_str());
  std::ifstream log(dir / "run.txt");
  for (std::string line; std::getline(log, line);) {
    run.log += line + "\n";
    std::istringstream words(line);
    std::string key, eq, value;
    if (words >> key >> eq >> value && eq == "=" && std::islower(key[0]) && key.find('(') == std::string::npos)
      run.figures[key].push_back(std::stod(value));
  }
  return run;
}

struct Expected {
  int words = 0;
  double max = -1, min = 1e9, mean = 0;
  int max_word = -1;
};

// Deciding words enumerated apart from the deck; a stand-in draws 1.8 V x 1 uA/V x its weight on each input high.
std::map<std::string, Expected> expected(bool rising) {
  std::map<std::string, Expected> out;
  for (int w = 0; w < 2048; ++w) {
    int ones = 0, side = 0, total = 0;
    double current8 = 0, current11 = 0;
    for (int k = 0; k < 11; ++k) {
      const int bit = (w >> k) & 1;
      (k < 8 ? ones : side) += bit;
      total += bit * (k >= 9 ? 3 : 1);
      if (k < 8) current8 += 1.8 * bit * (rising ? k + 1 : 8 - k);
      current11 += 1.8 * bit * (rising ? k + 1 : 11 - k);
    }
    auto add = [&](const std::string& cell, double current) {
      Expected& e = out[cell];
      ++e.words;
      e.mean += current;
      if (current > e.max) {
        e.max = current;
        e.max_word = w;
      }
      if (current < e.min) e.min = current;
    };
    if (side == 0 && (ones == 1 || ones == 2)) add("th8m2", current8);
    if (side == 0 && (ones == 4 || ones == 5)) add("th8m5", current8);
    if (total == 7 || total == 8) add("agg8", current11);
  }
  for (auto& [cell, e] : out) e.mean /= e.words;
  return out;
}

void check_against(const Run& run, bool rising) {
  REQUIRE(run.status == 0);
  for (const auto& [cell, e] : expected(rising)) {
    INFO(cell << (rising ? " rising" : " falling"));
    REQUIRE(run.figures.count(cell + "_max_ua") == 1);
    CHECK(run.figures.at(cell + "_words")[0] == e.words);
    CHECK(run.figures.at(cell + "_max_ua")[0] == Catch::Approx(e.max).epsilon(1e-4));
    CHECK(run.figures.at(cell + "_min_ua")[0] == Catch::Approx(e.min).epsilon(1e-4));
    CHECK(run.figures.at(cell + "_mean_ua")[0] == Catch::Approx(e.mean).epsilon(1e-4));
    CHECK(run.figures.at(cell + "_max_word")[0] == e.max_word);
  }
}

bool has_vbp_figures(const Run& run) {
  return run.figures.count("th8m5_max_ua") == 1 && run.figures.count("agg8_max_ua") == 1;
}

}  // namespace

TEST_CASE("static current bench: stand-ins with the largest current late and early in the loop",
          "[static][ngspice]") {
  const auto up = expected(true);
  const auto down = expected(false);
  REQUIRE(up.at("th8m2").words == 36);
  REQUIRE(up.at("th8m5").words == 126);
  REQUIRE(up.at("agg8").words == 594);
  // A6 with A7 against A0 with A1: 1.8 V x 15 uA/V either way
  REQUIRE(up.at("th8m2").max_word == 192);
  REQUIRE(down.at("th8m2").max_word == 3);

  const Run rising = run_deck(kCases + "rising.spice", 0.4, "rising");
  check_against(rising, true);
  CHECK(rising.figures.at("th8m2_max_ua")[0] == Catch::Approx(27.0));
  CHECK(rising.figures.at("bias_ua")[0] == Catch::Approx(100.0).epsilon(1e-3));

  const Run falling = run_deck(kCases + "falling.spice", 0.4, "falling");
  check_against(falling, false);
  CHECK(falling.figures.at("th8m2_max_ua")[0] == Catch::Approx(27.0));
}

TEST_CASE("static current bench: VBP within 50 mV of a rail leaves out the cells on VBP", "[static][ngspice]") {
  const std::string cells = kCases + "rising.spice";
  for (double vbp : {0.049, 1.751}) {
    INFO("VBP " << vbp);
    const Run run = run_deck(cells, vbp, "rail");
    CHECK(run.figures.count("th8m2_max_ua") == 1);
    CHECK_FALSE(has_vbp_figures(run));
    CHECK(run.log.find("VBP at a rail") != std::string::npos);
  }
  for (double vbp : {0.051, 1.749}) {
    INFO("VBP " << vbp);
    CHECK(has_vbp_figures(run_deck(cells, vbp, "inside")));
  }
}

TEST_CASE("static current bench: a missing or truncated cell file fails the run", "[static][ngspice]") {
  for (const std::string file : {"no_such_file.spice", "garbled.spice"}) {
    INFO(file);
    const Run run = run_deck(kCases + file, 0.4, "broken");
    CHECK(run.status != 0);
    CHECK(run.figures.count("agg8_max_ua") == 0);
  }
}
