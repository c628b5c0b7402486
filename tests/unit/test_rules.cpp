#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <string>
#include <vector>

#include "vardo/access.hpp"
#include "vardo/model.hpp"
#include "vardo/realise.hpp"
#include "vardo/rules.hpp"
#include "vardo/slots.hpp"
#include "vardo/template.hpp"

using namespace vardo;
using rules::Coord;
using rules::nm;

namespace {

// Gate centre to gate centre of two gates of length l that share a contact:
// l/2 + licon.11 + licon.1 + licon.11 + l/2.
Coord gate_pitch(Coord l) { return l + 2 * rules::licon_11_to_gate + rules::licon_1_size; }

// Contact centre to contact centre across a diffusion break:
// licon.1/2 + licon.5a + difftap.3 + licon.5a + licon.1/2.
Coord break_pitch() {
  return rules::licon_1_size / 2 + rules::licon_5a_diff_encl + rules::difftap_3_spacing +
         rules::licon_5a_diff_encl + rules::licon_1_size / 2;
}

// A problem of n nfet fingers of length l (and m pfet fingers of length lp), nets chained
// N0-N1-..., gates G0, G1, ...
cellgen::Problem row(int n, Coord l, int m = 0, Coord lp = nm(150)) {
  cellgen::Problem p;
  p.cell = "rows";
  for (int k = 0; k < n + m; ++k) {
    cellgen::Finger f;
    f.id = k;
    f.row = k < n ? 'n' : 'p';
    f.device = "X" + std::to_string(k);
    f.w = rules::fet_min_w;
    f.l = k < n ? l : lp;
    f.s = k < n ? (k == 0 ? "VGND" : "N" + std::to_string(k)) : "VPWR";
    f.d = k < n ? "N" + std::to_string(k + 1) : "P" + std::to_string(k);
    f.g = "G" + std::to_string(k);
    p.fingers.push_back(f);
  }
  for (const auto& f : p.fingers)
    for (const auto& net : {f.s, f.g, f.d}) p.nets.push_back(net);
  p.nets.push_back("VGND");
  p.nets.push_back("VPWR");
  std::sort(p.nets.begin(), p.nets.end());
  p.nets.erase(std::unique(p.nets.begin(), p.nets.end()), p.nets.end());
  return p;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("rules: contacted gate pitch is L + 2 x licon.11 + licon.1") {
  CHECK(gate_pitch(nm(150)) == nm(430));  // 0.15 + 2 x 0.055 + 0.17 = 0.43 um
  CHECK(gate_pitch(nm(250)) == nm(530));  // 0.25 + 2 x 0.055 + 0.17 = 0.53 um
  CHECK(gate_pitch(nm(250)) - gate_pitch(nm(150)) == nm(100));  // grows with L, by L
  CHECK(gate_pitch(nm(150)) < tmpl::site_width);
  CHECK(gate_pitch(nm(250)) > tmpl::site_width);
}

TEST_CASE("rules: a diffusion break between two contacts is 0.52 um") {
  CHECK(break_pitch() == nm(520));  // 0.17/2 + 0.04 + 0.27 + 0.04 + 0.17/2
}

TEST_CASE("rules: li1 pitch li.1 + li.3 is the track pitch") {
  CHECK(rules::li_1_width + rules::li_3_spacing == nm(340));
  CHECK(rules::li_1_width + rules::li_3_spacing == tmpl::track_pitch);
}

TEST_CASE("rules: diffusion keeps half of difftap.3, 0.135 um, from the cell side") {
  CHECK(tmpl::diff_to_cell_side == nm(135));
  CHECK(2 * tmpl::diff_to_cell_side == rules::difftap_3_spacing);  // abutted cells hold difftap.3
}

TEST_CASE("rules: slot widths of the gate-column grid") {
  CHECK(slots::contact_off == nm(140));  // licon.11 + licon.1 / 2
  CHECK(slots::diff_end == nm(265));     // licon.11 + licon.1 + licon.5a
  CHECK(slots::gap_contact == nm(280));  // licon.11 + licon.1 + licon.11
  CHECK(slots::gap_series == nm(210));   // poly.2
  CHECK(slots::gap_break == nm(800));    // 2 x 0.265 + difftap.3
  CHECK(slots::side == nm(400));         // 0.265 + difftap.3 / 2
  // a contacted gate pitch and a break between contacts, from the slots
  CHECK(nm(150) + slots::gap_contact == gate_pitch(nm(150)));
  CHECK(slots::gap_break - 2 * (slots::contact_off - rules::licon_1_size / 2) - rules::licon_1_size == break_pitch());
}

TEST_CASE("rules: lower bound of a row of 10 fingers at L = 0.15 um and 0.25 um") {
  // The least slot between two gates is the series slot, 0.21 um; a row end is 0.40 um.
  // L = 0.15: 10 x 0.15 + 9 x 0.21 + 2 x 0.40 = 4.19 um; 4.19 / 0.46 = 9.1 -> 10 sites.
  CHECK(10 * nm(150) + 9 * slots::gap_series + 2 * slots::side == nm(4190));
  CHECK(cellgen::lower_bound_sites(row(10, nm(150))) == 10);
  // L = 0.25: 5.19 um; 11.3 -> 12 sites.
  CHECK(10 * nm(250) + 9 * slots::gap_series + 2 * slots::side == nm(5190));
  CHECK(cellgen::lower_bound_sites(row(10, nm(250))) == 12);
}

TEST_CASE("rules: lower bound rounds up just past a whole site") {
  // 2 x 0.185 + 0.21 + 0.80 = 1.38 um = 3 x 0.46 um exactly; at L = 0.19 um, 1.39 um -> 4 sites.
  CHECK(cellgen::lower_bound_sites(row(2, nm(185))) == 3);
  CHECK(cellgen::lower_bound_sites(row(2, nm(190))) == 4);
}

TEST_CASE("rules: lower bound takes the wider row, in either order") {
  CHECK(cellgen::lower_bound_sites(row(10, nm(150), 1)) == 10);
  CHECK(cellgen::lower_bound_sites(row(1, nm(150), 10)) == 10);
  CHECK(cellgen::lower_bound_sites(row(10, nm(150), 10, nm(250))) == 12);
  CHECK(cellgen::lower_bound_sites(row(10, nm(250), 10, nm(150))) == 12);
}

TEST_CASE("rules: the model states the slot widths") {
  cellgen::ModelOptions o;
  o.sites = 20;
  o.stage = cellgen::Stage::placement;
  const std::string text = cellgen::build_model(row(2, nm(150)), o);
  CHECK(has(text, "(<= (+ h0 80) x0)) ; licon.11 licon.1 licon.5a, half of difftap.3 to the cell side"));
  CHECK(has(text, "(= x1 (+ x0 h0 d1 h1))"));
  CHECK(has(text, "(or (= d1 42) (<= 56 d1))"));
  CHECK(has(text, "42 56) 160)"));
}

// ROUTING RESOURCES
TEST_CASE("rules: a poly jumper keeps poly.2 to another net's line end two tracks off, not one") {
  // the jumper and every line end carry a pad of poly 0.165 um each side of their track
  auto gap = [](int tracks) { return tracks * tmpl::track_pitch - 2 * slots::pad_poly_y; };
  CHECK(gap(2) == nm(350));
  CHECK(gap(2) >= rules::poly_2_spacing);
  CHECK(gap(1) < rules::poly_2_spacing);

  // drawn: a jumper from one gate line to the next, the pads of both line ends, and the
  // neighbouring gate line of another net ending above it at poly.2 and 5 nm past it
  const Coord y = tmpl::track_y(4), half = rules::poly_1a_width / 2, px = slots::pad_poly_x, py = slots::pad_poly_y;
  auto drawn = [&](Coord space) {
    geom::Layout l;
    l.name = "jumper_case";
    l.bbox = {0, 0, 1000, 1000};
    l.add("poly", {100 - half, 0, 100 + half, y});
    l.add("poly", {186 - half, 0, 186 + half, y});
    l.add("poly", {100 - px, y - py, 186 + px, y + py});
    const Coord bottom = y + py + space;
    l.add("poly", {186 - px, bottom, 186 + px, bottom + 2 * py});
    return cellgen::check_layout(l);
  };
  CHECK(drawn(rules::poly_2_spacing).empty());
  const auto past = drawn(rules::poly_2_spacing - 1);
  REQUIRE(past.size() == 1);
  CHECK(past[0].rfind("poly.2: ", 0) == 0);
}

TEST_CASE("rules: the routing model states jumpers and met1 on middle tracks with their kit rules") {
  auto p = row(2, nm(150), 2);
  p.fingers[2].g = "G0";
  p.fingers[3].g = "G1";
  p.nets = {"G0", "G1", "N1", "N2", "P2", "P3", "VGND", "VPWR"};
  p.pins = {{"G0", "input"}};
  cellgen::Placement q;
  q.columns = 2;
  q.column = {0, 1, 0, 1};
  q.flip = {false, false, false, false};
  q.shared.assign(3, {false, false});
  q.uncontacted.assign(3, {false, false});
  cellgen::ModelOptions o;
  o.sites = 8;
  o.stage = cellgen::Stage::routing;
  o.fixed = &q;
  const std::string text = cellgen::build_model(p, o);
  CHECK(has(text, "(declare-fun jx1 () Bool)"));
  CHECK(has(text, "; poly.2: no jumper across a series slot"));
  CHECK(has(text, "; poly.4"));
  CHECK(has(text, "; npc.2: one polycont for two joined gates"));
  CHECK(has(text, "(and (<= 1 mt"));
  CHECK(has(text, "; met1 on any track from 1 to 10"));
  CHECK(has(text, "; m1.2 and ct.2 between mcons on neighbouring tracks"));
  // the access pad's clearance: half the router's pad, m1.2 and half an mcon's met1 pad
  const Coord clear = access::pad_width / 2 + rules::m1_2_spacing + slots::m1_pad_x;
  CHECK(clear == nm(445));
  CHECK(has(text, "(* 92 ip_G0)) 89)"));
  CHECK(has(text, "; m1.2: access pad to met1 on its track"));
  CHECK(has(text, "; m1.2: access pad to an mcon's pad on the next track"));

  // the placement query draws no jumper
  o.stage = cellgen::Stage::placement;
  o.fixed = nullptr;
  CHECK_FALSE(has(cellgen::build_model(p, o), "jx1"));
}
