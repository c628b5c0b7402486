#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <string>
#include <vector>

#include "vardo/cellgen.hpp"
#include "vardo/geom.hpp"

using namespace vardo;
using geom::Rect;
using rules::Coord;

namespace {

// One checked layer: the Magic type drawn, the rule names and the kit values in 5 nm units.
struct Layer {
  const char* magic;
  const char* wrule;
  const char* srule;
  Coord width;  // li.1 0.17 um, m1.1 0.14 um, poly.1a 0.15 um, difftap.1 0.15 um
  Coord space;  // li.3 0.17 um, m1.2 0.14 um, poly.2 0.21 um, difftap.3 0.27 um
};

const std::vector<Layer> kLayers = {
    {"locali", "li.1", "li.3", 34, 34},
    {"metal1", "m1.1", "m1.2", 28, 28},
    {"poly", "poly.1a", "poly.2", 30, 42},
    {"ndiff", "difftap.1", "difftap.3", 30, 54},
};

geom::Layout layout_of(const std::vector<std::pair<std::string, Rect>>& shapes) {
  geom::Layout l;
  l.name = "check_case";
  l.bbox = {0, 0, 1000, 1000};
  for (const auto& [layer, r] : shapes) l.add(layer, r);
  return l;
}

bool starts(const std::string& line, const std::string& rule) { return line.rfind(rule + ": ", 0) == 0; }

// Every line names the rule.
bool all_named(const std::vector<std::string>& v, const std::string& rule) {
  return !v.empty() && std::all_of(v.begin(), v.end(), [&](const std::string& s) { return starts(s, rule); });
}

bool any_named(const std::vector<std::string>& v, const std::string& rule) {
  return std::any_of(v.begin(), v.end(), [&](const std::string& s) { return starts(s, rule); });
}

std::string joined(const std::vector<std::string>& v) {
  std::string s;
  for (const auto& x : v) s += x + "\n";
  return s;
}

// Two 100 x 100 squares with a gap of dx in x and dy in y between their facing edges.
std::vector<std::string> pair_check(const std::string& magic, Coord dx, Coord dy) {
  return cellgen::check_layout(layout_of({{magic, {0, 0, 100, 100}}, {magic, {100 + dx, 100 + dy, 200 + dx, 200 + dy}}}));
}

}  // namespace

TEST_CASE("check: a clean layout gives no line") {
  CHECK(cellgen::check_layout(layout_of({})).empty());
  for (const auto& L : kLayers) CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}})).empty());
}

TEST_CASE("check: width 5 nm under the rule fails, at the rule passes") {
  for (const auto& L : kLayers) {
    INFO(L.magic << " " << L.wrule);
    const Coord w = L.width;
    const auto tall_bad = cellgen::check_layout(layout_of({{L.magic, {0, 0, w - 1, 400}}}));
    const auto wide_bad = cellgen::check_layout(layout_of({{L.magic, {0, 0, 400, w - 1}}}));
    INFO(joined(tall_bad) << joined(wide_bad));
    CHECK(all_named(tall_bad, L.wrule));
    CHECK(all_named(wide_bad, L.wrule));
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, w, 400}}})).empty());
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 400, w}}})).empty());
  }
}

TEST_CASE("check: a stub 5 nm under the width on a wide shape fails, at the width passes") {
  for (const auto& L : kLayers) {
    INFO(L.magic << " " << L.wrule);
    const Coord w = L.width;
    const auto bad = cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {100, 40, 200, 40 + w - 1}}}));
    INFO(joined(bad));
    CHECK(all_named(bad, L.wrule));
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {100, 40, 200, 40 + w}}})).empty());
  }
}

TEST_CASE("check: spacing 5 nm under the rule fails, at the rule passes, in x and in y") {
  for (const auto& L : kLayers) {
    INFO(L.magic << " " << L.srule);
    const Coord s = L.space;
    // side by side in x: the squares share their y range
    const auto x_bad = cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {100 + s - 1, 0, 200 + s, 100}}}));
    const auto y_bad = cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {0, 100 + s - 1, 100, 200 + s}}}));
    INFO(joined(x_bad) << joined(y_bad));
    CHECK(all_named(x_bad, L.srule));
    CHECK(x_bad.size() == 1);
    CHECK(all_named(y_bad, L.srule));
    CHECK(y_bad.size() == 1);
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {100 + s, 0, 200 + s, 100}}})).empty());
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {0, 100 + s, 100, 200 + s}}})).empty());
  }
}

TEST_CASE("check: a notch or a hole 5 nm under the spacing inside one shape fails, at the spacing passes") {
  for (const auto& L : kLayers) {
    INFO(L.magic << " " << L.srule);
    const Coord s = L.space;
    // a U: two prongs joined at the bottom, the notch between them open at the top
    auto u = [&](Coord gap) {
      return cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 300}}, {L.magic, {100 + gap, 0, 200 + gap, 300}},
                                              {L.magic, {0, 0, 200 + gap, 100}}}));
    };
    // a ring: the same prongs joined at both ends
    auto ring = [&](Coord gap) {
      return cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 300}}, {L.magic, {100 + gap, 0, 200 + gap, 300}},
                                              {L.magic, {0, 0, 200 + gap, 100}}, {L.magic, {0, 200, 200 + gap, 300}}}));
    };
    for (const auto& bad : {u(s - 1), ring(s - 1)}) {
      INFO(joined(bad));
      CHECK(all_named(bad, L.srule));
      CHECK(bad.size() == 1);
      CHECK(bad[0].find("notch or hole") != std::string::npos);
    }
    CHECK(u(s).empty());
    CHECK(ring(s).empty());
  }
}

TEST_CASE("check: corner to corner, Euclidean just under the rule fails, just over passes") {
  struct Corner {
    const char* magic;
    const char* srule;
    Coord bad_dx, bad_dy, good_dx, good_dy;
  };
  // distances in 5 nm units: li1 33.94 / 34.66 (rule 34), met1 27.59 / 28.28 (rule 28),
  // poly 41.73 / 42.43 (rule 42), diffusion 53.74 / 54.45 (rule 54)
  const std::vector<Corner> cases = {
      {"locali", "li.3", 24, 24, 24, 25},
      {"metal1", "m1.2", 19, 20, 20, 20},
      {"poly", "poly.2", 29, 30, 30, 30},
      {"ndiff", "difftap.3", 38, 38, 38, 39},
  };
  for (const auto& c : cases) {
    INFO(c.magic << " " << c.srule);
    const auto bad = pair_check(c.magic, c.bad_dx, c.bad_dy);
    INFO(joined(bad));
    CHECK(all_named(bad, c.srule));
    CHECK(bad.size() == 1);
    CHECK(pair_check(c.magic, c.good_dx, c.good_dy).empty());
  }
  // shapes that meet only at a corner are two shapes 0 um apart
  for (const auto& c : cases) {
    INFO(c.magic << " corner touch");
    const auto touch = pair_check(c.magic, 0, 0);
    INFO(joined(touch));
    CHECK(all_named(touch, c.srule));
  }
  // li1 at exactly 0.17 um on the diagonal: 16^2 + 30^2 = 34^2
  CHECK(pair_check("locali", 16, 30).empty());
  CHECK(pair_check("locali", 30, 16).empty());
}

TEST_CASE("check: area under li.6 and m1.6 fails, at the rule passes") {
  // li.6 0.0561 um2 = 2244 units: 34 x 66 = 2244, 34 x 65 = 2210
  const auto li_bad = cellgen::check_layout(layout_of({{"locali", {0, 0, 34, 65}}}));
  INFO(joined(li_bad));
  CHECK(all_named(li_bad, "li.6"));
  CHECK(li_bad.size() == 1);
  CHECK(cellgen::check_layout(layout_of({{"locali", {0, 0, 34, 66}}})).empty());
  // m1.6 0.083 um2 = 3320 units: 40 x 83 = 3320, 40 x 82 = 3280
  const auto m1_bad = cellgen::check_layout(layout_of({{"metal1", {0, 0, 40, 82}}}));
  INFO(joined(m1_bad));
  CHECK(all_named(m1_bad, "m1.6"));
  CHECK(m1_bad.size() == 1);
  CHECK(cellgen::check_layout(layout_of({{"metal1", {0, 0, 40, 83}}})).empty());
  // poly and diffusion have no area rule here
  CHECK(cellgen::check_layout(layout_of({{"poly", {0, 0, 30, 30}}})).empty());
  CHECK(cellgen::check_layout(layout_of({{"ndiff", {0, 0, 30, 30}}})).empty());
}

TEST_CASE("check: shapes of two layers that overlap give no violation") {
  CHECK(cellgen::check_layout(layout_of({{"locali", {0, 0, 100, 100}}, {"metal1", {50, 50, 150, 150}}})).empty());
  // a poly gate across a diffusion
  CHECK(cellgen::check_layout(layout_of({{"ndiff", {0, 0, 200, 100}}, {"poly", {85, -30, 115, 130}}})).empty());
  // li1 and met1 10 units apart: no li.3 and no m1.2
  CHECK(cellgen::check_layout(layout_of({{"locali", {0, 0, 100, 100}}, {"metal1", {110, 0, 210, 100}}})).empty());
}

TEST_CASE("check: two shapes of one layer that touch merge into one") {
  // each half alone is 33 units high (li.1) and 1122 units2 (li.6); merged they are 34 x 66
  const auto halves = cellgen::check_layout(layout_of({{"locali", {0, 0, 34, 33}}, {"locali", {0, 33, 34, 66}}}));
  INFO(joined(halves));
  CHECK(halves.empty());
  for (const auto& L : kLayers) {
    INFO(L.magic);
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {100, 0, 200, 100}}})).empty());
    CHECK(cellgen::check_layout(layout_of({{L.magic, {0, 0, 100, 100}}, {L.magic, {50, 100, 150, 200}}})).empty());
  }
}

TEST_CASE("check: contact types count on the layers of their Magic planes") {
  struct Member {
    const char* contact;
    const char* base;  // a plain shape of the checked layer
    const char* srule;
    Coord gap;         // 5 nm under the spacing rule
  };
  const std::vector<Member> cases = {
      {"ndiffc", "locali", "li.3", 33},       {"pdiffc", "locali", "li.3", 33},
      {"polycont", "locali", "li.3", 33},     {"psubdiffcont", "locali", "li.3", 33},
      {"nsubdiffcont", "locali", "li.3", 33}, {"viali", "locali", "li.3", 33},
      {"viali", "metal1", "m1.2", 27},        {"polycont", "poly", "poly.2", 41},
      {"scnfet", "poly", "poly.2", 41},       {"scpfet", "poly", "poly.2", 41},
      {"pdiff", "ndiff", "difftap.3", 53},    {"ndiffc", "ndiff", "difftap.3", 53},
      {"pdiffc", "ndiff", "difftap.3", 53},   {"scnfet", "ndiff", "difftap.3", 53},
      {"scpfet", "ndiff", "difftap.3", 53},
  };
  for (const auto& m : cases) {
    INFO(m.contact << " next to " << m.base);
    const auto v = cellgen::check_layout(layout_of({{m.base, {0, 0, 60, 100}}, {m.contact, {60 + m.gap, 0, 120 + m.gap, 100}}}));
    INFO(joined(v));
    CHECK(any_named(v, m.srule));
  }
  // locali in the viali's place is not met1
  CHECK(cellgen::check_layout(layout_of({{"metal1", {0, 0, 60, 100}}, {"locali", {87, 0, 147, 100}}})).empty());
}

TEST_CASE("check: the least spacing of a pair is reported, the same in both orders") {
  // li1: a step shape (0..100 and 0..102 wide) and a bar 32 from the lower part and 30 from the
  // upper; met1: a pair 27 apart.
  const std::vector<std::pair<std::string, Rect>> shapes = {
      {"locali", {0, 0, 100, 100}},  {"locali", {0, 100, 102, 200}},  {"locali", {132, 0, 232, 200}},
      {"metal1", {0, 300, 100, 400}}, {"metal1", {127, 300, 227, 400}},
  };
  std::vector<std::pair<std::string, Rect>> reversed(shapes.rbegin(), shapes.rend());
  const auto a = cellgen::check_layout(layout_of(shapes));
  const auto b = cellgen::check_layout(layout_of(reversed));
  INFO(joined(a) << "--\n" << joined(b));
  REQUIRE(a.size() == 2);
  CHECK(a == b);
  CHECK(starts(a[0], "li.3"));
  CHECK(a[0].find("spacing 0.15 um < 0.17 um") != std::string::npos);
  CHECK(starts(a[1], "m1.2"));
  CHECK(a[1].find("spacing 0.135 um < 0.14 um") != std::string::npos);
}

// True when check_layout reports a violation or throws.
bool check_fails(const geom::Layout& l) {
  try {
    return !cellgen::check_layout(l).empty();
  } catch (const std::exception&) {
    return true;
  }
}

TEST_CASE("check: an unknown Magic layer name fails") {
  geom::Layout l = layout_of({{"localli", {0, 0, 10, 10}}});  // misspelt locali, 0.05 um wide
  CHECK(check_fails(l));
}

TEST_CASE("check: an inverted rectangle fails") {
  geom::Layout l = layout_of({});
  l.layers["locali"].push_back({100, 0, 0, 100});  // x0 > x1; Layout::add refuses it
  CHECK(check_fails(l));
}
