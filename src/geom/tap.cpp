// vardo12_tap_1: the well tie, one site wide, drawn from template.hpp and rules.hpp.
//
// Build order (5 nm units; one site = 92, cell height = 816):
//   1. rails: metal1 rail_width on y = 0 (VGND) and y = cell_height (VPWR), li1 rail_li_width
//      under each, one viali (mcon) on the site centre of each rail;
//   2. p+ tap: psubdiff with one psubdiffcont, li1 from the contact down to VGND;
//   3. n+ tap: nsubdiff with one nsubdiffcont, li1 from the contact up to VPWR;
//   4. nwell from Y_WELL to cell_height + nwell_overhang, nwell_overhang past both sides;
//   5. mask hints over the cell width: PSDM around the p+ tap, NSDM around the n+ tap, so
//      that taps side by side merge their implants. Both keep half of nsd.2/psd.2 from the
//      top and bottom edges (rows that share a rail), and stop nsd.2/psd.2 short of Y_WELL,
//      where a row cell beside the tap changes from nsdm (below) to psdm (above);
//   6. port labels on metal1: VGND (port 1, ground), VPWR (port 2, power). No VNB or VPB:
//      the taps join the substrate to VGND and nwell to VPWR, and Magic's lef write names a
//      net after one of its labels, so a VPB label on nwell took the place of PIN VPWR.
// Rectangles of different Magic types on one plane never overlap: locali and metal1 leave
// out the viali areas, locali leaves out the tap contacts, the tap diffusions leave out their
// contacts.
#include "vardo/tap.hpp"

#include <algorithm>
#include <vector>

#include "vardo/rules.hpp"
#include "vardo/template.hpp"

namespace vardo::geom {

namespace {

using rules::Coord;
namespace r = vardo::rules;
namespace t = vardo::tmpl;

// The tap diffusion keeps diff_to_cell_side from each side, which leaves tap_diff_w: the
// tap-pitch derivation in template.hpp assumes this width.
static_assert(t::site_width - 2 * t::diff_to_cell_side == t::tap_diff_w,
              "tap diffusion width must equal tmpl::tap_diff_w");
static_assert(t::tap_diff_w >= r::difftap_1_width, "difftap.1");
static_assert(t::tap_diff_w >= r::licon_1_size, "tap diffusion narrower than its licon");

// Tap diffusion height: licon plus licon.7 on both ends.
constexpr Coord kTapH = r::licon_1_size + 2 * r::licon_7_tap_encl_dir;
static_assert(t::tap_diff_w * kTapH >= r::nsd_psd_10b_tap_area, "nsd.10b, psd.10b");

// Implants keep half of nsd.2/psd.2 from the top and bottom edges (tmpl::implant_to_rail, as in
// every row cell), so that rows that share a rail keep nsd.2/psd.2 between them.
constexpr Coord kSdmEdge = t::implant_to_rail;

// Contact centres: the site centre in x; in y as near each rail as the implant that Magic
// grows around the tap (nsd.5a, psd.5a) allows inside kSdmEdge.
constexpr Coord kCx = t::column_x(0);
constexpr Coord kHalfC = r::licon_1_size / 2;
constexpr Coord kTapFromEdge = kSdmEdge + r::nsd_5a_psd_5a_encl + r::licon_7_tap_encl_dir + kHalfC;
constexpr Coord kPtapY = t::vgnd_y + kTapFromEdge;
constexpr Coord kNtapY = t::vpwr_y - kTapFromEdge;

// Diffusion keeps diff_to_cell_side from the top and bottom edges too, so rows that share
// a rail keep difftap.3 between their taps.
static_assert(kPtapY - kHalfC - r::licon_7_tap_encl_dir >= t::diff_to_cell_side, "difftap.3 (VGND side)");
static_assert(kNtapY + kHalfC + r::licon_7_tap_encl_dir <= t::cell_height - t::diff_to_cell_side,
              "difftap.3 (VPWR side)");
// The implant Magic grows around each tap (psd.5a, nsd.5a) lies inside its hint (the edge
// side holds by the choice of kPtapY and kNtapY).
static_assert(kPtapY + kHalfC + r::licon_7_tap_encl_dir + r::nsd_5a_psd_5a_encl <= t::Y_WELL - r::nsd_2_psd_2_spacing,
              "p+ tap implant reaches past its PSDM hint");
static_assert(kNtapY - kHalfC - r::licon_7_tap_encl_dir - r::nsd_5a_psd_5a_encl >= t::Y_WELL + r::nsd_2_psd_2_spacing,
              "n+ tap implant reaches past its NSDM hint");
// Well rules.
static_assert(t::Y_WELL - (kPtapY + kHalfC + r::licon_7_tap_encl_dir) >= r::difftap_11_ptap_to_nwell,
              "difftap.11");
static_assert(kNtapY - kHalfC - r::licon_7_tap_encl_dir - t::Y_WELL >= r::difftap_10_nwell_encl_ntap,
              "difftap.10");
static_assert(t::site_width + 2 * t::nwell_overhang >= r::nwell_1_width, "nwell.1");
// li1 strap: one licon wide, li.5 beyond the contact on the side away from the rail.
static_assert(r::licon_1_size >= r::li_1_width, "li.1");
// mcon on the rail: met1 enclosure.
static_assert((t::rail_width - r::ct_1_size) / 2 >= r::m1_5_encl_mcon_dir, "m1.5");
static_assert(t::rail_li_width >= r::ct_1_size, "li1 rail narrower than mcon");

constexpr Rect centred(Coord cx, Coord cy, Coord w, Coord h) {
  return Rect{cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2};
}

// Pieces of a minus b (at most four rectangles, bottom, top, left, right).
std::vector<Rect> subtract(const Rect& a, const Rect& b) {
  if (b.x1 <= a.x0 || b.x0 >= a.x1 || b.y1 <= a.y0 || b.y0 >= a.y1) return {a};
  std::vector<Rect> out;
  const Coord ylo = std::max(a.y0, b.y0), yhi = std::min(a.y1, b.y1);
  if (a.y0 < ylo) out.push_back({a.x0, a.y0, a.x1, ylo});
  if (yhi < a.y1) out.push_back({a.x0, yhi, a.x1, a.y1});
  if (a.x0 < b.x0) out.push_back({a.x0, ylo, b.x0, yhi});
  if (b.x1 < a.x1) out.push_back({b.x1, ylo, a.x1, yhi});
  return out;
}

// Adds `shape` on `layer` less every rectangle of `holes`.
void add_less(Layout& l, const std::string& layer, const Rect& shape, const std::vector<Rect>& holes) {
  std::vector<Rect> pieces{shape};
  for (const Rect& h : holes) {
    std::vector<Rect> next;
    for (const Rect& p : pieces)
      for (const Rect& q : subtract(p, h)) next.push_back(q);
    pieces = next;
  }
  for (const Rect& p : pieces) l.add(layer, p);
}

// One rail: metal1, li1 under it, one viali, and its port label.
void draw_rail(Layout& l, Coord y, const std::string& net, int port, const std::string& use) {
  const Coord w = t::site_width;
  const Rect mcon = centred(kCx, y, r::ct_1_size, r::ct_1_size);
  const Rect m1{0, y - t::rail_width / 2, w, y + t::rail_width / 2};
  l.add("viali", mcon);
  add_less(l, "metal1", m1, {mcon});
  add_less(l, "locali", Rect{0, y - t::rail_li_width / 2, w, y + t::rail_li_width / 2}, {mcon});
  Label lab;
  lab.layer = "metal1";
  lab.rect = m1;
  lab.text = net;
  lab.port = port;
  lab.cls = "bidirectional";
  lab.use = use;
  lab.abutment = true;
  l.label(lab);
}

// One tap: diffusion of `diff` around one contact of `cont` at (kCx, cy), and a li1 strap
// from the contact to the rail li1 at rail_y.
void draw_tap_diff(Layout& l, const std::string& diff, const std::string& cont, Coord cy, Coord rail_y) {
  const Rect c = centred(kCx, cy, r::licon_1_size, r::licon_1_size);
  const Rect d{t::diff_to_cell_side, cy - kHalfC - r::licon_7_tap_encl_dir,
               t::site_width - t::diff_to_cell_side, cy + kHalfC + r::licon_7_tap_encl_dir};
  l.add(cont, c);
  add_less(l, diff, d, {c});
  // li1 strap, one contact wide: from the rail li1 edge to li.5 past the far side of the contact.
  Rect strap;
  if (rail_y < cy)
    strap = Rect{c.x0, rail_y + t::rail_li_width / 2, c.x1, c.y1 + r::li_5_encl_licon_dir};
  else
    strap = Rect{c.x0, c.y0 - r::li_5_encl_licon_dir, c.x1, rail_y - t::rail_li_width / 2};
  add_less(l, "locali", strap, {c});
}

}  // namespace

Layout draw_tap(const std::string& name) {
  Layout l;
  l.name = name;
  l.bbox = Rect{0, 0, t::site_width, t::cell_height};

  draw_rail(l, t::vgnd_y, "VGND", 1, "ground");
  draw_rail(l, t::vpwr_y, "VPWR", 2, "power");

  draw_tap_diff(l, "psubdiff", "psubdiffcont", kPtapY, t::vgnd_y);
  draw_tap_diff(l, "nsubdiff", "nsubdiffcont", kNtapY, t::vpwr_y);

  l.add("nwell", Rect{-t::nwell_overhang, t::Y_WELL, t::site_width + t::nwell_overhang,
                      t::cell_height + t::nwell_overhang});

  // Implants stop nsd.2/psd.2 short of Y_WELL: a row cell beside the tap has nsdm below
  // Y_WELL and psdm above, so hints up to Y_WELL would meet them corner to corner.
  l.hint("PSDM", Rect{0, t::vgnd_y + kSdmEdge, t::site_width, t::Y_WELL - r::nsd_2_psd_2_spacing});
  l.hint("NSDM", Rect{0, t::Y_WELL + r::nsd_2_psd_2_spacing, t::site_width, t::vpwr_y - kSdmEdge});
  return l;
}

}  // namespace vardo::geom
