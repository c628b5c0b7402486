// Tests of the tap cell drawing (src/geom/tap.cpp).
// Drives: draw_tap("vardo12_tap_1") and write_mag on its result.
// Holds: the bounding box is one site by the cell height; the tap diffusions are tmpl::tap_diff_w
// wide and keep tmpl::diff_to_cell_side from both sides; no two Magic types of one plane overlap;
// the implant hints keep half of nsd.2/psd.2 from the top and bottom edges and nsd.2/psd.2 from
// Y_WELL; VGND (port 1, ground) and VPWR (port 2, power) are labelled on metal1; the .mag is the
// same byte for byte on every call and carries FIXED_BBOX 0 0 92 816.
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "vardo/rules.hpp"
#include "vardo/tap.hpp"
#include "vardo/template.hpp"

using namespace vardo;
using geom::Rect;

namespace {

bool overlaps(const Rect& a, const Rect& b) {
  return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

Rect bounds(const std::vector<Rect>& rs) {
  Rect b = rs.at(0);
  for (const Rect& r : rs) {
    b.x0 = std::min(b.x0, r.x0);
    b.y0 = std::min(b.y0, r.y0);
    b.x1 = std::max(b.x1, r.x1);
    b.y1 = std::max(b.y1, r.y1);
  }
  return b;
}

std::vector<Rect> on(const geom::Layout& l, std::initializer_list<const char*> layers) {
  std::vector<Rect> out;
  for (const char* name : layers) {
    auto it = l.layers.find(name);
    if (it != l.layers.end()) out.insert(out.end(), it->second.begin(), it->second.end());
  }
  return out;
}

}  // namespace

TEST_CASE("tap: one site by the cell height") {
  const auto l = geom::draw_tap("vardo12_tap_1");
  CHECK(l.name == "vardo12_tap_1");
  CHECK(l.bbox == Rect{0, 0, tmpl::site_width, tmpl::cell_height});
}

TEST_CASE("tap: diffusion width and distance to the cell sides") {
  const auto l = geom::draw_tap("vardo12_tap_1");
  for (auto pair : {std::pair{"psubdiff", "psubdiffcont"}, std::pair{"nsubdiff", "nsubdiffcont"}}) {
    INFO(pair.first);
    const Rect d = bounds(on(l, {pair.first, pair.second}));
    CHECK(d.width() == tmpl::tap_diff_w);
    CHECK(d.x0 == tmpl::diff_to_cell_side);
    CHECK(tmpl::site_width - d.x1 == tmpl::diff_to_cell_side);
    CHECK(d.y0 >= tmpl::diff_to_cell_side);
    CHECK(d.y1 <= tmpl::cell_height - tmpl::diff_to_cell_side);
    CHECK(d.width() * d.height() >= rules::nsd_psd_10b_tap_area);
  }
  // p+ tap below the well edge, n+ tap inside nwell.
  CHECK(bounds(on(l, {"psubdiff"})).y1 + rules::difftap_11_ptap_to_nwell <= tmpl::Y_WELL);
  CHECK(bounds(on(l, {"nsubdiff"})).y0 - rules::difftap_10_nwell_encl_ntap >= tmpl::Y_WELL);
}

TEST_CASE("tap: no two Magic types of one plane overlap") {
  const auto l = geom::draw_tap("vardo12_tap_1");
  const std::vector<std::vector<std::string>> planes = {
      {"psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont"},
      {"locali", "psubdiffcont", "nsubdiffcont", "viali"},
      {"metal1", "viali"}};
  for (const auto& plane : planes)
    for (size_t i = 0; i < plane.size(); ++i)
      for (size_t j = i + 1; j < plane.size(); ++j)
        for (const Rect& a : on(l, {plane[i].c_str()}))
          for (const Rect& b : on(l, {plane[j].c_str()})) {
            INFO(plane[i] << " " << a.x0 << "," << a.y0 << " against " << plane[j] << " " << b.x0 << "," << b.y0);
            CHECK_FALSE(overlaps(a, b));
          }
}

TEST_CASE("tap: implant hints") {
  const auto l = geom::draw_tap("vardo12_tap_1");
  REQUIRE(l.mask_hints.count("PSDM") == 1);
  REQUIRE(l.mask_hints.count("NSDM") == 1);
  const Rect p = bounds(l.mask_hints.at("PSDM"));
  const Rect n = bounds(l.mask_hints.at("NSDM"));
  const auto half = rules::nsd_2_psd_2_spacing / 2;
  CHECK(p.x0 == 0);
  CHECK(p.x1 == tmpl::site_width);
  CHECK(n.x0 == 0);
  CHECK(n.x1 == tmpl::site_width);
  CHECK(p.y0 == half);
  CHECK(n.y1 == tmpl::cell_height - half);
  CHECK(p.y1 == tmpl::Y_WELL - rules::nsd_2_psd_2_spacing);
  CHECK(n.y0 == tmpl::Y_WELL + rules::nsd_2_psd_2_spacing);
  // Magic grows the implant by nsd.5a/psd.5a around each tap; it stays inside the hint.
  const Rect pt = bounds(on(l, {"psubdiff"}));
  const Rect nt = bounds(on(l, {"nsubdiff"}));
  CHECK(pt.y0 - rules::nsd_5a_psd_5a_encl >= p.y0);
  CHECK(pt.y1 + rules::nsd_5a_psd_5a_encl <= p.y1);
  CHECK(nt.y0 - rules::nsd_5a_psd_5a_encl >= n.y0);
  CHECK(nt.y1 + rules::nsd_5a_psd_5a_encl <= n.y1);
}

TEST_CASE("tap: rails, nwell and port labels") {
  const auto l = geom::draw_tap("vardo12_tap_1");
  REQUIRE(l.labels.size() == 2);
  std::map<std::string, geom::Label> by_name;
  for (const auto& lab : l.labels) by_name[lab.text] = lab;
  REQUIRE(by_name.count("VGND") == 1);
  REQUIRE(by_name.count("VPWR") == 1);
  CHECK(by_name["VGND"].port == 1);
  CHECK(by_name["VGND"].use == "ground");
  CHECK(by_name["VPWR"].port == 2);
  CHECK(by_name["VPWR"].use == "power");
  for (const auto& [name, lab] : by_name) {
    INFO(name);
    CHECK(lab.layer == "metal1");
    CHECK(lab.rect.height() == tmpl::rail_width);
    CHECK(lab.rect.x0 == 0);
    CHECK(lab.rect.x1 == tmpl::site_width);
  }
  CHECK(on(l, {"viali"}).size() == 2);
  const Rect w = bounds(on(l, {"nwell"}));
  CHECK(w == Rect{-tmpl::nwell_overhang, tmpl::Y_WELL, tmpl::site_width + tmpl::nwell_overhang,
                  tmpl::cell_height + tmpl::nwell_overhang});
}

TEST_CASE("tap: the .mag is the same on every call") {
  std::ostringstream a, b;
  geom::write_mag(geom::draw_tap("vardo12_tap_1"), a);
  geom::write_mag(geom::draw_tap("vardo12_tap_1"), b);
  CHECK(a.str() == b.str());
  CHECK(a.str().find("string FIXED_BBOX 0 0 92 816\n") != std::string::npos);
}
