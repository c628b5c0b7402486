#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <map>
#include <set>

#include "vardo/realise.hpp"
#include "vardo/slots.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen {

namespace R = vardo::rules;
namespace T = vardo::tmpl;
namespace SL = vardo::slots;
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

Coord yt(long long t) { return T::track_y(static_cast<int>(t)); }

}  // namespace

geom::Layout realise(const Problem& p, const Solution& s) {
  geom::Layout L;
  L.name = p.cell;
  const auto& q = s.place;
  const int N = static_cast<int>(p.fingers.size()), K = q.columns;
  const Coord W = s.sites * T::site_width, H = T::cell_height;
  L.bbox = {0, 0, W, H};
  if (static_cast<int>(q.column.size()) != N || static_cast<int>(q.flip.size()) != N)
    throw CellgenError("placement does not match the problem");
  auto val = [&](const std::string& k) { return s.at(k); };
  auto flag = [&](const std::string& k) { return s.v.count(k) && s.v.at(k) != 0; };
  auto key = [](const std::string& a, long long i, long long j) { return a + std::to_string(i) + "_" + std::to_string(j); };
  auto contact = [&](const std::string& layer, Coord x, Coord y) {
    const Coord h = R::licon_1_size / 2;
    L.add(layer, {x - h, y - h, x + h, y + h});
  };

  // COLUMNS
  std::vector<std::array<int, 2>> fin(K, {-1, -1});
  for (int f = 0; f < N; ++f) {
    const int r = p.fingers[f].row == 'n' ? 0 : 1;
    if (q.column[f] < 0 || q.column[f] >= K || fin[q.column[f]][r] >= 0) throw CellgenError("placement: two fingers in one slot");
    fin[q.column[f]][r] = f;
  }
  std::vector<Coord> x(K), h(K, 0);
  for (int k = 0; k < K; ++k) {
    x[k] = val("x" + std::to_string(k));
    for (int r = 0; r < 2; ++r)
      if (fin[k][r] >= 0) h[k] = std::max(h[k], p.fingers[fin[k][r]].l / 2);
    if (h[k] == 0) throw CellgenError("placement: an empty column");
  }
  // contact lines as the model placed them; JL and JR of a junction with no break coincide
  std::vector<Coord> xline(3 * K + 2);
  for (int j = 0; j <= K; ++j) {
    const std::string jl = j == 0 ? "xr0" : "xl" + std::to_string(j);
    const std::string jr = j == 0 ? "xr0" : j == K ? jl : "xr" + std::to_string(j);
    xline[3 * j] = val(jl);
    xline[3 * j + 1] = val(jr);
    if (j < K) xline[3 * j + 2] = x[j];
  }
  auto side_net = [&](int f, bool right) { return cellgen::side_net(p.fingers[f], right, q.flip[f]); };
  auto shared = [&](int j, int r) { return j > 0 && j < K && j < static_cast<int>(q.shared.size()) && q.shared[j][r]; };
  auto unc = [&](int j, int r) { return j > 0 && j < K && j < static_cast<int>(q.uncontacted.size()) && q.uncontacted[j][r]; };

  // RAILS, WELLS, IMPLANTS
  const Coord rw = T::rail_width / 2, lw = T::rail_li_width / 2;
  L.add("metal1", {0, -rw, W, rw});
  L.add("metal1", {0, H - rw, W, H + rw});
  L.add("locali", {0, -lw, W, lw});
  L.add("locali", {0, H - lw, W, H + lw});
  for (int i = 0; i < s.sites; ++i) {
    contact("viali", T::column_x(i), 0);
    contact("viali", T::column_x(i), H);
  }
  L.add("nwell", {-T::nwell_overhang, T::Y_WELL, W + T::nwell_overhang, H + T::nwell_overhang});
  L.hint("NSDM", {0, T::implant_to_rail, W, T::Y_WELL});
  L.hint("PSDM", {0, T::Y_WELL, W, H - T::implant_to_rail});

  // DIFFUSION AND CONTACTS
  struct Cont {
    int line, row, count;
    std::string net;
  };
  std::vector<Cont> conts;
  for (int r = 0; r < 2; ++r) {
    const std::string dl = r == 0 ? "ndiff" : "pdiff", dc = r == 0 ? "ndiffc" : "pdiffc", gl = r == 0 ? "scnfet" : "scpfet";
    for (int k = 0; k < K; ++k) {
      const int f = fin[k][r];
      if (f < 0) continue;
      const Stack st = contact_stack(p.fingers[f].row, p.fingers[f].w);
      const Coord edge = R::licon_1_size / 2 + R::licon_5a_diff_encl;
      const Coord x0 = shared(k, r) ? x[k - 1] : xline[3 * k + 1] - edge;
      const Coord x1 = shared(k + 1, r) ? x[k + 1] : xline[3 * (k + 1)] + edge;
      L.add(dl, {x0, st.dlo, x1, st.dhi});
      const Coord half = p.fingers[f].l / 2;
      L.add(gl, {x[k] - half, st.dlo, x[k] + half, st.dhi});
      if (!shared(k, r)) conts.push_back({3 * k + 1, r, st.count, side_net(f, false)});
      if (!unc(k + 1, r)) conts.push_back({3 * (k + 1), r, st.count, side_net(f, true)});
    }
  }
  for (const auto& c : conts)
    for (int i = 0; i < c.count; ++i) contact(c.row == 0 ? "ndiffc" : "pdiffc", xline[c.line], yt(c.row == 0 ? 1 + i : 10 - i));

  // POLY
  const int nets = static_cast<int>(p.nets.size());
  for (int k = 0; k < K; ++k) {
    const int fn = fin[k][0], fp = fin[k][1];
    const bool sp = fn >= 0 && fp >= 0 && p.fingers[fn].g == p.fingers[fp].g;
    const long long ptn = val(key("pt", 0, k)), ptp = val(key("pt", 1, k));
    for (int r = 0; r < 2; ++r) {
      const int f = fin[k][r];
      if (f < 0) continue;
      const auto& g = p.fingers[f];
      const Stack st = contact_stack(g.row, g.w);
      const long long t = (r == 0 || sp) ? ptn : ptp;
      const Coord half = g.l / 2;
      if (r == 0) L.add("poly", {x[k] - half, st.dlo - R::poly_8_endcap, x[k] + half, yt(t) + SL::pad_poly_y});
      else L.add("poly", {x[k] - half, yt(t) - SL::pad_poly_y, x[k] + half, st.dhi + R::poly_8_endcap});
      if (r == 1 && sp) continue;
      // a line end joined by a jumper keeps its pad of poly but has no polycont
      const bool bare = flag(key("np", r, k));
      const long long jog = bare ? 0 : val(key("jg", r, k));
      const Coord xp = jog < 0 ? xline[3 * k + 1] : jog > 0 ? xline[3 * (k + 1)] : x[k];
      const Coord wide = std::max(SL::pad_poly_x, half);
      L.add("poly", {std::min(x[k] - wide, xp - SL::pad_poly_x), yt(t) - SL::pad_poly_y,
                     std::max(x[k] + wide, xp + SL::pad_poly_x), yt(t) + SL::pad_poly_y});
      if (bare) continue;
      contact("polycont", xp, yt(t));
      L.add("locali", {xp - SL::pad_li_x, yt(t) - SL::li_half, xp + SL::pad_li_x, yt(t) + SL::li_half});
    }
  }
  // poly jumpers between neighbouring gate lines, as tall as the line ends' pads so that no
  // notch of poly.2 opens between them
  for (int j = 1; j < K; ++j) {
    if (!flag("jx" + std::to_string(j))) continue;
    const Coord y = yt(val("jt" + std::to_string(j)));
    L.add("poly", {x[j - 1] - std::max(SL::pad_poly_x, h[j - 1]), y - SL::pad_poly_y, x[j] + std::max(SL::pad_poly_x, h[j]),
                   y + SL::pad_poly_y});
  }

  // LI1
  const int lines = 3 * K + 2;
  std::map<std::pair<int, int>, long long> node;  // drawn (line, track) -> net
  for (int l = 0; l < lines; ++l)
    for (int t = 1; t <= 10; ++t)
      if (val(key("dr", l, t))) node[{l, t}] = val(key("nd", l, t));
  auto net_at = [&](int l, int t) -> long long {
    auto it = node.find({l, t});
    return it == node.end() ? -1 : it->second;
  };
  // a close line's node of the same net just past a stack end: draw the stack's own node too
  for (const auto& c : conts) {
    const int t = c.row == 0 ? c.count + 1 : 10 - c.count;
    const long long n = p.net_id(c.net);
    if (t < 1 || t > 10 || net_at(c.line, t) >= 0) continue;
    const int j = c.line / 3;
    for (int l2 : {3 * (j - 1) + 2, 3 * j + 2})
      if (l2 >= 0 && l2 < lines && net_at(l2, t) == n) node[{c.line, t}] = n;
  }
  for (const auto& [lt, n] : node) {
    const auto [l, t] = lt;
    const Coord xc = xline[l], yc = yt(t);
    L.add("locali", {xc - SL::li_half, yc - SL::li_half, xc + SL::li_half, yc + SL::li_half});
    const bool up = t < 10 && net_at(l, t + 1) == n;
    if (up) L.add("locali", {xc - SL::li_half, yc, xc + SL::li_half, yt(t + 1)});
    if (l + 1 < lines && net_at(l + 1, t) == n && xline[l + 1] != xc)
      L.add("locali", {xc, yc - SL::li_half, xline[l + 1], yc + SL::li_half});
    // two rises of one net on lines closer than li.3 leave a slot between them: fill it
    if (up && l + 1 < lines && net_at(l + 1, t) == n && net_at(l + 1, t + 1) == n && xline[l + 1] != xc &&
        xline[l + 1] - xc < 2 * SL::li_half + R::li_3_spacing)
      L.add("locali", {xc, yc, xline[l + 1], yt(t + 1)});
  }
  for (const auto& c : conts) {
    const Coord xc = xline[c.line];
    const Coord y0 = c.row == 0 ? yt(1) - SL::stack_li_end : yt(11 - c.count) - SL::stack_li_end;
    const Coord y1 = c.row == 0 ? yt(c.count) + SL::stack_li_end : yt(10) + SL::stack_li_end;
    L.add("locali", {xc - SL::li_half, y0, xc + SL::li_half, y1});
    if (c.net == "VGND") L.add("locali", {xc - SL::li_half, 0, xc + SL::li_half, y1});
    if (c.net == "VPWR") L.add("locali", {xc - SL::li_half, y0, xc + SL::li_half, H});
  }
  // supply gate drops to the rail
  for (int k = 0; k < K; ++k)
    for (int r = 0; r < 2; ++r)
      for (const bool low : {true, false}) {
        const std::string dl = key(low ? "dg" : "dp", r, k);
        if (!s.v.count(dl)) continue;
        const int f = fin[k][r];
        if (f < 0 || p.fingers[f].g != (low ? "VGND" : "VPWR")) continue;
        if (r == 1 && fin[k][0] >= 0 && p.fingers[fin[k][0]].g == p.fingers[f].g) continue;
        const Coord xc = xline[val(dl)];
        if (low) L.add("locali", {xc - SL::li_half, 0, xc + SL::li_half, yt(1)});
        else L.add("locali", {xc - SL::li_half, yt(10), xc + SL::li_half, H});
      }

  // MET1 TRUNKS
  for (int n = 0; n < nets; ++n) {
    const std::string um = "um" + std::to_string(n);
    if (!s.v.count(um) || !val(um)) continue;
    const long long t = val("mt" + std::to_string(n)), lo = val("ml" + std::to_string(n)), hi = val("mh" + std::to_string(n));
    std::set<Coord> at;  // coincident contact lines give one mcon
    for (long long l = lo; l <= hi; ++l) {
      if (!val(key("mc", l, t))) continue;
      if (net_at(static_cast<int>(l), static_cast<int>(t)) != n) throw CellgenError("an mcon of " + p.nets[n] + " off its li1");
      at.insert(xline[l]);
    }
    if (at.size() < 2) throw CellgenError("met1 trunk of " + p.nets[n] + " joins fewer than two terminals");
    for (const Coord xc : at) {
      contact("viali", xc, yt(t));
      L.add("metal1", {xc - SL::m1_pad_x, yt(t) - SL::m1_pad_y, xc + SL::m1_pad_x, yt(t) + SL::m1_pad_y});
    }
    L.add("metal1", {*at.begin(), yt(t) - SL::m1_wire_half, *at.rbegin(), yt(t) + SL::m1_wire_half});
  }

  // PINS
  std::map<std::string, int> order;
  for (size_t k = 0; k < p.ports.size(); ++k) order[p.ports[k]] = static_cast<int>(k) + 1;
  for (const auto& n : {"VGND", "VNB", "VPB", "VPWR"})
    if (!order.count(n)) throw CellgenError(std::string("the schematic has no port ") + n);
  for (const auto& [n, dir] : p.pins) {
    const Coord xs = T::column_x(static_cast<int>(val("ip_" + n)));
    const Coord yc = yt(val("ap_" + n)), hw = SL::li_half;
    if (s.v.count("cvl_" + n) && val("cvl_" + n)) L.add("locali", {xs - hw, yc - hw, xline[0], yc + hw});
    if (s.v.count("cvr_" + n) && val("cvr_" + n)) L.add("locali", {xline[3 * K + 1], yc - hw, xs + hw, yc + hw});
    L.label({"locali", {xs - hw, yc - hw, xs + hw, yc + hw}, n, order[n], dir, "signal", false});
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
