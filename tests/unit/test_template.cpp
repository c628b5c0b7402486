#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "vardo/problem.hpp"
#include "vardo/rules.hpp"
#include "vardo/tap.hpp"
#include "vardo/template.hpp"

using namespace vardo;
using rules::Coord;
using rules::nm;

namespace {

double um(Coord v) { return static_cast<double>(v) / rules::kDbuPerUm; }

}  // namespace

TEST_CASE("template: cell height is 12 tracks of 0.34 um, 4.08 um") {
  CHECK(tmpl::kTracks == 12);
  CHECK(tmpl::track_pitch == nm(340));
  CHECK(tmpl::cell_height == tmpl::kTracks * tmpl::track_pitch);
  CHECK(tmpl::cell_height == 816);
  CHECK(tmpl::cell_height == nm(4080));
}

TEST_CASE("template: site is 0.46 x 4.08 um, as vardo12_site.lef declares") {
  CHECK(tmpl::site_width == nm(460));
  const std::string path = std::string(VARDO_ROOT) + "/views/lef/vardo12_site.lef";
  std::ifstream in(path);
  INFO(path);
  REQUIRE(in.good());
  std::string line, w, by, h;
  bool found = false;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    std::string key;
    if (s >> key && key == "SIZE") {
      REQUIRE((s >> w >> by >> h));
      found = true;
    }
  }
  REQUIRE(found);
  CHECK(by == "BY");
  CHECK(std::llround(std::stod(w) * rules::kDbuPerUm) == tmpl::site_width);
  CHECK(std::llround(std::stod(h) * rules::kDbuPerUm) == tmpl::cell_height);
}

TEST_CASE("template: rails are 0.48 um met1 centred on y = 0 and y = 4.08 um, li1 0.17 um under them") {
  CHECK(tmpl::rail_width == nm(480));
  CHECK(tmpl::vgnd_y == 0);
  CHECK(tmpl::vpwr_y == tmpl::cell_height);
  CHECK(tmpl::rail_li_width == nm(170));
  CHECK(tmpl::rail_li_width >= rules::li_1_width);  // li.1
  CHECK(tmpl::rail_width >= rules::m1_1_width);     // m1.1
}

TEST_CASE("template: horizontal tracks at y = 0.17 + 0.34 j") {
  CHECK(tmpl::track_y(0) == nm(170));
  CHECK(tmpl::track_y(1) == nm(510));
  CHECK(tmpl::track_y(10) == nm(3570));
  CHECK(tmpl::track_y(11) == nm(3910));
  CHECK(tmpl::first_signal_track == 1);
  CHECK(tmpl::last_signal_track == 10);
}

TEST_CASE("template: tracks 0 and 11 lie under the rails, tracks 1 and 10 clear them") {
  const Coord rail_half = tmpl::rail_width / 2, wire_half = rules::m1_1_width / 2;
  // A met1 wire of m1.1 width on track 0 or 11 lies inside its rail.
  CHECK(tmpl::track_y(0) - wire_half >= tmpl::vgnd_y - rail_half);
  CHECK(tmpl::track_y(0) + wire_half <= tmpl::vgnd_y + rail_half);
  CHECK(tmpl::track_y(11) - wire_half >= tmpl::vpwr_y - rail_half);
  CHECK(tmpl::track_y(11) + wire_half <= tmpl::vpwr_y + rail_half);
  // A met1 wire on track 1 or 10 keeps m1.2 from the rail; an li1 wire keeps li.3 from the rail's li1.
  CHECK(tmpl::track_y(1) - wire_half - (tmpl::vgnd_y + rail_half) >= rules::m1_2_spacing);
  CHECK((tmpl::vpwr_y - rail_half) - (tmpl::track_y(10) + wire_half) >= rules::m1_2_spacing);
  const Coord li_half = rules::li_1_width / 2, rail_li_half = tmpl::rail_li_width / 2;
  CHECK(tmpl::track_y(1) - li_half - (tmpl::vgnd_y + rail_li_half) >= rules::li_3_spacing);
  CHECK((tmpl::vpwr_y - rail_li_half) - (tmpl::track_y(10) + li_half) >= rules::li_3_spacing);
}

TEST_CASE("template: vertical li1 tracks at x = 0.23 + 0.46 i, the site centres") {
  CHECK(tmpl::column_x(0) == nm(230));
  CHECK(tmpl::column_x(1) == nm(690));
  CHECK(tmpl::column_x(10) == nm(4830));
  for (int i : {0, 1, 10}) CHECK(2 * tmpl::column_x(i) == (2 * i + 1) * tmpl::site_width);
}

TEST_CASE("template: Y_WELL lies between the n row plus difftap.9 and the p row less difftap.8") {
  // Hand values, um: n diffusion bottom 0.51 - 0.085 - 0.06 = 0.365; tallest n diffusion
  // 1.70 - 0.34 - 0.365 = 0.995; p diffusion top 3.57 + 0.085 + 0.06 = 3.715; tallest p
  // diffusion 3.715 - 1.70 - 0.18 = 1.835.
  CHECK(tmpl::Y_WELL == nm(1700));
  CHECK(tmpl::y_ndiff_bottom == nm(365));
  CHECK(tmpl::y_pdiff_top == nm(3715));
  CHECK(tmpl::max_ndiff_w == nm(995));
  CHECK(tmpl::max_pdiff_w == nm(1835));
  CHECK(tmpl::max_ndiff_w > 0);
  CHECK(tmpl::max_pdiff_w > 0);
  const Coord ndiff_top = tmpl::y_ndiff_bottom + tmpl::max_ndiff_w;
  const Coord pdiff_bottom = tmpl::y_pdiff_top - tmpl::max_pdiff_w;
  CHECK(ndiff_top + rules::difftap_9_ndiff_to_nwell <= tmpl::Y_WELL);      // difftap.9
  CHECK(tmpl::Y_WELL <= pdiff_bottom - rules::difftap_8_nwell_encl_pdiff);  // difftap.8
  CHECK(tmpl::Y_WELL > 0);
  CHECK(tmpl::Y_WELL < tmpl::cell_height);
  // Each row holds a device of the least W (0.42 um) in one finger, with one licon.
  CHECK(tmpl::max_ndiff_w >= rules::fet_min_w);
  CHECK(tmpl::max_pdiff_w >= rules::fet_min_w);
  CHECK(cellgen::contact_stack('n', rules::special_nfet_min_w).count >= 1);
  CHECK(cellgen::contact_stack('p', rules::fet_min_w).count >= 1);
}

TEST_CASE("template: nwell runs 0.19 um past the cell sides and top") {
  CHECK(tmpl::nwell_overhang == nm(190));
  CHECK(tmpl::nwell_overhang > 0);
}

TEST_CASE("template: tap pitch from LU.2 and LU.3") {
  // The claim in template.hpp: taps P sites apart leave a gap of P x site - tap_diff_w between
  // their diffusions; the farthest diffusion lies half way; half the gap must not exceed 15 um.
  // tap_diff_w is the tap cell's diffusion width, one site less difftap.3.
  CHECK(rules::lu_2_3_tap_distance == nm(15000));
  CHECK(tmpl::tap_diff_w == tmpl::site_width - rules::difftap_3_spacing);
  const auto tap = geom::draw_tap("vardo12_tap_1");
  for (const char* d : {"psubdiff", "nsubdiff"}) {
    INFO(d);
    REQUIRE(tap.layers.count(d) == 1);
    Coord x0 = tmpl::site_width, x1 = 0;
    for (const char* k : {d, d == std::string("psubdiff") ? "psubdiffcont" : "nsubdiffcont"})
      for (const auto& r : tap.layers.at(k)) {
        x0 = std::min(x0, r.x0);
        x1 = std::max(x1, r.x1);
      }
    CHECK(x1 - x0 == tmpl::tap_diff_w);
  }
  // Gap between the diffusion of a tap at site 0 and that of a tap at site P, from the geometry.
  auto half_gap = [](int p) {
    const Coord right_of_first = tmpl::site_width - tmpl::diff_to_cell_side;
    const Coord left_of_next = p * tmpl::site_width + tmpl::diff_to_cell_side;
    return (left_of_next - right_of_first) / 2.0;
  };
  const int p = tmpl::tap_pitch_sites;
  std::cout << "tap pitch: " << p << " sites, " << um(p * tmpl::site_width) << " um; farthest diffusion "
            << half_gap(p) / rules::kDbuPerUm << " um from a tap\n";
  CHECK(p == 65);  // 65 x 0.46 = 29.9 um; (29.9 - 0.19) / 2 = 14.855 um <= 15 um
  CHECK(tmpl::tap_pitch_ok(p));
  CHECK(half_gap(p) <= rules::lu_2_3_tap_distance);
  // One site more, a pitch 0.46 um longer: (30.36 - 0.19) / 2 = 15.085 um > 15 um.
  CHECK_FALSE(tmpl::tap_pitch_ok(p + 1));
  CHECK(half_gap(p + 1) > rules::lu_2_3_tap_distance);
}

TEST_CASE("template: flow/pnr.tcl places taps at the derived pitch") {
  std::ifstream in(std::string(VARDO_ROOT) + "/flow/pnr.tcl");
  REQUIRE(in.good());
  std::string line, found;
  while (std::getline(in, line))
    if (line.rfind("set tap_pitch_sites ", 0) == 0) found = line;
  CHECK(found == "set tap_pitch_sites " + std::to_string(vardo::tmpl::tap_pitch_sites));
}
