// vardo12 realiser: draws z3's solution in Magic's sky130A layers (architecture section 5).
// The shapes follow the cell style stated at the head of src/smt/model.cpp; li1 and met1 boxes are
// read back from the model's own box variables, so the drawing is the model's.
#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <map>
#include <set>

#include "vardo/cellgen.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen {

namespace R = vardo::rules;
namespace T = vardo::tmpl;
namespace gtl = boost::polygon;
using geom::Rect;

namespace {

using PolySet = gtl::polygon_90_set_data<Coord>;

PolySet to_set(const std::vector<Rect>& rs) {
  PolySet s;
  for (const auto& r : rs) s.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
  return s;
}

std::vector<Rect> to_rects(const PolySet& s) {
  std::vector<gtl::rectangle_data<Coord>> out;
  s.get_rectangles(out);
  std::vector<Rect> r;
  for (const auto& q : out) r.push_back({gtl::xl(q), gtl::yl(q), gtl::xh(q), gtl::yh(q)});
  std::sort(r.begin(), r.end());
  return r;
}

// Makes the types of one Magic plane disjoint: contacts win over what they connect.
void settle(geom::Layout& L) {
  auto get = [&](const std::string& k) {
    auto it = L.layers.find(k);
    return it == L.layers.end() ? PolySet() : to_set(it->second);
  };
  auto put = [&](const std::string& k, const PolySet& s) {
    auto r = to_rects(s);
    if (r.empty()) L.layers.erase(k);
    else L.layers[k] = r;
  };
  using namespace gtl::operators;
  PolySet cont = get("ndiffc") + get("pdiffc") + get("polycont") + get("psubdiffcont") + get("nsubdiffcont");
  PolySet dev = get("scnfet") + get("scpfet");
  put("ndiff", get("ndiff") - cont - dev);
  put("pdiff", get("pdiff") - cont - dev);
  put("poly", get("poly") - cont - dev);
  put("psubdiff", get("psubdiff") - cont);
  put("nsubdiff", get("nsubdiff") - cont);
  PolySet via = get("viali");
  put("locali", get("locali") - cont - via);
  put("metal1", get("metal1") - via);
  for (const auto& k : {"ndiffc", "pdiffc", "polycont", "viali", "scnfet", "scpfet", "nwell"}) put(k, get(k));
}

}  // namespace

geom::Layout realise(const Problem& p, const Solution& s) {
  geom::Layout L;
  L.name = p.cell;
  const int N = static_cast<int>(p.fingers.size());
  const Coord W = s.sites * T::site_width, H = T::cell_height;
  L.bbox = {0, 0, W, H};
  auto yt = [](long long t) { return T::track_y(static_cast<int>(t)); };
  auto box = [&](const std::string& pre) {
    return Rect{s.at(pre + "_x0"), s.at(pre + "_y0"), s.at(pre + "_x1"), s.at(pre + "_y1")};
  };
  auto has = [&](const std::string& k) { return s.v.count(k) > 0; };
  auto contact = [&](const std::string& layer, Coord x, Coord y) {
    const Coord h = R::licon_1_size / 2;
    L.add(layer, {x - h, y - h, x + h, y + h});
  };

  // rails: met1 and li1, one mcon a site
  const Coord rw = T::rail_width / 2, lw = T::rail_li_width / 2;
  L.add("metal1", {0, -rw, W, rw});
  L.add("metal1", {0, H - rw, W, H + rw});
  L.add("locali", {0, -lw, W, lw});
  L.add("locali", {0, H - lw, W, H + lw});
  for (int i = 0; i < s.sites; ++i) {
    contact("viali", T::column_x(i), 0);
    contact("viali", T::column_x(i), H);
  }
  // wells and implants: nwell and psdm above Y_WELL, nsdm below
  L.add("nwell", {-T::nwell_overhang, T::Y_WELL, W + T::nwell_overhang, H + T::nwell_overhang});
  L.hint("NSDM", {0, T::implant_to_rail, W, T::Y_WELL});
  L.hint("PSDM", {0, T::Y_WELL, W, H - T::implant_to_rail});

  // fingers
  struct F {
    Coord x, half, xp, yp;
    bool fl, has_c;
    int pos;
    std::string left, right;
    Stack st;
  };
  std::vector<F> f(N);
  for (int i = 0; i < N; ++i) {
    const auto& q = p.fingers[i];
    const std::string is = std::to_string(i);
    F& a = f[i];
    a.x = s.at("x" + is);
    a.half = q.l / 2;
    a.fl = s.at("fl" + is) != 0;
    a.pos = static_cast<int>(s.at("pos" + is));
    a.left = a.fl ? q.d : q.s;
    a.right = a.fl ? q.s : q.d;
    a.st = contact_stack(q.row, q.w);
    a.xp = a.x + (a.half + R::licon_11_to_gate + R::licon_1_size / 2) * s.at("jog" + is);
    a.yp = yt(s.at("lv" + is));
    a.has_c = true;
  }
  std::map<int, int> partner;  // ps pairs, both ways
  for (int a = 0; a < N; ++a)
    for (int b = 0; b < N; ++b) {
      const std::string k = "ps" + std::to_string(a) + "_" + std::to_string(b);
      if (has(k) && s.at(k)) {
        partner[a] = b;
        partner[b] = a;
        f[b].has_c = false;
      }
    }
  const Coord coff = R::licon_11_to_gate + R::licon_1_size / 2;
  const Coord dend = R::licon_11_to_gate + R::licon_1_size + R::licon_5a_diff_encl;
  for (char row : {'n', 'p'}) {
    std::vector<int> ids;
    for (int i = 0; i < N; ++i)
      if (p.fingers[i].row == row) ids.push_back(i);
    std::sort(ids.begin(), ids.end(), [&](int a, int b) { return f[a].pos < f[b].pos; });
    const std::string dl = row == 'n' ? "ndiff" : "pdiff", dc = row == 'n' ? "ndiffc" : "pdiffc",
                      gl = row == 'n' ? "scnfet" : "scpfet";
    size_t k = 0;
    while (k < ids.size()) {
      size_t e = k;
      while (e + 1 < ids.size()) {
        const std::string sh = "sh" + std::to_string(ids[e]) + "_" + std::to_string(ids[e + 1]);
        if (!(has(sh) && s.at(sh))) break;
        ++e;
      }
      const auto& first = f[ids[k]];
      const auto& last = f[ids[e]];
      L.add(dl, {first.x - first.half - dend, first.st.dlo, last.x + last.half + dend, last.st.dhi});
      for (size_t m = k; m <= e; ++m) {
        const auto& a = f[ids[m]];
        L.add(gl, {a.x - a.half, a.st.dlo, a.x + a.half, a.st.dhi});
        for (int side = 0; side < 2; ++side) {
          const Coord xc = a.x + (side ? 1 : -1) * (a.half + coff);
          for (int c = 0; c < a.st.count; ++c) {
            const Coord yc = row == 'n' ? T::track_y(1 + c) : T::track_y(10 - c);
            contact(dc, xc, yc);
          }
        }
      }
      k = e + 1;
    }
  }
  // poly: gate lines, pads with their jogs, poly contacts
  const Coord ppx = R::licon_1_size / 2 + R::licon_8_poly_encl, ppy = R::licon_1_size / 2 + R::licon_8a_poly_encl_dir;
  for (int i = 0; i < N; ++i) {
    const auto& q = p.fingers[i];
    const auto& a = f[i];
    Coord y0, y1;
    if (q.row == 'n') {
      y0 = a.st.dlo - R::poly_8_endcap;
      y1 = partner.count(i) ? f[partner[i]].st.dlo : a.yp + ppy;
    } else {
      y1 = a.st.dhi + R::poly_8_endcap;
      y0 = partner.count(i) ? a.st.dlo : a.yp - ppy;
    }
    L.add("poly", {a.x - a.half, y0, a.x + a.half, y1});
    if (a.has_c) {
      L.add("poly", {std::min(a.x - a.half, a.xp - ppx), a.yp - ppy, std::max(a.x + a.half, a.xp + ppx), a.yp + ppy});
      contact("polycont", a.xp, a.yp);
    }
  }
  // li1, met1 and mcons from the model's boxes
  const std::set<std::string> supplies = {"VGND", "VPWR"};
  for (int i = 0; i < N; ++i) {
    const std::string is = std::to_string(i);
    const auto& a = f[i];
    const auto& q = p.fingers[i];
    for (int k = 0; k < 2; ++k) {
      const std::string pre = is + "_" + std::to_string(k);
      L.add("locali", box("lc" + pre));
      const std::string n = k ? a.right : a.left;
      if (!supplies.count(n)) {
        L.add("metal1", box("mc" + pre));
        contact("viali", a.x + (k ? 1 : -1) * (a.half + coff), yt(s.at("vt" + pre)));
      }
    }
    if (!a.has_c) continue;
    L.add("locali", box("lp" + is));
    if (supplies.count(q.g)) {
      if (s.at("gs" + is)) {
        L.add("locali", box("lg" + is));
      } else {
        L.add("metal1", box("mg" + is));
        contact("viali", a.xp, a.yp);
      }
    } else if (has("vg" + is)) {
      L.add("locali", box("lg" + is));
      L.add("metal1", box("mg" + is));
      contact("viali", a.xp, yt(s.at("vg" + is)));
    }
  }
  for (const auto& n : p.nets)
    if (has("t_" + n)) {
      const Coord y = yt(s.at("t_" + n));
      L.add("metal1", {s.at("lo_" + n), y - R::m1_1_width / 2, s.at("hi_" + n), y + R::m1_1_width / 2});
    }
  // pins and their labels; port numbers follow the schematic's port order
  std::map<std::string, int> order;
  for (size_t k = 0; k < p.ports.size(); ++k) order[p.ports[k]] = static_cast<int>(k) + 1;
  for (const auto& n : {"VGND", "VNB", "VPB", "VPWR"})
    if (!order.count(n)) throw CellgenError(std::string("the schematic has no port ") + n);
  for (const auto& [n, dir] : p.pins) {
    Rect r;
    if (has("ls_" + n + "_x0")) {
      r = box("ls_" + n);
      L.add("locali", r);
    } else {
      int i = -1;
      for (int k = 0; k < N && i < 0; ++k)
        if (p.fingers[k].g == n && f[k].has_c && has("ip_" + n)) i = k;
      if (i < 0) throw CellgenError("pin " + n + " has no pad");
      r = box("lp" + std::to_string(i));
    }
    const Coord xs = T::column_x(static_cast<int>(s.at("ip_" + n)));
    const Coord yc = (r.y0 + r.y1) / 2, h = R::li_1_width / 2;
    L.label({"locali", {xs - h, yc - h, xs + h, yc + h}, n, order[n], dir, "signal", false});
  }
  L.label({"metal1", {0, -rw, W, rw}, "VGND", order["VGND"], "bidirectional", "ground", true});
  L.label({"metal1", {0, H - rw, W, H + rw}, "VPWR", order["VPWR"], "bidirectional", "power", true});
  L.label({"nwell", {0, H - lw, W, H}, "VPB", order["VPB"], "bidirectional", "power", false});
  L.add("pwell", {0, 0, W, lw});
  L.label({"pwell", {0, 0, W, lw}, "VNB", order["VNB"], "bidirectional", "ground", false});
  settle(L);
  return L;
}

}  // namespace vardo::cellgen
