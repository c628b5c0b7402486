#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "vardo/netlist.hpp"
#include "vardo/window.hpp"

namespace fs = std::filesystem;
using namespace vardo;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCases = kRoot + "/tests/cases/window/";

std::string pdk_root() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) FAIL("PDK_ROOT is not set: the window tests read the kit's models under it");
  return p;
}

// A run folder and a tt_025C_1v80 header of the kit's combined models.
window::Options options(const std::string& name) {
  const fs::path dir = fs::path(kRoot) / "build" / "test_window" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  std::ofstream(dir / "header.spice") << "* tt_025C_1v80\n.lib " << pdk_root()
                                      << "/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n";
  window::Options o;
  o.root = kRoot;
  o.cell = "vardo12_th8m2_1";
  o.netlist = kRoot + "/cells/vardo12_th8m2_1/vardo12_th8m2_1.spice";
  o.header = (dir / "header.spice").string();
  o.dir = dir.string();
  o.vdd = 1.8;
  return o;
}

}  // namespace

// WORDS AND MARGIN
TEST_CASE("threshold words: m-1 ones high, then m ones low", "[window]") {
  const auto two = window::threshold_vectors(8, 2);
  REQUIRE(std::count_if(two.begin(), two.end(), [](const auto& v) { return v.high; }) == 8);
  REQUIRE(two.size() == 8 + 28);
  const auto five = window::threshold_vectors(8, 5);
  REQUIRE(std::count_if(five.begin(), five.end(), [](const auto& v) { return v.high; }) == 70);
  REQUIRE(five.size() == 70 + 56);
  for (const auto& v : five) REQUIRE(std::count(v.on.begin(), v.on.end(), true) == (v.high ? 4 : 5));
  REQUIRE(two.front().on == std::vector<bool>{true, false, false, false, false, false, false, false});
  REQUIRE(two.back().on == std::vector<bool>{false, false, false, false, false, false, true, true});
  REQUIRE_THROWS_AS(window::threshold_vectors(8, 0), window::WindowError);
  REQUIRE_THROWS_AS(window::threshold_vectors(8, 9), window::WindowError);
}

TEST_CASE("weighted words: unit weights are the threshold words, agg8's weights give 594", "[window]") {
  for (const int m : {2, 5}) {
    const auto plain = window::threshold_vectors(8, m);
    const auto unit = window::weighted_vectors(std::vector<int>(8, 1), m, false);
    REQUIRE(unit.size() == plain.size());
    for (size_t k = 0; k < plain.size(); ++k) {
      REQUIRE(unit[k].on == plain[k].on);
      REQUIRE(unit[k].high == plain[k].high);
      REQUIRE(unit[k].rises == plain[k].rises);
    }
  }

  // A0..A7 and CLK_N one unit, O0 and O1 three; Y high from 8 units
  const std::vector<int> weight = {1, 1, 1, 1, 1, 1, 1, 1, 1, 3, 3};
  const auto words = window::weighted_vectors(weight, 8, true);
  REQUIRE(words.size() == 594);
  int high = 0;
  for (const auto& v : words) {
    int units = 0;
    for (size_t i = 0; i < weight.size(); ++i) units += v.on[i] * weight[i];
    REQUIRE((units == 7 || units == 8));
    REQUIRE(v.high == (units == 8));
    REQUIRE(v.rises == (units == 7));
    high += v.high;
  }
  // the paper's AW words: each setting of O0, O1 and CLK_N, AW - 1 and AW data ones
  REQUIRE(high == 1 + 8 + 2 * (56 + 70) + 28 + 8);
  const auto paper = window::aggregate_vectors({0, 0, 0, 0, 0, 0, 0, 0, 1, 3, 3}, 1);
  REQUIRE(paper.size() == words.size());
  for (const auto& v : paper)
    REQUIRE(std::count_if(words.begin(), words.end(), [&](const auto& w) { return w.on == v.on && w.high == v.high; }) == 1);

  // sense low: the same words with Y inverted
  const auto low = window::weighted_vectors(weight, 8, false);
  REQUIRE(low.size() == words.size());
  for (size_t k = 0; k < low.size(); ++k) REQUIRE(low[k].high == !words[k].high);

  REQUIRE(window::weighted_vectors({3, 1}, 4, true).size() == 2);
  REQUIRE_THROWS_AS(window::weighted_vectors({3, 1}, 5, true), window::WindowError);
  REQUIRE_THROWS_AS(window::weighted_vectors({3, 1}, 0, true), window::WindowError);
  REQUIRE_THROWS_AS(window::weighted_vectors({3, 0}, 2, true), window::WindowError);
  REQUIRE_THROWS_AS(window::weighted_vectors({}, 1, true), window::WindowError);
}

TEST_CASE("margin: zero on an edge, negative past it, the nearer edge counts", "[window]") {
  REQUIRE(window::margin_pct(1.0, 1.0, 2.0) == 0.0);
  REQUIRE(window::margin_pct(2.0, 1.0, 2.0) == 0.0);
  REQUIRE(window::margin_pct(0.99, 1.0, 2.0) < 0);
  REQUIRE(window::margin_pct(2.02, 1.0, 2.0) < 0);
  REQUIRE(window::margin_pct(1.2, 1.0, 2.0) == Catch::Approx(100.0 * 0.2 / 1.2));
  REQUIRE(window::margin_pct(1.8, 1.0, 2.0) == Catch::Approx(100.0 * 0.2 / 1.8));
  REQUIRE(window::margin_pct(1.5, 1.6, 1.4) < 0);
  REQUIRE_THROWS_AS(window::margin_pct(0, 1.0, 2.0), window::WindowError);
}

// NGSPICE RUNS
TEST_CASE("th8m2 schematic at tt: a window around the load, the same for words in either order", "[window][ngspice]") {
  auto o = options("order");
  const auto words = window::threshold_vectors(8, 2);
  const auto r = window::measure(o, words);
  CHECK(r.high_words == 8);
  CHECK(r.low_words == 28);
  CHECK(r.lo_um < r.drawn_um);
  CHECK(r.drawn_um < r.hi_um);
  const auto schematic = netlist::read_subckt(o.netlist);
  const auto load = std::find_if(schematic.devices.begin(), schematic.devices.end(), [](const auto& d) { return d.name == "XP"; });
  REQUIRE(load != schematic.devices.end());
  CHECK(r.drawn_um == Catch::Approx(load->w / 200.0));

  auto reversed = words;
  std::reverse(reversed.begin(), reversed.end());
  o = options("order_reversed");
  const auto q = window::measure(o, reversed);
  CHECK(std::abs(q.lo_um - r.lo_um) <= 0.001);
  CHECK(std::abs(q.hi_um - r.hi_um) <= 0.001);

  // Relation (1) of the checker paper: W_hi / W_lo = m Q2 / ((m - 1) Q1), where KPn / KPp and
  // (Vdd + Vtp)^2 cancel. Vtn = 0.4095 V is the binned vth0 of nfet_01v8 0.42/0.15 at tt and 25 C
  // (nshort_model.48 of the kit's continuous models). VOH = 0.8335 V and VOL = 0.8278 V are V(F)
  // where the reading inverters put Y at 90% and 10% of 1.8 V. The square law itself puts both
  // edges about 13 times too wide for these short devices, so only the ratio is compared; a
  // factor of 2 on one edge or swapped edges move it far outside 10%.
  {
    const double vdd = 1.8, vtn = 0.4095, voh = 0.8335, vol = 0.8278;
    const double q1 = 2 * (vdd - vtn) * voh - voh * voh, q2 = 2 * (vdd - vtn) * vol - vol * vol;
    const double hand = 2 * q2 / (1 * q1);
    CHECK(hand == Catch::Approx(1.992).margin(0.001));
    CHECK(r.hi_um / r.lo_um == Catch::Approx(hand).epsilon(0.10));
  }

  // a load drawn exactly on the lower edge
  o = options("on_edge");
  o.drawn_um = r.lo_um;
  REQUIRE(window::measure(o, words).margin == 0.0);

  // an edge just past either end of the sweep is not reported
  o = options("past_end");
  o.to = r.hi_um / r.drawn_um * 0.99;
  REQUIRE_THROWS_WITH(window::measure(o, words), ContainsSubstring("W_hi lies above the sweep"));
  o = options("past_start");
  o.from = r.lo_um / r.drawn_um * 1.01;
  REQUIRE_THROWS_WITH(window::measure(o, words), ContainsSubstring("W_lo lies below the sweep"));
}

TEST_CASE("window inputs that must fail", "[window]") {
  auto o = options("inputs");
  o.netlist = kCases + "no_load.spice";
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("no load device"));
  o.netlist = kCases + "garbled.spice";
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("garbled"));
  o.netlist = kCases + "other_load.spice";
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("against the schematic's"));
  o.netlist = kCases + "missing.spice";
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("cannot read the netlist"));
  o = options("inputs");
  o.header = kCases + "missing_header.spice";
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("cannot read the model header"));
  o = options("inputs");
  o.cell = "vardo12_tap_1";
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("no '* vardo threshold"));
  o = options("inputs");
  o.from = 0.2;
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("sweep start"));
  o = options("inputs");
  o.vdd = 0;
  REQUIRE_THROWS_WITH(window::measure(o), ContainsSubstring("no supply voltage"));
}

TEST_CASE("words of one edge that ask for both rails are refused before ngspice runs", "[window]") {
  auto o = options("mixed_edge");
  auto words = window::threshold_vectors(8, 2);
  words[0].high = !words[0].high;
  REQUIRE_THROWS_WITH(window::measure(o, words), ContainsSubstring("the words of one edge must all put Y on one rail"));
}

TEST_CASE("an ngspice run that fails is not a window", "[window][ngspice]") {
  auto o = options("bad_models");
  std::ofstream(o.header) << "* models of no process\n.lib " << pdk_root() << "/sky130A/libs.tech/combined/sky130.lib.spice nokit\n";
  REQUIRE_THROWS_AS(window::measure(o), window::WindowError);
}

// CENTRING
TEST_CASE("centre: the middle of the common window, corners in either order", "[window]") {
  const window::Edges tt{1.10, 2.18}, ss{0.87, 1.71};
  REQUIRE(window::centre({tt, ss}) == Catch::Approx(1.405));
  REQUIRE(window::centre({ss, tt}) == Catch::Approx(1.405));
  // no common window: the middle of the gap
  const window::Edges a{4.10, 5.05}, b{3.25, 4.00};
  REQUIRE(window::centre({a, b}) == Catch::Approx(4.05));
  REQUIRE(window::centre({b, a}) == Catch::Approx(4.05));
  // on the 5 nm grid of each finger: 4.34 um would fold into four fingers, 4.335 into three
  REQUIRE(window::centre({{1.0, 1.013}}) == Catch::Approx(1.005));
  REQUIRE(window::centre({{4.30, 4.38}}) == Catch::Approx(4.335));
  REQUIRE_THROWS_AS(window::centre({}), window::WindowError);
}

TEST_CASE("edges from signoff sim lines", "[window]") {
  const std::string text =
      "window_th8m2 ss_100C_1v60: margin_pct=29.053, w_drawn_um=1.325, w_lo_um=0.86824, w_hi_um=1.71, vf_at_lo_v=0.79\n"
      "row th8m2_window, met: 29.053 % (at least 0) at ss_100C_1v60\n"
      "window_th8m2 tt_025C_1v80: margin_pct=16.699, w_drawn_um=1.325, w_lo_um=1.10374, w_hi_um=2.18159\n";
  const auto ss = window::read_edges(text, "window_th8m2", "ss_100C_1v60");
  REQUIRE(ss.lo == Catch::Approx(0.86824));
  REQUIRE(ss.hi == Catch::Approx(1.71));
  REQUIRE(window::read_edges(text, "window_th8m2", "tt_025C_1v80").hi == Catch::Approx(2.18159));
  REQUIRE_THROWS_WITH(window::read_edges(text, "window_th8m5", "tt_025C_1v80"), ContainsSubstring("0 lines"));
  REQUIRE_THROWS_WITH(window::read_edges(text + text, "window_th8m2", "tt_025C_1v80"), ContainsSubstring("2 lines"));
  REQUIRE_THROWS_WITH(window::read_edges("window_th8m2 tt_025C_1v80: margin_pct=1, w_lo_um=1.1\n", "window_th8m2", "tt_025C_1v80"),
                      ContainsSubstring("lacks"));
  REQUIRE_THROWS_WITH(window::read_edges("window_th8m2 tt_025C_1v80: w_lo_um=1.1, w_hi_um=two\n", "window_th8m2", "tt_025C_1v80"),
                      ContainsSubstring("not a number"));
}

TEST_CASE("set_load changes the load's W and nothing else", "[window]") {
  const std::string text = "* cell\nXN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.325 L=0.15\n";
  const std::string out = window::set_load(text, "XP", 1.405);
  REQUIRE(out == "* cell\nXN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                 "XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.405 L=0.15\n");
  REQUIRE_THROWS_AS(window::set_load(text, "XQ", 1.0), window::WindowError);
  REQUIRE_THROWS_AS(window::set_load(text + "XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1 L=0.15\n", "XP", 1.0),
                    window::WindowError);
}

// A second simulation of the same edges: a plain 5 nm scan of the load with its own deck.
TEST_CASE("th8m2 edges at tt agree with a plain 5 nm scan", "[window][ngspice]") {
  auto o = options("scan_tool");
  const auto r = window::measure(o);

  const fs::path dir = fs::path(o.dir);
  std::ofstream deck(dir / "scan.sp");
  deck << "th8m2 load scan at tt\n.lib " << pdk_root() << "/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n"
       << ".param wl=1.0\nVdd vdd 0 1.8\nVa a 0 1.8\nVb b 0 0\n"
       << "XP f 0 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15\n"
       << "XA f a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXB f b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  for (int i = 0; i < 6; ++i) deck << "XO" << i << " f 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  deck << "XT1 out f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nXT2 out f 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
       << "XI1 y out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nXI2 y out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
       << ".control\nset num_threads=1\nlet k = 0\nwhile k lt 81\n  let w = 1.0 + 0.005 * k\n"
       << "  if k gt 40\n    let w = 2.0 + 0.005 * (k - 41)\n  end\n  alterparam wl = $&w\n  reset\n"
       << "  alter vb dc = 0\n  op\n  echo \"one $&w $&v(y)\"\n  destroy all\n"
       << "  alter vb dc = 1.8\n  op\n  echo \"two $&w $&v(y)\"\n  destroy all\n  let k = k + 1\nend\n.endc\n.end\n";
  deck.close();
  const std::string cmd = "cd '" + o.dir + "' && OMP_NUM_THREADS=1 ngspice -b scan.sp > scan.txt 2>&1";
  REQUIRE(std::system(cmd.c_str()) == 0);

  // first W where one input on leaves Y high; last where two inputs pull Y low
  std::ifstream log(dir / "scan.txt");
  double lo = 0, hi = 0;
  int points = 0;
  std::map<double, double> one, two;
  for (std::string line; std::getline(log, line);) {
    std::istringstream in(line);
    std::string tag;
    double w = 0, y = 0;
    if (!(in >> tag >> w >> y) || (tag != "one" && tag != "two")) continue;
    (tag == "one" ? one : two)[w] = y;
    ++points;
  }
  REQUIRE(points == 162);
  for (const auto& [w, y] : one)
    if (lo == 0 && y >= 0.9 * 1.8) lo = w;
  for (const auto& [w, y] : two)
    if (y <= 0.1 * 1.8) hi = w;
  // both edges inside their scan ranges (1.0 to 1.2 um, 2.0 to 2.195 um)
  REQUIRE(lo > 1.0);
  REQUIRE(hi > 2.0);
  REQUIRE(hi < 2.19);
  CHECK(std::abs(r.lo_um - lo) <= 0.005);
  CHECK(std::abs(r.hi_um - hi) <= 0.005);
}

// The single-threshold vardo12_agg8_1 at tt on its schematic, with VBP from the bias cell's
// schematic, over the nine words of O0 = O1 = CLK_N = 0 (seven and eight ones of A0..A7).
TEST_CASE("agg8 schematic at tt: relation (1) for m = 8, and edges from a plain 5 nm scan", "[window][ngspice]") {
  auto o = options("agg8");
  o.cell = "vardo12_agg8_1";
  o.netlist = o.dir + "/cells.spice";
  {
    std::ofstream out(o.netlist);
    for (const auto& f : {kRoot + "/cells/vardo12_agg8_1/vardo12_agg8_1.spice", kRoot + "/cells/vardo12_bias_1/vardo12_bias_1.spice"})
      out << std::ifstream(f).rdbuf();
  }
  std::vector<window::Vector> words;
  for (const auto& v : window::weighted_vectors({1, 1, 1, 1, 1, 1, 1, 1, 1, 3, 3}, 8, true))
    if (!v.on[8] && !v.on[9] && !v.on[10]) words.push_back(v);
  REQUIRE(words.size() == 9);
  const auto r = window::measure_cell(o, words);
  REQUIRE(r.biased);
  REQUIRE(r.windows.size() == 1);
  const auto& w = r.windows[0];
  CHECK(w.lo_um < w.drawn_um);
  CHECK(w.drawn_um < w.hi_um);

  // Relation (1) as in the th8m2 case, with one reading inverter (pfet 0.42, nfet 1.26): V(F) of
  // 0.8008 V puts Y at 10% of 1.8 V and 0.7021 V at 90% (DC sweep of that inverter at tt, 25 C).
  // VBP is fixed by the replica, so the load's KPp and (Vdd + Vtp)^2 cancel as before.
  {
    const double vdd = 1.8, vtn = 0.4095, voh = 0.8008, vol = 0.7021;
    const double q1 = 2 * (vdd - vtn) * voh - voh * voh, q2 = 2 * (vdd - vtn) * vol - vol * vol;
    const double hand = 8 * q2 / (7 * q1);
    CHECK(hand == Catch::Approx(1.052).margin(0.001));
    CHECK(w.hi_um / w.lo_um == Catch::Approx(hand).epsilon(0.10));
  }

  // second simulation: the load scanned in 5 nm steps, 0.1 um either side of each edge
  const fs::path dir = fs::path(o.dir);
  std::ofstream deck(dir / "scan.sp");
  deck << "agg8 load scan at tt\n.lib " << pdk_root() << "/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n"
       << ".include " << kRoot << "/cells/vardo12_bias_1/vardo12_bias_1.spice\n"
       << ".param wl=1.0\nVdd vdd 0 1.8\nVon on 0 1.8\nVb b 0 0\nXbias 0 0 vdd vdd vbp vardo12_bias_1\n"
       << "XP f vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15\n"
       << "XB f b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  for (int i = 0; i < 7; ++i) deck << "XA" << i << " f on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  for (int i = 0; i < 7; ++i) deck << "XO" << i << " f 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  deck << "XIP y f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nXIN y f 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15\n"
       << ".control\nset num_threads=1\nlet k = 0\nwhile k lt 82\n  let w = " << w.lo_um - 0.1 << " + 0.005 * k\n"
       << "  if k gt 40\n    let w = " << w.hi_um - 0.1 << " + 0.005 * (k - 41)\n  end\n  alterparam wl = $&w\n  reset\n"
       << "  alter vb dc = 0\n  op\n  echo \"seven $&w $&v(y)\"\n  destroy all\n"
       << "  alter vb dc = 1.8\n  op\n  echo \"eight $&w $&v(y)\"\n  destroy all\n  let k = k + 1\nend\n.endc\n.end\n";
  deck.close();
  const std::string cmd = "cd '" + o.dir + "' && OMP_NUM_THREADS=1 ngspice -b scan.sp > scan.txt 2>&1";
  REQUIRE(std::system(cmd.c_str()) == 0);

  // first W where seven on pull Y low; last where eight on leave Y high
  std::ifstream log(dir / "scan.txt");
  std::map<double, double> seven, eight;
  int points = 0;
  for (std::string line; std::getline(log, line);) {
    std::istringstream in(line);
    std::string tag;
    double wl = 0, y = 0;
    if (!(in >> tag >> wl >> y) || (tag != "seven" && tag != "eight")) continue;
    (tag == "seven" ? seven : eight)[wl] = y;
    ++points;
  }
  REQUIRE(points == 164);
  double lo = 0, hi = 0;
  for (const auto& [wl, y] : seven)
    if (lo == 0 && y <= 0.1 * 1.8) lo = wl;
  for (const auto& [wl, y] : eight)
    if (y >= 0.9 * 1.8) hi = wl;
  REQUIRE(lo > w.lo_um - 0.1);
  REQUIRE(hi > w.hi_um - 0.1);
  CHECK(std::abs(w.lo_um - lo) <= 0.005);
  CHECK(std::abs(w.hi_um - hi) <= 0.005);
}

// LOG READING
namespace {

// Two words over a scan of 0.5, 1 and 2: word 0 must be high (passes from 1), word 1 low (fails at 2).
std::string synthetic_log(const std::string& high_edge = "0.7 0.7002", const std::string& extra = "") {
  return "vardo-scan 0 0.5 0 0.3\nvardo-scan 0 0.5 1 0.01\n"
         "vardo-scan 1 1 0 1.79\nvardo-scan 1 1 1 0.02\n"
         "vardo-scan 2 2 0 1.8\nvardo-scan 2 2 1 1.5\n"
         "vardo-edge high " + high_edge + "\nvardo-at 0 1.7 0.83\n"
         "vardo-edge low 1.5 1.5002\nvardo-at 1 0.1 0.82\n" + extra + "vardo-done\n";
}

window::Options synthetic_options() {
  window::Options o;
  o.vdd = 1.8;
  o.from = 0.5;
  o.to = 2;
  o.scan = 3;
  return o;
}

const std::vector<window::Vector> kTwoWords = {{{true, false}, true, true}, {{true, true}, false, false}};

}  // namespace

TEST_CASE("log: edges from the bisection, judged against the scan", "[window]") {
  const auto o = synthetic_options();
  const auto r = window::judge_log(synthetic_log(), o, kTwoWords, 2.0);
  REQUIRE(r.lo_um == Catch::Approx(1.4004));
  REQUIRE(r.hi_um == Catch::Approx(3.0));
  REQUIRE(r.f_at_lo == Catch::Approx(0.83));
  REQUIRE(r.f_at_hi == Catch::Approx(0.82));
  // a bisection that stops within its tolerance past the scan point that passes
  REQUIRE_NOTHROW(window::judge_log(synthetic_log("0.9999 1.0003"), o, kTwoWords, 2.0));
  REQUIRE_THROWS_WITH(window::judge_log(synthetic_log("1.2 1.2002"), o, kTwoWords, 2.0), ContainsSubstring("outside the scan"));
}

TEST_CASE("log: what must fail", "[window]") {
  const auto o = synthetic_options();
  const std::string good = synthetic_log();
  auto without = [&](const std::string& line) {
    std::string t = good;
    t.erase(t.find(line), line.size());
    return t;
  };
  REQUIRE_THROWS_WITH(window::judge_log(without("vardo-done\n"), o, kTwoWords, 2.0), ContainsSubstring("stopped"));
  REQUIRE_THROWS_WITH(window::judge_log(without("vardo-scan 1 1 1 0.02\n"), o, kTwoWords, 2.0), ContainsSubstring("lacks scan point"));
  REQUIRE_THROWS_WITH(window::judge_log(without("vardo-at 1 0.1 0.82\n"), o, kTwoWords, 2.0), ContainsSubstring("not read at its edge"));
  REQUIRE_THROWS_WITH(window::judge_log(synthetic_log("0.7 0.7002", "vardo-scan 0 0.5\n"), o, kTwoWords, 2.0), ContainsSubstring("garbled"));
  REQUIRE_THROWS_WITH(window::judge_log(synthetic_log("0.7 0.7002", "Error: no such vector y\n"), o, kTwoWords, 2.0),
                      ContainsSubstring("no such vector"));
  std::string alternate = good;
  alternate.replace(alternate.find("vardo-scan 0 0.5 0 0.3"), 22, "vardo-scan 0 0.5 0 1.7");
  REQUIRE_THROWS_WITH(window::judge_log(alternate, o, kTwoWords, 2.0), ContainsSubstring("sweep start"));
  // word 0 high, low, high over four points
  auto four = o;
  four.scan = 4;
  four.to = 4;
  const std::string zigzag =
      "vardo-scan 0 0.5 0 0.1\nvardo-scan 0 0.5 1 0.01\nvardo-scan 1 1 0 1.79\nvardo-scan 1 1 1 0.02\n"
      "vardo-scan 2 2 0 0.2\nvardo-scan 2 2 1 0.03\nvardo-scan 3 4 0 1.8\nvardo-scan 3 4 1 1.5\n"
      "vardo-edge high 0.7 0.7002\nvardo-at 0 1.7 0.83\nvardo-edge low 3 3.0002\nvardo-at 1 0.1 0.82\nvardo-done\n";
  REQUIRE_THROWS_WITH(window::judge_log(zigzag, four, kTwoWords, 2.0), ContainsSubstring("alternate"));
}

TEST_CASE("aggregate words: AW-1 and AW data ones for each setting of the load gates", "[window]") {
  // A0..A7 data, then CLK_N (weight 1), O0 and O1 (weight 3); p_m tied on (weight 1)
  const std::vector<int> weight = {0, 0, 0, 0, 0, 0, 0, 0, 1, 3, 3};
  const auto words = window::aggregate_vectors(weight, 1);
  REQUIRE(words.size() == 594);
  for (const auto& v : words) {
    int ones = 0;
    for (int i = 0; i < 8; ++i) ones += v.on[i];
    const int aw = 1 + (v.on[8] ? 0 : 1) + (v.on[9] ? 0 : 3) + (v.on[10] ? 0 : 3);
    REQUIRE((ones == aw || ones == aw - 1));
    REQUIRE(v.high == (ones == aw));
    REQUIRE(v.rises == !v.high);
  }
  // all gates high: AW = 1, so no ones (Y low) and each single one (Y high)
  const auto first = std::count_if(words.begin(), words.end(), [](const auto& v) { return v.on[8] && v.on[9] && v.on[10]; });
  REQUIRE(first == 9);
  REQUIRE_THROWS_AS(window::aggregate_vectors({1, 3}, 1), window::WindowError);
  REQUIRE_THROWS_AS(window::aggregate_vectors({0, -1}, 1), window::WindowError);
}

TEST_CASE("aggregate directive: loads and weights, refused when garbled", "[window]") {
  const std::string head = ".subckt agg A0 A1 G VGND VNB VPB VPWR Y\n";
  const std::string body = "XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XPG F G VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n"
                           "XPM F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                           "XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                           "XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
  const auto sc = netlist::parse_subckt("* vardo aggregate XPG=2 XPM=1\n" + head + body, "agg");
  REQUIRE(sc.aggregate == std::vector<std::pair<std::string, int>>{{"XPG", 2}, {"XPM", 1}});
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo aggregate XPG=0\n" + head + body, "agg"), netlist::NetlistError);
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo aggregate XPG\n" + head + body, "agg"), netlist::NetlistError);
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo aggregate XN0=1\n" + head + body, "agg"), netlist::NetlistError);
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo aggregate XPG=1\n* vardo threshold m=1 load=XPM\n" + head + body, "agg"),
                    netlist::NetlistError);
}

TEST_CASE("threshold directive: refused when garbled", "[window]") {
  const std::string cell = kRoot + "/cells/vardo12_th8m2_1/vardo12_th8m2_1.spice";
  std::ifstream in(cell);
  std::stringstream text;
  text << in.rdbuf();
  std::string bad = text.str();
  bad.replace(bad.find("* vardo threshold m=2 load=XP"), 29, "* vardo threshold m=x load=XP");
  REQUIRE_THROWS_AS(netlist::parse_subckt(bad, "th"), netlist::NetlistError);
  bad = text.str();
  bad.replace(bad.find("* vardo threshold m=2 load=XP"), 29, "* vardo threshold m=2 load=XN0");
  REQUIRE_THROWS_AS(netlist::parse_subckt(bad, "th"), netlist::NetlistError);
}

TEST_CASE("threshold directive: sense and input weights", "[window]") {
  const std::string body = ".subckt w A B VGND VNB VPB VPWR Y\n"
                           "XA F A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XB F B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1 L=0.15\n"
                           "XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                           "XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
  auto sc = netlist::parse_subckt("* vardo threshold m=2 load=XP\n" + body, "w");
  REQUIRE(!sc.sense_high);
  REQUIRE(sc.weights.empty());
  sc = netlist::parse_subckt("* vardo threshold m=3 load=XP sense=high B=2\n" + body, "w");
  REQUIRE(sc.sense_high);
  REQUIRE(sc.weights == std::vector<std::pair<std::string, int>>{{"B", 2}});
  REQUIRE(netlist::parse_subckt("* vardo threshold m=3 load=XP B=2\n" + body, "w").weights.size() == 1);
  for (const std::string bad : {"sense=up", "B=0", "B", "=2", "C=2", "B=2 B=3", "B=x"})
    REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo threshold m=3 load=XP " + bad + "\n" + body, "w"), netlist::NetlistError);
}

// R21 of the design review: a unit is the bias replica's load, and a decision between m - 1 and
// m units takes m - 0.5 of them. A quarter unit either way is the bound; the earlier agg8 load,
// 7 units where 7.5 were meant, lies a half unit off.
TEST_CASE("biased loads: m - 0.5 units of the bias cell's replica load", "[window]") {
  const auto bias = netlist::read_subckt(kRoot + "/cells/vardo12_bias_1/vardo12_bias_1.spice");
  double unit = 0;
  for (const auto& d : bias.devices)
    if (d.type == 'p' && d.g == "VBP" && d.d != "VBP" && d.s != "VBP") unit += d.w / 200.0;
  REQUIRE(unit > 0);
  int cells = 0;
  for (const std::string cell : {"vardo12_th8m5_1", "vardo12_agg8_1"}) {
    const auto sc = netlist::read_subckt(kRoot + "/cells/" + cell + "/" + cell + ".spice");
    REQUIRE(sc.bias == "vardo12_bias_1");
    const auto load = std::find_if(sc.devices.begin(), sc.devices.end(), [&](const auto& d) { return d.name == sc.load; });
    REQUIRE(load != sc.devices.end());
    REQUIRE(load->g == "VBP");
    const double units = load->w / 200.0 / unit;
    INFO(cell << ": load of " << units << " units");
    CHECK(std::fabs(units - (sc.threshold_m - 0.5)) <= 0.25);
    ++cells;
  }
  REQUIRE(cells == 2);
}

TEST_CASE("fingers directive: a count per device, refused when garbled", "[window]") {
  const std::string body = ".subckt f A VGND VNB VPB VPWR Y\n"
                           "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15\n.ends\n";
  REQUIRE(netlist::parse_subckt("* vardo fingers XP=3\n" + body, "f").fingers.at("XP") == 3);
  for (const std::string bad : {"XP=0", "XP", "=3", "XQ=3", "XP=3 XP=4", "XP=x"})
    REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo fingers " + bad + "\n" + body, "f"), netlist::NetlistError);
}

TEST_CASE("fold_round: each finger on the 5 nm grid", "[window]") {
  REQUIRE(window::fold_round(1.4) == Catch::Approx(1.4));      // one finger
  REQUIRE(window::fold_round(2.587) == Catch::Approx(2.59));   // two fingers of 1.295
  REQUIRE(window::fold_round(2.583) == Catch::Approx(2.58));   // two of 1.29
  REQUIRE(window::fold_round(4.336) == Catch::Approx(4.335));  // three of 1.445
  REQUIRE_THROWS_AS(window::fold_round(0), window::WindowError);
  // a count asked for: 16.05 um in eleven fingers of 1.46, not nine of 1.785
  REQUIRE(window::fold_round(16.05, 11) == Catch::Approx(16.06));
  REQUIRE(window::fold_round(16.05) == Catch::Approx(16.065));
  REQUIRE(window::fold_round(16.05, 9) == Catch::Approx(16.065));
  REQUIRE_THROWS_AS(window::fold_round(16.05, 8), window::WindowError);
}

TEST_CASE("centre_scale: the middle of the common scale window, corners in either order", "[window]") {
  const window::Edges tt{1.05, 1.10}, ss{0.85, 0.95};
  REQUIRE(window::centre_scale({tt, ss}) == Catch::Approx(1.0));
  REQUIRE(window::centre_scale({ss, tt}) == Catch::Approx(1.0));
  REQUIRE(window::read_edges("window_agg8 tt_025C_1v80: margin_pct=-3, scale_lo=1.05, scale_hi=1.1\n", "window_agg8",
                             "tt_025C_1v80", "scale_lo", "scale_hi")
              .hi == Catch::Approx(1.1));
}

TEST_CASE("log: a word that passes over the whole sweep does not bound the window", "[window]") {
  const auto o = synthetic_options();
  auto words = kTwoWords;
  words.push_back({{false, false}, false, true});  // no ones: F stays high at any load
  const std::string log = synthetic_log("0.7 0.7002", "vardo-scan 0 0.5 2 1.79\nvardo-scan 1 1 2 1.8\nvardo-scan 2 2 2 1.8\nvardo-at 2 1.8 1.7\n");
  std::vector<window::Vector> words_low = words;
  words_low[2].high = true;  // passes with Y high everywhere
  const auto r = window::judge_log(log, o, words_low, 2.0);
  REQUIRE(r.lo_um == Catch::Approx(1.4004));
}

TEST_CASE("aggregate cell: one scale on all loads, and a load whose edge the kit cannot reach", "[window][ngspice]") {
  auto o = options("agg2");
  o.root = kCases;
  o.cell = "agg2";
  o.netlist = kCases + "cells/agg2/agg2.spice";
  o.to = 4;
  o.joint_only = true;
  const auto r = window::measure_cell(o);
  REQUIRE(r.has_joint);
  REQUIRE(r.windows.empty());
  CHECK(r.joint.drawn_um == Catch::Approx(1.8));
  CHECK(r.joint.lo_um < r.joint.drawn_um);
  CHECK(r.joint.drawn_um < r.joint.hi_um);
  // three words at each setting of G
  CHECK(r.joint.high_words + r.joint.low_words == 6);

  // each load alone: with XPM as drawn, one input cannot pull F low even with XPG at the kit's
  // least W, so XPG's lower edge lies below the sweep and no window is reported
  o = options("agg2_each");
  o.root = kCases;
  o.cell = "agg2";
  o.netlist = kCases + "cells/agg2/agg2.spice";
  o.to = 4;
  REQUIRE_THROWS_WITH(window::measure_cell(o), ContainsSubstring("XPG: every word that sets W_lo passes at the sweep start"));
}

// BIASED LOADS
TEST_CASE("VBP within 50 mV of a rail is a loop that did not settle", "[window]") {
  REQUIRE_NOTHROW(window::check_vbp(0.051, 1.8, "bias"));
  REQUIRE_NOTHROW(window::check_vbp(1.749, 1.8, "bias"));
  REQUIRE_THROWS_WITH(window::check_vbp(0.049, 1.8, "bias"), ContainsSubstring("did not settle"));
  REQUIRE_THROWS_WITH(window::check_vbp(1.751, 1.8, "bias"), ContainsSubstring("did not settle"));
  REQUIRE_THROWS_AS(window::check_vbp(std::nan(""), 1.8, "bias"), window::WindowError);
}

namespace {

// agg2b and a bias cell in one netlist, as signoff gives a bench with both cells.
window::Options biased(const std::string& name, const std::string& bias_file) {
  auto o = options(name);
  o.root = kCases;
  o.cell = "agg2b";
  o.netlist = o.dir + "/cells.spice";
  std::ofstream out(o.netlist);
  for (const auto& f : {kCases + "cells/agg2b/agg2b.spice", bias_file}) out << std::ifstream(f).rdbuf();
  o.to = 4;
  o.joint_only = true;
  return o;
}

}  // namespace

TEST_CASE("biased cell: VBP from vardo12_bias_1 sets the window, a stuck amplifier fails", "[window][ngspice]") {
  const auto r = window::measure_cell(biased("agg2b", kRoot + "/cells/vardo12_bias_1/vardo12_bias_1.spice"));
  REQUIRE(r.biased);
  CHECK(r.vbp > 0.1);
  CHECK(r.vbp < 1.0);
  CHECK(r.joint.lo_um < r.joint.drawn_um);
  CHECK(r.joint.drawn_um < r.joint.hi_um);
  CHECK(r.joint.high_words + r.joint.low_words == 6);

  REQUIRE_THROWS_WITH(window::measure_cell(biased("agg2b_stuck", kCases + "bias_stuck.spice")),
                      ContainsSubstring("the bias loop of vardo12_bias_1 did not settle"));
}

TEST_CASE("biased cell: no bias cell in the netlist, or a VBP port without its line", "[window]") {
  auto o = biased("agg2b_alone", kCases + "cells/agg2b/agg2b.spice");
  std::ofstream(o.netlist) << std::ifstream(kCases + "cells/agg2b/agg2b.spice").rdbuf();
  REQUIRE_THROWS_WITH(window::measure_cell(o), ContainsSubstring("0 .subckt vardo12_bias_1"));

  o = biased("agg2b_no_line", kRoot + "/cells/vardo12_bias_1/vardo12_bias_1.spice");
  const fs::path root = fs::path(o.dir) / "root";
  fs::create_directories(root / "cells" / "agg2b");
  std::ifstream in(kCases + "cells/agg2b/agg2b.spice");
  std::ofstream cell(root / "cells" / "agg2b" / "agg2b.spice");
  for (std::string line; std::getline(in, line);)
    if (line.find("vardo bias") == std::string::npos) cell << line << "\n";
  cell.close();
  o.root = root.string();
  REQUIRE_THROWS_WITH(window::measure_cell(o), ContainsSubstring("a VBP port and a '* vardo bias CELL' line come together"));
}

TEST_CASE("bias directive: one cell name, once", "[window]") {
  const std::string body = ".subckt b A VBP VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XP Y VBP VPWR VPB sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.ends\n";
  REQUIRE(netlist::parse_subckt("* vardo bias vardo12_bias_1\n" + body, "b").bias == "vardo12_bias_1");
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo bias\n" + body, "b"), netlist::NetlistError);
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo bias a b\n" + body, "b"), netlist::NetlistError);
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo bias a\n* vardo bias b\n" + body, "b"), netlist::NetlistError);
}
