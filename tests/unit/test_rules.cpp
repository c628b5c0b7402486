// Tests of the layout costs that follow from the kit's rules (include/vardo/rules.hpp;
// architecture section 1; design-review R1, R2).
// Drives: the rule constants, cellgen::lower_bound_sites and cellgen::build_model on small
// problems of one row of nfet fingers.
// Holds: each cost derived from the rule constants equals its hand value in um (contacted gate
// pitch 0.43 um at L = 0.15 um and 0.53 um at L = 0.25 um, diffusion break 0.52 um, li1 pitch
// 0.34 um, 0.135 um from diffusion to the cell side); the model's lower bound equals the hand
// sum, rounds up to whole sites, and takes the wider row in either order; the model text uses
// the derived pitches.
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <string>
#include <vector>

#include "vardo/cellgen.hpp"
#include "vardo/rules.hpp"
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

TEST_CASE("rules: lower bound of a row of 10 fingers at L = 0.15 um and 0.25 um") {
  // Row end: licon.11 + licon.1 + licon.5a + difftap.3/2 = 0.055 + 0.17 + 0.04 + 0.135 = 0.40 um.
  const Coord end = rules::licon_11_to_gate + rules::licon_1_size + rules::licon_5a_diff_encl + tmpl::diff_to_cell_side;
  CHECK(end == nm(400));
  // Between two gates: licon.11 + licon.1 + licon.11 = 0.28 um.
  const Coord gap = 2 * rules::licon_11_to_gate + rules::licon_1_size;
  CHECK(gap == nm(280));
  // L = 0.15: 10 x 0.15 + 9 x 0.28 + 2 x 0.40 = 4.82 um; 4.82 / 0.46 = 10.48 -> 11 sites.
  CHECK(10 * nm(150) + 9 * gap + 2 * end == nm(4820));
  CHECK(cellgen::lower_bound_sites(row(10, nm(150))) == 11);
  // L = 0.25: 10 x 0.25 + 9 x 0.28 + 2 x 0.40 = 5.82 um; 5.82 / 0.46 = 12.65 -> 13 sites.
  CHECK(10 * nm(250) + 9 * gap + 2 * end == nm(5820));
  CHECK(cellgen::lower_bound_sites(row(10, nm(250))) == 13);
}

TEST_CASE("rules: lower bound rounds up just past a whole site") {
  // 2 x 0.15 + 0.28 + 0.80 = 1.38 um = 3 x 0.46 um exactly; at L = 0.16 um, 1.40 um -> 4 sites.
  CHECK(cellgen::lower_bound_sites(row(2, nm(150))) == 3);
  CHECK(cellgen::lower_bound_sites(row(2, nm(160))) == 4);
}

TEST_CASE("rules: lower bound takes the wider row, in either order") {
  // n row 10 x L 0.15 (11 sites), p row 1 x L 0.15 (0.95 um -> 3 sites), then the other way round.
  CHECK(cellgen::lower_bound_sites(row(10, nm(150), 1)) == 11);
  CHECK(cellgen::lower_bound_sites(row(1, nm(150), 10)) == 11);
  // n row 10 x L 0.15 (11 sites) against p row 10 x L 0.25 (13 sites), both orders.
  CHECK(cellgen::lower_bound_sites(row(10, nm(150), 10, nm(250))) == 13);
  CHECK(cellgen::lower_bound_sites(row(10, nm(250), 10, nm(150))) == 13);
}

TEST_CASE("rules: the model uses the derived pitches") {
  for (Coord l : {nm(150), nm(250)}) {
    INFO("L = " << l * 5 << " nm");
    cellgen::ModelOptions o;
    o.sites = 20;
    const std::string text = cellgen::build_model(row(2, l), o);
    // Shared contact: gate centres one contacted pitch apart.
    CHECK(has(text, "(= x1 (+ x0 " + std::to_string(gate_pitch(l)) + "))"));
    // Break: l/2 + licon.11 + licon.1/2, the 0.52 um break, licon.1/2 + licon.11 + l/2.
    const Coord gate_to_contact = l / 2 + rules::licon_11_to_gate + rules::licon_1_size / 2;
    CHECK(has(text, "(>= x1 (+ x0 " + std::to_string(2 * gate_to_contact + break_pitch()) + "))"));
    // Cell side: l/2 + licon.11 + licon.1 + licon.5a + difftap.3/2 from the gate centre.
    const Coord side = l / 2 + rules::licon_11_to_gate + rules::licon_1_size + rules::licon_5a_diff_encl +
                       rules::difftap_3_spacing / 2;
    CHECK(has(text, "(assert (>= x0 " + std::to_string(side) + "))"));
  }
}
