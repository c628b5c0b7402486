#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include "vardo/access.hpp"
#include "vardo/template.hpp"

namespace fs = std::filesystem;
using namespace vardo;
using Catch::Matchers::ContainsSubstring;
using access::PinPoints;
using access::Point;
using rules::Coord;

namespace {

const fs::path kRoot = VARDO_ROOT;
const fs::path kCases = kRoot / "tests" / "cases" / "lef";

access::Macro read_case(const std::string& name) { return access::read_lef((kCases / (name + ".lef")).string()); }

Point at(int i, int j) { return {i, j, tmpl::column_x(i), tmpl::track_y(j)}; }

// A point dx, dy from the origin, on another vertical track.
Point apart(Coord dx, Coord dy) { return {1, 0, dx, dy}; }
const Point origin{0, 0, 0, 0};

std::string um(Coord v) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f", static_cast<double>(v) / rules::kDbuPerUm);
  return text;
}

std::string chosen(const access::Result& r) {
  std::string text;
  for (const auto& [pin, p] : r.chosen) text += " " + pin + " (" + um(p.x) + ", " + um(p.y) + ")";
  return text;
}

access::Macro reversed(access::Macro m) {
  std::reverse(m.pins.begin(), m.pins.end());
  for (auto& pin : m.pins)
    for (auto& [layer, rects] : pin.layers) std::reverse(rects.begin(), rects.end());
  return m;
}

std::vector<PinPoints> reversed(std::vector<PinPoints> pins) {
  std::reverse(pins.begin(), pins.end());
  for (auto& p : pins) std::reverse(p.points.begin(), p.points.end());
  return pins;
}

void check_same(const access::Result& a, const access::Result& b) {
  CHECK(a.ok == b.ok);
  CHECK(a.chosen == b.chosen);
  CHECK(a.pins == b.pins);
  CHECK(a.reason == b.reason);
}

using Names = std::vector<std::string>;

}  // namespace

// COMMITTED CELLS
TEST_CASE("access: every drawn cell's LEF keeps the routability rules", "[access]") {
  const std::regex drawn(R"(vardo12_.+_.+\.lef)");
  std::vector<fs::path> cells;
  for (const auto& entry : fs::directory_iterator(kRoot / "views" / "lef")) {
    const std::string name = entry.path().filename().string();
    if (std::regex_match(name, drawn) && name != "vardo12_tap_1.lef") cells.push_back(entry.path());
  }
  std::sort(cells.begin(), cells.end());
  REQUIRE(!cells.empty());

  for (const auto& path : cells) {
    const auto macro = access::read_lef(path.string());
    INFO(macro.name);
    REQUIRE(!access::candidates(macro).empty());
    const auto result = access::check(macro);
    std::cout << macro.name << (result.ok ? ":" + chosen(result) : ": FAILS, " + result.reason) << "\n";
    INFO(result.reason);
    CHECK(result.ok);
    check_same(result, access::check(reversed(macro)));
  }
}

TEST_CASE("access: the tap has no signal pin", "[access]") {
  const auto tap = access::read_lef((kRoot / "views" / "lef" / "vardo12_tap_1.lef").string());
  CHECK(tap.pins.size() == 2);
  CHECK(access::candidates(tap).empty());
}

// LI1 COVER AND TRACK BAND
TEST_CASE("access: a point needs the whole mcon square in li1, on tracks 3 to 8", "[access]") {
  const auto macro = read_case("coverage");
  std::map<std::string, std::vector<Point>> points;
  for (const auto& p : access::candidates(macro)) points[p.pin] = p.points;
  CHECK(points["ROW2"].empty());
  CHECK(points["ROW3"] == std::vector<Point>{at(1, 3)});
  CHECK(points["ROW8"] == std::vector<Point>{at(2, 8)});
  CHECK(points["ROW9"].empty());
  CHECK(points["SHORT"].empty());  // 5 nm short of the square
  CHECK(points["SPLIT"] == std::vector<Point>{at(5, 6)});  // two RECTs that meet on the crossing

  const auto result = access::check(macro);
  CHECK(!result.ok);
  CHECK(result.pins == Names{"ROW2", "ROW9", "SHORT"});
  CHECK(result.reason == "ROW2, ROW9, SHORT: li1 covers no track crossing on tracks 3 to 8");
}

// SPACING BETWEEN ACCESS POINTS
TEST_CASE("access: ct.2, via.2 and m1.2 between two points, at the rule and 5 nm past", "[access]") {
  // The pad overhangs the mcon and the via1 on every side, so m1.2 between pads fails before
  // ct.2 or via.2 can. Those two are held here on the pair, with the pads clashing as well.
  const Coord mcon_pitch = rules::ct_1_size + rules::ct_2_spacing;
  CHECK(access::clashes(origin, apart(mcon_pitch, 0)) == Names{"m1.2"});
  CHECK(access::clashes(origin, apart(mcon_pitch - 1, 0)) == Names{"ct.2", "m1.2"});
  const Coord via_pitch = access::via_1_size + access::via_2_spacing;
  CHECK(access::clashes(origin, apart(via_pitch, 0)) == Names{"ct.2", "m1.2"});
  CHECK(access::clashes(origin, apart(via_pitch - 1, 0)) == Names{"ct.2", "via.2", "m1.2"});

  // pads in x, in y and corner to corner (gaps of 20 and 20, then 19 and 20)
  const Coord pad_dx = access::pad_width + rules::m1_2_spacing;
  const Coord pad_dy = access::pad_height + rules::m1_2_spacing;
  CHECK(access::clashes(origin, apart(pad_dx, 0)).empty());
  CHECK(access::clashes(origin, apart(pad_dx - 1, 0)) == Names{"m1.2"});
  CHECK(access::clashes(origin, apart(0, pad_dy)).empty());
  CHECK(access::clashes(origin, apart(0, pad_dy - 1)) == Names{"m1.2"});
  CHECK(access::clashes(origin, apart(access::pad_width + 20, access::pad_height + 20)).empty());
  CHECK(access::clashes(origin, apart(access::pad_width + 19, access::pad_height + 20)) == Names{"m1.2"});

  // two pins, one point each
  CHECK(access::assign({{"P", {origin}}, {"Q", {apart(pad_dx, 0)}}}).ok);
  const auto close = access::assign({{"P", {origin}}, {"Q", {apart(pad_dx - 1, 0)}}});
  CHECK(!close.ok);
  CHECK(close.reason == "P, Q: no choice of access points keeps m1.2");
}

TEST_CASE("access: pads on neighbouring columns keep m1.2, on neighbouring rows they clash", "[access]") {
  CHECK(access::check(read_case("pads_row")).ok);  // 0.46 - 0.32 = 0.14 um, exactly m1.2

  const auto column = access::check(read_case("pads_column"));
  CHECK(!column.ok);
  CHECK(column.pins == Names{"A", "B"});
  CHECK(column.reason == "A, B: no choice of access points keeps ct.2, m1.2");
}

TEST_CASE("access: pad to the cell's met1, at m1.2 and 5 nm past", "[access]") {
  CHECK(access::check(read_case("pad_met1_140")).ok);
  for (const std::string name : {"pad_obs_135", "pad_power_135"}) {
    INFO(name);
    const auto result = access::check(read_case(name));
    CHECK(!result.ok);
    CHECK(result.pins == Names{"A"});
    CHECK(result.reason == "A: every pad breaks m1.2 to the cell's met1");
  }
}

TEST_CASE("access: pad to a met1 trunk on a middle track, at m1.2 and 5 nm past", "[access]") {
  // the trunk on track 5 starts with an mcon's met1 pad, as the realiser draws it
  CHECK(access::check(read_case("trunk_mid_140")).ok);
  const auto result = access::check(read_case("trunk_mid_135"));
  CHECK(!result.ok);
  CHECK(result.pins == Names{"A"});
  CHECK(result.reason == "A: every pad breaks m1.2 to the cell's met1");
}

// VERTICAL TRACK LIMIT
TEST_CASE("access: two points on one vertical track pass, three fail", "[access]") {
  const auto two = access::check(read_case("column_two"));
  INFO(two.reason);
  CHECK(two.ok);

  const auto three = access::check(read_case("column_three"));
  CHECK(!three.ok);
  CHECK(three.pins == Names{"C3", "C5", "C7"});  // FREE is not part of the conflict
  CHECK(three.reason == "C3, C5, C7: no choice of access points keeps at most two points per vertical track");
}

// ORDER
TEST_CASE("access: the order of pins and points does not change the outcome", "[access]") {
  // P's first point clashes with Q's only point, then with Q's first of two
  const std::vector<std::vector<PinPoints>> problems = {
      {{"P", {at(1, 4), at(3, 4)}}, {"Q", {at(1, 5)}}},
      {{"P", {at(1, 4), at(3, 4)}}, {"Q", {at(1, 5), at(2, 5)}}},
  };
  const std::vector<std::vector<std::pair<std::string, Point>>> expected = {
      {{"P", at(3, 4)}, {"Q", at(1, 5)}},
      {{"P", at(1, 4)}, {"Q", at(2, 5)}},
  };
  for (std::size_t n = 0; n < problems.size(); ++n) {
    const auto result = access::assign(problems[n]);
    CHECK(result.chosen == expected[n]);
    check_same(result, access::assign(reversed(problems[n])));
  }

  for (const std::string name :
       {"coverage", "pads_row", "pads_column", "pad_met1_140", "pad_obs_135", "column_two", "column_three"}) {
    INFO(name);
    const auto macro = read_case(name);
    check_same(access::check(macro), access::check(reversed(macro)));
  }
}

// BROKEN INPUT
TEST_CASE("access: a missing or broken LEF throws and names the fault", "[access]") {
  const std::string missing = (kCases / "no_such_cell.lef").string();
  CHECK_THROWS_WITH(access::read_lef(missing), ContainsSubstring(missing) && ContainsSubstring("cannot open"));
  CHECK_THROWS_WITH(read_case("rect_garbled"),
                    ContainsSubstring("rect_garbled.lef:11: RECT needs four numbers"));
  CHECK_THROWS_WITH(read_case("off_grid"), ContainsSubstring("off_grid.lef:11: 0.777 um is off the 5 nm grid"));
  CHECK_THROWS_WITH(read_case("unit_unknown"), ContainsSubstring("unit_unknown.lef:3: unknown DATABASE unit 'MILS'"));
  CHECK_THROWS_AS(read_case("rect_garbled"), access::LefError);
}

// The first model's vardo12_th8m2_1 (commit 3688a98), whose internal met1 closed its inputs
// into pockets in the routing trial of issue 9.
TEST_CASE("access: the first model's th8m2 leaves four pins without a pad clear of its met1", "[access]") {
  const auto r = access::check(read_case("th8m2_first_model"));
  INFO(r.reason);
  CHECK_FALSE(r.ok);
  std::vector<std::string> pins = r.pins;
  std::sort(pins.begin(), pins.end());
  CHECK(pins == std::vector<std::string>{"A0", "A2", "A7", "Y"});
}
