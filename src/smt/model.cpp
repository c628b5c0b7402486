// vardo12 SMT model builder (architecture section 5). Writes SMT-LIB2 text; z3 solves it.
//
// Cell style the model describes, and the realiser draws (src/geom/realise.cpp):
// - Two device rows: nfets with diffusion bottom at tmpl::y_ndiff_bottom, pfets with diffusion top at
//   tmpl::y_pdiff_top. Each finger has a position in its row, a flip (source left or right) and the
//   x of its gate centre. Neighbours on a row share a contacted diffusion where they touch the same
//   net and have the same W; else a diffusion break.
// - Each gate has one poly contact in the middle band, on a track, at its own x or jogged by one
//   contacted half-pitch; an nfet and a pfet with the same gate net may share one poly line.
// - Each signal net with two or more terminals has one met1 trunk on a horizontal track (1..10).
//   A terminal reaches it by li1 (a vertical run at its x) up to a via track, then an mcon and a
//   met1 drop along its x to the trunk. Supply contacts run li1 into the rail; a gate tied to a
//   supply reaches its rail by a li1 column or a met1 strap.
// - Pins on li1 cover a track crossing: an input's poly-contact pad widens to a site centre; an
//   output takes a li1 stub from one of its contacts to a site centre.
// Every spacing the realiser relies on is a constraint below, with its kit rule in a comment.
#include <algorithm>
#include <functional>
#include <sstream>

#include "vardo/cellgen.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen {

namespace R = vardo::rules;
namespace T = vardo::tmpl;

namespace {

std::string S(long long v) {
  if (v < 0) return "(- " + std::to_string(-v) + ")";
  return std::to_string(v);
}
std::string add(const std::string& a, long long k) {
  if (k == 0) return a;
  return k > 0 ? "(+ " + a + " " + S(k) + ")" : "(- " + a + " " + S(-k) + ")";
}
std::string mn(const std::string& a, const std::string& b) { return "(ite (<= " + a + " " + b + ") " + a + " " + b + ")"; }
std::string mx(const std::string& a, const std::string& b) { return "(ite (>= " + a + " " + b + ") " + a + " " + b + ")"; }
std::string ytrack(const std::string& t) { return "(+ " + S(T::track_y(0)) + " (* " + S(T::track_pitch) + " " + t + "))"; }

struct Box {  // a shape whose edges are SMT expressions (declared as variables)
  std::string net;    // SMT integer expression of its net id
  std::string guard;  // SMT boolean: the shape exists
  std::string x0, x1, y0, y1;
  std::string tag;    // group key: shapes of one group are never compared
};

}  // namespace

int Problem::net_id(const std::string& n) const {
  auto it = std::find(nets.begin(), nets.end(), n);
  if (it == nets.end()) throw CellgenError("unknown net " + n);
  return static_cast<int>(it - nets.begin());
}

long long Solution::at(const std::string& name) const {
  auto it = v.find(name);
  if (it == v.end()) throw CellgenError("solution lacks " + name);
  return it->second;
}

Stack contact_stack(char row, Coord w) {
  Stack s{};
  const Coord half = R::licon_1_size / 2;
  if (row == 'n') {
    s.dlo = T::y_ndiff_bottom;
    s.dhi = T::y_ndiff_bottom + w;
    int n = 0;
    // licon.5a and licon.5c: 0.06 um of diffusion below and above the stack.
    while (T::track_y(1 + n) + half + R::licon_5c_diff_encl_dir <= s.dhi) ++n;
    s.count = n;
    s.clo = T::track_y(1) - half;
    s.chi = T::track_y(n) + half;
  } else {
    s.dhi = T::y_pdiff_top;
    s.dlo = T::y_pdiff_top - w;
    int n = 0;
    while (T::track_y(10 - n) - half - R::licon_5c_diff_encl_dir >= s.dlo) ++n;
    s.count = n;
    s.chi = T::track_y(10) + half;
    s.clo = T::track_y(10 - n + 1) - half;
  }
  if (s.count < 1) throw CellgenError("diffusion too narrow for one licon");
  return s;
}

// li1 strip over a contact stack: li.5 both ends, li.6 least area.
std::pair<Coord, Coord> strip_base(char row, const Stack& st) {
  Coord lo = st.clo - R::li_5_encl_licon_dir, hi = st.chi + R::li_5_encl_licon_dir;
  const Coord least = (R::li_6_area + R::li_1_width - 1) / R::li_1_width;  // li.6
  if (hi - lo < least) {
    if (row == 'n') hi = lo + least; else lo = hi - least;
  }
  return {lo, hi};
}

int lower_bound_sites(const Problem& p) {
  int best = 1;
  for (char row : {'n', 'p'}) {
    Coord span = 0;
    int n = 0;
    for (const auto& f : p.fingers)
      if (f.row == row) {
        span += f.l;
        ++n;
      }
    if (!n) continue;
    // contacted pitch between gates: licon.11 + licon.1 + licon.11; ends: licon.11 + licon.1 +
    // licon.5a + half of difftap.3 to the cell side.
    const Coord gap = 2 * R::licon_11_to_gate + R::licon_1_size;
    const Coord end = R::licon_11_to_gate + R::licon_1_size + R::licon_5a_diff_encl + T::diff_to_cell_side;
    span += (n - 1) * gap + 2 * end;
    best = std::max<int>(best, static_cast<int>((span + T::site_width - 1) / T::site_width));
  }
  return best;
}

std::string build_model(const Problem& p, const ModelOptions& opts) {
  std::ostringstream o;
  auto decl = [&](const std::string& name, const std::string& sort) {
    o << "(declare-fun " << name << " () " << sort << ")\n";
  };
  auto as = [&](const std::string& e, const std::string& why = "") {
    o << "(assert " << e << ")";
    if (!why.empty()) o << " ; " << why;
    o << "\n";
  };
  const int N = static_cast<int>(p.fingers.size());
  const Coord W_SITE = T::site_width;
  const Coord cont_off_extra = R::licon_11_to_gate + R::licon_1_size / 2;  // gate edge -> contact centre
  const Coord end_need = R::licon_11_to_gate + R::licon_1_size + R::licon_5a_diff_encl;  // gate edge -> diffusion end
  const Coord pc_half = R::licon_1_size / 2;                                   // 17
  const Coord pad_poly_x = pc_half + R::licon_8_poly_encl;                     // 27: licon.8
  const Coord pad_poly_y = pc_half + R::licon_8a_poly_encl_dir;                // 33: licon.8a
  const Coord pad_li_x = pc_half + R::li_5_encl_licon_dir;                     // 33: li.5
  const Coord li_half = R::li_1_width / 2;                                     // 17
  const Coord via_m1_x = R::ct_1_size / 2 + R::m1_5_encl_mcon_dir;             // 29: m1.5
  const Coord via_m1_y = R::ct_1_size / 2 + R::m1_4_encl_mcon;                 // 23: m1.4
  const Coord wire_half = R::m1_1_width / 2;                                   // 14: m1.1

  o << "; vardo12 layout model of " << p.cell << ", width <= " << opts.sites << " sites\n";
  o << "; written by vardo layout (src/smt/model.cpp); units 5 nm\n";
  o << "(set-option :produce-models true)\n";
  o << "(set-option :smt.random_seed " << opts.seed << ")\n";
  o << "(set-option :sat.random_seed " << opts.seed << ")\n";
  o << "(set-option :rlimit " << opts.rlimit << ")\n";
  o << "(set-logic QF_LIA)\n";

  decl("S", "Int");
  as("(<= S " + S(opts.sites) + ")", "the width bound under test");
  const std::string WCELL = "(* " + S(W_SITE) + " S)";

  std::vector<int> rowsize(2, 0);
  auto ri = [](char r) { return r == 'n' ? 0 : 1; };
  for (const auto& f : p.fingers) rowsize[ri(f.row)]++;

  auto fx = [](int i) { return "x" + std::to_string(i); };
  auto fpos = [](int i) { return "pos" + std::to_string(i); };
  auto ffl = [](int i) { return "fl" + std::to_string(i); };
  auto half = [&](int i) {
    if (p.fingers[i].l % 2) throw CellgenError("channel length off the 10 nm grid");
    return p.fingers[i].l / 2;
  };

  // ---- placement
  for (int i = 0; i < N; ++i) {
    const auto& f = p.fingers[i];
    decl(fpos(i), "Int");
    decl(ffl(i), "Bool");
    decl(fx(i), "Int");
    for (int k = 0; k < 2; ++k) {
      const std::string vt = "vt" + std::to_string(i) + "_" + std::to_string(k);
      decl(vt, "Int");
      as("(and (>= " + vt + " 1) (<= " + vt + " 10))");
    }
    as("(and (>= " + fpos(i) + " 0) (< " + fpos(i) + " " + S(rowsize[ri(f.row)]) + "))");
    as("(>= " + fx(i) + " " + S(half(i) + end_need + T::diff_to_cell_side) + ")",
       "licon.11 licon.1 licon.5a, and half of difftap.3 to the cell side");
    as("(<= " + add(fx(i), half(i) + end_need + T::diff_to_cell_side) + " " + WCELL + ")",
       "half of difftap.3 to the cell side");
  }
  for (char row : {'n', 'p'}) {
    std::vector<int> ids;
    for (int i = 0; i < N; ++i)
      if (p.fingers[i].row == row) ids.push_back(i);
    if (ids.size() > 1) {
      std::string d = "(distinct";
      for (int i : ids) d += " " + fpos(i);
      as(d + ")");
    }
  }
  auto net = [&](const std::string& n) { return S(p.net_id(n)); };
  auto lnet = [&](int i) { return "(ite " + ffl(i) + " " + net(p.fingers[i].d) + " " + net(p.fingers[i].s) + ")"; };
  auto rnet = [&](int i) { return "(ite " + ffl(i) + " " + net(p.fingers[i].s) + " " + net(p.fingers[i].d) + ")"; };
  for (int i = 0; i < N; ++i)
    for (int j = 0; j < N; ++j) {
      if (i == j || p.fingers[i].row != p.fingers[j].row) continue;
      const auto &a = p.fingers[i], &b = p.fingers[j];
      const std::string sh = "sh" + std::to_string(i) + "_" + std::to_string(j);
      decl(sh, "Bool");
      const std::string adj = "(= " + fpos(j) + " (+ " + fpos(i) + " 1))";
      const Coord pitch_sh = half(i) + 2 * cont_off_extra + half(j);
      const Coord pitch_br = half(i) + end_need + R::difftap_3_spacing + end_need + half(j);
      as("(=> " + sh + " " + adj + ")");
      if (a.w != b.w) as("(not " + sh + ")", "shared diffusion only between equal W");
      else as("(=> " + sh + " (= " + rnet(i) + " " + lnet(j) + "))", "shared contact: same net");
      as("(=> " + sh + " (= vt" + std::to_string(i) + "_1 vt" + std::to_string(j) + "_0))", "a shared contact has one via");
      as("(=> " + adj + " (ite " + sh + " (= " + fx(j) + " " + add(fx(i), pitch_sh) + ") (>= " + fx(j) + " " +
             add(fx(i), pitch_br) + ")))",
         "licon.11 licon.1 licon.11 (shared); licon.5a difftap.3 licon.5a (break)");
      as("(=> (< " + fpos(i) + " " + fpos(j) + ") (>= " + fx(j) + " " + add(fx(i), pitch_sh) + "))",
         "implied: order keeps at least the contacted pitch");
    }
  for (const auto& run : p.symmetric_runs)
    for (size_t k = 1; k < run.size(); ++k)
      as("(< " + fpos(run[k - 1]) + " " + fpos(run[k]) + ")", "symmetry breaking: interchangeable inputs");

  // ---- poly sharing between rows
  std::vector<std::vector<std::string>> ps_of(N);  // names of ps vars touching finger i
  std::vector<std::vector<std::pair<std::string, int>>> ps_partner(N);
  for (int a = 0; a < N; ++a)
    for (int b = 0; b < N; ++b) {
      const auto &fa = p.fingers[a], &fb = p.fingers[b];
      if (fa.row != 'n' || fb.row != 'p' || fa.g != fb.g || fa.l != fb.l || p.is_supply(fa.g)) continue;
      const std::string v = "ps" + std::to_string(a) + "_" + std::to_string(b);
      decl(v, "Bool");
      as("(=> " + v + " (= " + fx(a) + " " + fx(b) + "))", "one poly line through both rows");
      ps_of[a].push_back(v);
      ps_of[b].push_back(v);
      ps_partner[a].emplace_back(v, b);
      ps_partner[b].emplace_back(v, a);
    }
  for (int i = 0; i < N; ++i)
    for (size_t u = 0; u < ps_of[i].size(); ++u)
      for (size_t w = u + 1; w < ps_of[i].size(); ++w) as("(not (and " + ps_of[i][u] + " " + ps_of[i][w] + "))");
  auto any_ps = [&](int i) {
    if (ps_of[i].empty()) return std::string("false");
    std::string e = "(or false";
    for (const auto& v : ps_of[i]) e += " " + v;
    return e + ")";
  };
  auto has_c = [&](int i) { return p.fingers[i].row == 'n' ? std::string("true") : "(not " + any_ps(i) + ")"; };

  // ---- gate contacts
  std::vector<Stack> st(N);
  for (int i = 0; i < N; ++i) st[i] = contact_stack(p.fingers[i].row, p.fingers[i].w);
  auto fjog = [](int i) { return "jog" + std::to_string(i); };
  auto flv = [](int i) { return "lv" + std::to_string(i); };
  auto xp = [&](int i) { return "(+ " + fx(i) + " (* " + S(half(i) + cont_off_extra) + " " + fjog(i) + "))"; };
  auto yp = [&](int i) { return ytrack(flv(i)); };
  for (int i = 0; i < N; ++i) {
    decl(fjog(i), "Int");
    decl(flv(i), "Int");
    as("(and (>= " + fjog(i) + " (- 1)) (<= " + fjog(i) + " 1))", "poly jog: at most one contact column");
    as("(and (>= " + flv(i) + " 2) (<= " + flv(i) + " 9))");
  }
  // licon.14 / licon.9: poly contact to diffusion; checked against every finger's diffusion box.
  for (int i = 0; i < N; ++i)
    for (int j = 0; j < N; ++j) {
      const auto& fj = p.fingers[j];
      const Coord sp = fj.row == 'n' ? R::licon_14_poly_licon_to_diff : R::licon_9_poly_licon_to_pdiff;
      const std::string bx0 = add(fx(j), -(half(j) + end_need)), bx1 = add(fx(j), half(j) + end_need);
      const std::string cx = xp(i), cy = yp(i);
      as("(or (not " + has_c(i) + ") (<= " + add(cx, pc_half + sp) + " " + bx0 + ") (>= " + add(cx, -(pc_half + sp)) +
             " " + bx1 + ") (<= " + add(cy, pc_half + sp) + " " + S(st[j].dlo) + ") (>= " + add(cy, -(pc_half + sp)) +
             " " + S(st[j].dhi) + "))",
         fj.row == 'n' ? "licon.14" : "licon.9 + psdm.5a");
    }
  // npc.2 across the cell side: the npc that Magic grows around a poly licon (npc.5) keeps half
  // of npc.2 from the side, since abutted cells' npc is not merged.
  for (int i = 0; i < N; ++i) {
    const Coord side = pc_half + R::npc_5_encl_licon + R::npc_2_spacing / 2;
    as("(or (not " + has_c(i) + ") (and (>= " + xp(i) + " " + S(side) + ") (<= " + add(xp(i), side) + " " + WCELL + ")))",
       "npc.5 and half of npc.2 to the cell side");
  }
  // poly shapes: line and pad box per finger; poly.2 between every two that are not one poly group.
  struct PolyShape { std::string x0, x1, y0, y1, guard; };
  std::vector<PolyShape> line(N), pad(N);
  for (int i = 0; i < N; ++i) {
    const auto& f = p.fingers[i];
    std::string y0, y1;
    if (f.row == 'n') {
      y0 = S(st[i].dlo - R::poly_8_endcap);
      std::string top = add(yp(i), pad_poly_y);
      for (const auto& [v, b] : ps_partner[i]) top = "(ite " + v + " " + S(st[b].dlo) + " " + top + ")";
      y1 = top;
    } else {
      y1 = S(st[i].dhi + R::poly_8_endcap);
      y0 = "(ite " + any_ps(i) + " " + S(st[i].dlo) + " " + add(yp(i), -pad_poly_y) + ")";
    }
    line[i] = {add(fx(i), -half(i)), add(fx(i), half(i)), y0, y1, "true"};
    pad[i] = {mn(add(fx(i), -half(i)), add(xp(i), -pad_poly_x)), mx(add(fx(i), half(i)), add(xp(i), pad_poly_x)),
              add(yp(i), -pad_poly_y), add(yp(i), pad_poly_y), has_c(i)};
  }
  auto sep = [&](const PolyShape& a, const PolyShape& b, Coord s) {
    return "(or (not " + a.guard + ") (not " + b.guard + ") (<= " + add(a.x1, s) + " " + b.x0 + ") (<= " + add(b.x1, s) +
           " " + a.x0 + ") (<= " + add(a.y1, s) + " " + b.y0 + ") (<= " + add(b.y1, s) + " " + a.y0 + "))";
  };
  for (int i = 0; i < N; ++i) {
    as("(>= " + pad[i].x0 + " " + S(R::poly_2_spacing / 2) + ")", "half of poly.2 to the cell side");
    as("(<= " + add(pad[i].x1, R::poly_2_spacing / 2) + " " + WCELL + ")", "half of poly.2 to the cell side");
    for (int j = i + 1; j < N; ++j) {
      std::string same = "false";
      for (const auto& [v, b] : ps_partner[i])
        if (b == j) same = v;
      const std::string g = "(or " + same + " ";
      as(g + sep(line[i], line[j], R::poly_2_spacing) + ")", "poly.2");
      as(g + sep(line[i], pad[j], R::poly_2_spacing) + ")", "poly.2");
      as(g + sep(pad[i], line[j], R::poly_2_spacing) + ")", "poly.2");
      as(g + sep(pad[i], pad[j], R::poly_2_spacing) + ")", "poly.2");
    }
  }

  // ---- nets, trunks and terminals
  // Terminals: contact sides (i, k) and gate contacts. A signal net with two or more possible
  // terminals gets a trunk.
  std::map<std::string, int> term_count;
  for (const auto& f : p.fingers) {
    for (const auto& n : {f.s, f.d}) term_count[n] += 1;
    term_count[f.g] += 1;
  }
  std::set<std::string> trunk_nets;
  for (const auto& [n, c] : term_count)
    if (!p.is_supply(n) && c >= 2) trunk_nets.insert(n);
  auto ftr = [](const std::string& n) { return "t_" + n; };
  for (const auto& n : trunk_nets) {
    decl(ftr(n), "Int");
    decl("lo_" + n, "Int");
    decl("hi_" + n, "Int");
    as("(and (>= " + ftr(n) + " " + S(T::first_signal_track) + ") (<= " + ftr(n) + " " + S(T::last_signal_track) + "))");
    const Coord least = (R::m1_6_area + R::m1_1_width - 1) / R::m1_1_width;
    as("(>= (- hi_" + n + " lo_" + n + ") " + S(least) + ")", "m1.6: trunk area");
  }
  auto trunk_of = [&](const std::string& a, const std::string& b, const std::string& fl) {
    // track of the net on a side: (ite fl b a) among trunk nets
    auto t = [&](const std::string& n) { return trunk_nets.count(n) ? ftr(n) : std::string("0"); };
    return "(ite " + fl + " " + t(b) + " " + t(a) + ")";
  };

  std::vector<Box> li, m1;
  struct Via { std::string guard, x, y; };
  std::vector<Via> vias;
  const std::string GND = net("VGND"), PWR = net("VPWR");
  auto cx = [&](int i, int k) { return add(fx(i), (k == 0 ? -1 : 1) * (half(i) + cont_off_extra)); };
  auto fvt = [](int i, int k) { return "vt" + std::to_string(i) + "_" + std::to_string(k); };
  auto boxvar = [&](const std::string& pre, Box b) {
    // declares the edges as variables for a compact formula
    for (auto* e : {&b.x0, &b.x1, &b.y0, &b.y1}) {
      static const char* nm[] = {"x0", "x1", "y0", "y1"};
      const int idx = static_cast<int>(e - &b.x0);
      const std::string v = pre + "_" + nm[idx];
      decl(v, "Int");
      as("(= " + v + " " + *e + ")");
      *e = v;
    }
    return b;
  };
  for (int i = 0; i < N; ++i) {
    const auto& f = p.fingers[i];
    const auto base = strip_base(f.row, st[i]);
    for (int k = 0; k < 2; ++k) {
      const std::string sidenet = k == 0 ? lnet(i) : rnet(i);
      const std::string a = f.s, b = f.d;  // side net = k==0 ? (fl ? d : s) : (fl ? s : d)
      const std::string na = k == 0 ? a : b, nb = k == 0 ? b : a;  // (ite fl nb na)
      for (const auto& n : {na, nb}) {
        if (f.row == 'n' && n == "VPWR") throw CellgenError(f.device + ": nfet diffusion on VPWR is not drawn");
        if (f.row == 'p' && n == "VGND") throw CellgenError(f.device + ": pfet diffusion on VGND is not drawn");
      }
      const std::string yv = ytrack(fvt(i, k));
      const std::string supply_here = f.row == 'n' ? GND : PWR;
      const std::string is_sup = "(= " + sidenet + " " + supply_here + ")";
      {
        // The via sits at the trunk (li1 all the way) or on the stack's track nearest the trunk
        // (met1 drop all the way); a supply side has no via.
        const int lo_t = f.row == 'n' ? 1 : 10 - st[i].count + 1, hi_t = f.row == 'n' ? st[i].count : 10;
        const std::string tt = trunk_of(na, nb, ffl(i));
        const std::string near = "(ite (< " + tt + " " + S(lo_t) + ") " + S(lo_t) + " (ite (> " + tt + " " + S(hi_t) +
                                 ") " + S(hi_t) + " " + tt + "))";
        as("(ite " + is_sup + " (= " + fvt(i, k) + " " + S(lo_t) + ") (or (= " + fvt(i, k) + " " + tt + ") (= " +
           fvt(i, k) + " " + near + ")))");
      }
      Box s;
      s.net = sidenet;
      s.guard = "true";
      s.tag = "c" + std::to_string(i) + "_" + std::to_string(k);
      s.x0 = add(cx(i, k), -li_half);
      s.x1 = add(cx(i, k), li_half);
      if (f.row == 'n') {
        s.y0 = "(ite " + is_sup + " " + S(-li_half) + " " + mn(S(base.first), add(yv, -li_half)) + ")";
        s.y1 = "(ite " + is_sup + " " + S(base.second) + " " + mx(S(base.second), add(yv, li_half)) + ")";
      } else {
        s.y0 = "(ite " + is_sup + " " + S(base.first) + " " + mn(S(base.first), add(yv, -li_half)) + ")";
        s.y1 = "(ite " + is_sup + " " + S(T::cell_height + li_half) + " " + mx(S(base.second), add(yv, li_half)) + ")";
      }
      li.push_back(boxvar("lc" + std::to_string(i) + "_" + std::to_string(k), s));
      // met1: via pad and drop to the trunk, for a signal net
      const std::string tt = ytrack(trunk_of(na, nb, ffl(i)));
      Box d;
      d.net = sidenet;
      d.guard = "(not " + is_sup + ")";
      d.tag = s.tag;
      d.x0 = add(cx(i, k), -via_m1_x);
      d.x1 = add(cx(i, k), via_m1_x);
      d.y0 = add(mn(yv, tt), -via_m1_y);
      d.y1 = add(mx(yv, tt), via_m1_y);
      m1.push_back(boxvar("mc" + std::to_string(i) + "_" + std::to_string(k), d));
      vias.push_back({d.guard, cx(i, k), yv});
      for (const auto& n : {na, nb})
        if (trunk_nets.count(n))
          as("(=> (= " + sidenet + " " + net(n) + ") (and (<= lo_" + n + " " + add(cx(i, k), -via_m1_x) + ") (>= hi_" + n +
             " " + add(cx(i, k), via_m1_x) + ")))");
    }
  }
  // Pin access: the router lands an mcon on the pin's crossing; its met1 pad is kept clear of
  // other nets' met1 (m1.2) and its mcon of other mcons (ct.2). Nothing is drawn there.
  auto pin_access = [&](const std::string& pn, const std::string& xs, const std::string& y) {
    Box a;
    a.net = net(pn);
    a.guard = "true";
    a.tag = "access_" + pn;
    a.x0 = add(xs, -via_m1_x);
    a.x1 = add(xs, via_m1_x);
    a.y0 = add(y, -via_m1_y);
    a.y1 = add(y, via_m1_y);
    m1.push_back(a);
    vias.push_back({"true", xs, y});
  };
  // gate pads, their li1 runs and met1 drops or supply straps
  std::map<std::string, int> pin_pad;  // input pin net -> finger whose pad carries the pin
  for (int i = 0; i < N; ++i) {
    const auto& g = p.fingers[i].g;
    if (p.pins.count(g) && !pin_pad.count(g) && p.fingers[i].row == 'n') pin_pad[g] = i;
  }
  for (int i = 0; i < N; ++i) {
    const auto& g = p.fingers[i].g;
    if (p.pins.count(g) && !pin_pad.count(g)) pin_pad[g] = i;  // a pfet-only gate net
  }
  for (int i = 0; i < N; ++i) {
    const auto& f = p.fingers[i];
    const std::string is = std::to_string(i);
    decl("pa" + is, "Int");
    decl("pb" + is, "Int");
    const bool pinpad = pin_pad.count(f.g) && pin_pad[f.g] == i;
    if (pinpad) {
      as(has_c(i), "the pin's pad exists");
    } else {
      as("(and (= pa" + is + " 0) (= pb" + is + " 0))");
    }
    Box pd;
    pd.net = net(f.g);
    pd.guard = has_c(i);
    pd.tag = "g" + is;
    pd.x0 = "(- " + add(xp(i), -pad_li_x) + " pa" + is + ")";
    pd.x1 = "(+ " + add(xp(i), pad_li_x) + " pb" + is + ")";
    pd.y0 = add(yp(i), -li_half);
    pd.y1 = add(yp(i), li_half);
    li.push_back(boxvar("lp" + is, pd));
    if (pinpad) {
      decl("ip_" + f.g, "Int");
      const std::string xs = "(+ " + S(T::column_x(0)) + " (* " + S(W_SITE) + " ip_" + f.g + "))";
      as("(and (>= ip_" + f.g + " 0) (< ip_" + f.g + " S))");
      // the pad widens just enough to cover the crossing
      const std::string l0 = add(xp(i), -pad_li_x), l1 = add(xp(i), pad_li_x);
      as("(= pa" + is + " (ite (< " + add(xs, -li_half) + " " + l0 + ") (- " + l0 + " " + add(xs, -li_half) + ") 0))",
         "pin covers a track crossing");
      as("(= pb" + is + " (ite (> " + add(xs, li_half) + " " + l1 + ") (- " + add(xs, li_half) + " " + l1 + ") 0))",
         "pin covers a track crossing");
      pin_access(f.g, xs, yp(i));
    }
    if (p.is_supply(f.g)) {
      // tie to the rail: li1 column (gs true) or met1 strap (gs false)
      decl("gs" + is, "Bool");
      const bool low = f.g == "VGND";
      Box c;
      c.net = net(f.g);
      c.guard = "(and " + has_c(i) + " gs" + is + ")";
      c.tag = pd.tag;
      c.x0 = add(xp(i), -li_half);
      c.x1 = add(xp(i), li_half);
      c.y0 = low ? S(-li_half) : add(yp(i), -li_half);
      c.y1 = low ? add(yp(i), li_half) : S(T::cell_height + li_half);
      li.push_back(boxvar("lg" + is, c));
      Box m;
      m.net = c.net;
      m.guard = "(and " + has_c(i) + " (not gs" + is + "))";
      m.tag = pd.tag;
      m.x0 = add(xp(i), -via_m1_x);
      m.x1 = add(xp(i), via_m1_x);
      m.y0 = low ? S(-T::rail_width / 2) : add(yp(i), -via_m1_y);
      m.y1 = low ? add(yp(i), via_m1_y) : S(T::cell_height + T::rail_width / 2);
      m1.push_back(boxvar("mg" + is, m));
      vias.push_back({m.guard, xp(i), yp(i)});
    } else if (trunk_nets.count(f.g)) {
      decl("vg" + is, "Int");
      as("(or (= vg" + is + " " + ftr(f.g) + ") (= vg" + is + " " + flv(i) + "))", "the via at the trunk or on the pad");
      const std::string yv = ytrack("vg" + is);
      Box c;
      c.net = net(f.g);
      c.guard = has_c(i);
      c.tag = pd.tag;
      c.x0 = add(xp(i), -li_half);
      c.x1 = add(xp(i), li_half);
      c.y0 = add(mn(yp(i), yv), -li_half);
      c.y1 = add(mx(yp(i), yv), li_half);
      li.push_back(boxvar("lg" + is, c));
      const std::string tt = ytrack(ftr(f.g));
      Box m;
      m.net = c.net;
      m.guard = has_c(i);
      m.tag = pd.tag;
      m.x0 = add(xp(i), -via_m1_x);
      m.x1 = add(xp(i), via_m1_x);
      m.y0 = add(mn(yv, tt), -via_m1_y);
      m.y1 = add(mx(yv, tt), via_m1_y);
      m1.push_back(boxvar("mg" + is, m));
      vias.push_back({m.guard, xp(i), yv});
      as("(=> " + has_c(i) + " (and (<= lo_" + f.g + " " + add(xp(i), -via_m1_x) + ") (>= hi_" + f.g + " " +
         add(xp(i), via_m1_x) + ")))");
    }
  }
  // output pins without a gate in the cell: a li1 stub from one contact to a site centre
  for (const auto& [pn, dir] : p.pins) {
    if (pin_pad.count(pn)) continue;
    std::vector<std::pair<std::string, std::string>> cands;  // (selector, x expr)
    std::vector<std::string> sels;
    decl("pt_" + pn, "Int");
    decl("ip_" + pn, "Int");
    as("(and (>= pt_" + pn + " 1) (<= pt_" + pn + " 10) (>= ip_" + pn + " 0) (< ip_" + pn + " S))");
    std::string xsel = "0";
    for (int i = 0; i < N; ++i)
      for (int k = 0; k < 2; ++k) {
        const auto& f = p.fingers[i];
        if (f.s != pn && f.d != pn) continue;
        const std::string sel = "sel_" + pn + "_" + std::to_string(i) + "_" + std::to_string(k);
        decl(sel, "Bool");
        sels.push_back(sel);
        const std::string sidenet = k == 0 ? lnet(i) : rnet(i);
        const std::string pre = "lc" + std::to_string(i) + "_" + std::to_string(k);
        const std::string ypt = ytrack("pt_" + pn);
        as("(=> " + sel + " (and (= " + sidenet + " " + net(pn) + ") (<= " + pre + "_y0 " + add(ypt, -li_half) + ") (>= " +
           pre + "_y1 " + add(ypt, li_half) + ")))");
        xsel = "(ite " + sel + " " + cx(i, k) + " " + xsel + ")";
      }
    if (sels.empty()) throw CellgenError("pin " + pn + " touches no contact and no gate");
    std::string one = "(= (+ 0";
    for (const auto& s : sels) one += " (ite " + s + " 1 0)";
    as(one + ") 1)", "one contact carries the pin stub");
    const std::string xs = "(+ " + S(T::column_x(0)) + " (* " + S(W_SITE) + " ip_" + pn + "))";
    Box b;
    b.net = net(pn);
    b.guard = "true";
    b.tag = "pin_" + pn;
    b.x0 = add(mn(xsel, xs), -li_half);
    b.x1 = add(mx(xsel, xs), li_half);
    b.y0 = add(ytrack("pt_" + pn), -li_half);
    b.y1 = add(ytrack("pt_" + pn), li_half);
    li.push_back(boxvar("ls_" + pn, b));
    pin_access(pn, xs, ytrack("pt_" + pn));
  }
  // trunks
  for (const auto& n : trunk_nets) {
    Box b;
    b.net = net(n);
    b.guard = "true";
    b.tag = "trunk_" + n;
    b.x0 = "lo_" + n;
    b.x1 = "hi_" + n;
    b.y0 = add(ytrack(ftr(n)), -wire_half);
    b.y1 = add(ytrack(ftr(n)), wire_half);
    m1.push_back(b);
  }

  // ---- spacing of li1 and met1 shapes
  // Two shapes of one layer: apart by the spacing, or, on the same net, touching (one shape).
  auto space = [&](const std::vector<Box>& v, Coord s, Coord side, const std::string& rule) {
    for (size_t a = 0; a < v.size(); ++a) {
      as("(or (not " + v[a].guard + ") (and (>= " + v[a].x0 + " " + S(side) + ") (<= " + add(v[a].x1, side) + " " + WCELL + ")))",
         "half of " + rule + " to the cell side");
      for (size_t b = a + 1; b < v.size(); ++b) {
        if (v[a].tag == v[b].tag) continue;
        const std::string touch = "(and (= " + v[a].net + " " + v[b].net + ") (<= " + v[a].x0 + " " + v[b].x1 + ") (<= " +
                                  v[b].x0 + " " + v[a].x1 + ") (<= " + v[a].y0 + " " + v[b].y1 + ") (<= " + v[b].y0 + " " +
                                  v[a].y1 + "))";
        as("(or " + touch + " (not " + v[a].guard + ") (not " + v[b].guard + ") (<= " +
               add(v[a].x1, s) + " " + v[b].x0 + ") (<= " + add(v[b].x1, s) + " " + v[a].x0 + ") (<= " + add(v[a].y1, s) +
               " " + v[b].y0 + ") (<= " + add(v[b].y1, s) + " " + v[a].y0 + "))",
           rule);
      }
    }
  };
  // mcons: the same place, or ct.2 apart.
  for (size_t a = 0; a < vias.size(); ++a)
    for (size_t b = a + 1; b < vias.size(); ++b) {
      const auto &u = vias[a], &w = vias[b];
      const Coord d = R::ct_1_size + R::ct_2_spacing;
      as("(or (not " + u.guard + ") (not " + w.guard + ") (and (= " + u.x + " " + w.x + ") (= " + u.y + " " + w.y +
             ")) (>= (- " + u.x + " " + w.x + ") " + S(d) + ") (>= (- " + w.x + " " + u.x + ") " + S(d) + ") (>= (- " + u.y +
             " " + w.y + ") " + S(d) + ") (>= (- " + w.y + " " + u.y + ") " + S(d) + "))",
         "ct.2");
    }
  space(li, R::li_3_spacing, R::li_3_spacing / 2, "li.3");
  space(m1, R::m1_2_spacing, R::m1_2_spacing / 2, "m1.2 (and ct.2 through the enclosures)");

  o << "(check-sat)\n";
  return o.str();
}

}  // namespace vardo::cellgen
