#include <algorithm>
#include <functional>
#include <map>
#include <sstream>

#include "vardo/cellgen.hpp"
#include "vardo/slots.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen {

namespace R = vardo::rules;
namespace T = vardo::tmpl;
namespace SL = vardo::slots;

namespace {

// EXPRESSIONS
// SMT text with constant folding, so that a fixed placement leaves only routing choices.
const std::string kT = "true", kF = "false";

std::string S(long long v) { return v < 0 ? "(- " + std::to_string(-v) + ")" : std::to_string(v); }
std::string B(bool b) { return b ? kT : kF; }

bool is_int(const std::string& e, long long* v) {
  if (e.empty()) return false;
  if (e.rfind("(- ", 0) == 0 && e.back() == ')') {
    const std::string in = e.substr(3, e.size() - 4);
    if (in.empty() || in.find_first_not_of("0123456789") != std::string::npos) return false;
    *v = -std::stoll(in);
    return true;
  }
  if (e.find_first_not_of("0123456789") != std::string::npos) return false;
  *v = std::stoll(e);
  return true;
}

std::string And(const std::vector<std::string>& xs) {
  std::vector<std::string> k;
  for (const auto& x : xs) {
    if (x == kF) return kF;
    if (x != kT) k.push_back(x);
  }
  if (k.empty()) return kT;
  if (k.size() == 1) return k[0];
  std::string s = "(and";
  for (const auto& x : k) s += " " + x;
  return s + ")";
}
std::string Or(const std::vector<std::string>& xs) {
  std::vector<std::string> k;
  for (const auto& x : xs) {
    if (x == kT) return kT;
    if (x != kF) k.push_back(x);
  }
  if (k.empty()) return kF;
  if (k.size() == 1) return k[0];
  std::string s = "(or";
  for (const auto& x : k) s += " " + x;
  return s + ")";
}
std::string Not(const std::string& x) {
  if (x == kT) return kF;
  if (x == kF) return kT;
  return "(not " + x + ")";
}
std::string Imp(const std::string& a, const std::string& b) {
  if (a == kF || b == kT) return kT;
  if (a == kT) return b;
  if (b == kF) return Not(a);
  return "(=> " + a + " " + b + ")";
}
std::string Ite(const std::string& c, const std::string& a, const std::string& b) {
  if (c == kT || a == b) return a;
  if (c == kF) return b;
  return "(ite " + c + " " + a + " " + b + ")";
}
std::string Cmp(const char* op, const std::string& a, const std::string& b) {
  long long x, y;
  if (is_int(a, &x) && is_int(b, &y)) {
    const std::string o = op;
    if (o == "=") return B(x == y);
    if (o == "<=") return B(x <= y);
    if (o == "<") return B(x < y);
    if (o == ">=") return B(x >= y);
    return B(x > y);
  }
  if (a == b) {
    const std::string o = op;
    return B(o == "=" || o == "<=" || o == ">=");
  }
  return std::string("(") + op + " " + a + " " + b + ")";
}
std::string Eq(const std::string& a, const std::string& b) { return Cmp("=", a, b); }
std::string Le(const std::string& a, const std::string& b) { return Cmp("<=", a, b); }
std::string Lt(const std::string& a, const std::string& b) { return Cmp("<", a, b); }
std::string Add(const std::vector<std::string>& xs) {
  long long c = 0;
  std::vector<std::string> k;
  for (const auto& x : xs) {
    long long v;
    if (is_int(x, &v)) c += v;
    else k.push_back(x);
  }
  if (c != 0 || k.empty()) k.push_back(S(c));
  if (k.size() == 1) return k[0];
  std::string s = "(+";
  for (const auto& x : k) s += " " + x;
  return s + ")";
}
std::string Neg(const std::string& a) {
  long long v;
  if (is_int(a, &v)) return S(-v);
  return "(- " + a + ")";
}
std::string Max(const std::string& a, const std::string& b) { return Ite(Le(a, b), b, a); }

// MODEL
// Each net has at most one li1 trunk on a track and one met1 trunk on track 1 or 10; a terminal
// reaches a trunk along its own line. li1 cannot cross li1, so this is what limits routing, not
// the track count.
struct Builder {
  const Problem& p;
  const ModelOptions& o;
  std::ostringstream out;
  bool fixed = false;
  int N = 0, K = 0, L = 0;  // fingers, columns, lines
  std::vector<std::vector<int>> rows;  // finger ids of each row
  std::vector<Stack> st;
  std::vector<bool> series_ok;  // per net
  int gnd = 0, pwr = 0;

  Builder(const Problem& prob, const ModelOptions& opts) : p(prob), o(opts) {}

  void decl(const std::string& name, const char* sort) { out << "(declare-fun " << name << " () " << sort << ")\n"; }
  void as(const std::string& e, const std::string& why = "") {
    if (e == kT) return;
    out << "(assert " << e << ")";
    if (!why.empty()) out << " ; " << why;
    out << "\n";
  }
  std::string def_int(const std::string& name, const std::string& e) {
    long long v;
    if (is_int(e, &v)) return e;
    decl(name, "Int");
    as("(= " + name + " " + e + ")");
    return name;
  }
  std::string def_bool(const std::string& name, const std::string& e) {
    if (e == kT || e == kF) return e;
    decl(name, "Bool");
    as("(= " + name + " " + e + ")");
    return name;
  }
  static std::string id(const std::string& a, int i) { return a + std::to_string(i); }
  static std::string id(const std::string& a, int i, int j) { return a + std::to_string(i) + "_" + std::to_string(j); }

  // PLACEMENT
  std::vector<std::vector<std::string>> at;   // at[f][k]
  std::vector<std::string> fl;
  std::vector<std::array<std::string, 2>> P;  // present
  std::vector<std::string> used;
  std::vector<std::array<std::string, 2>> LN, RN, GN, WD, CN, H;
  std::vector<std::string> h;
  std::vector<std::array<std::string, 2>> sh, un;  // per junction
  std::vector<std::array<std::string, 2>> cL, cR, req;

  int side_net(int f, bool right, bool flip) const { return p.net_id(cellgen::side_net(p.fingers[f], right, flip)); }

  // Row attribute of column k: the value of the finger there, -1 if none.
  std::string attr(int r, int k, const std::string& name, const std::function<std::string(int)>& val) {
    std::string e = "(- 1)";
    for (auto it = rows[r].rbegin(); it != rows[r].rend(); ++it) e = Ite(at[*it][k], val(*it), e);
    return def_int(name, e);
  }

  void placement() {
    for (int f = 0; f < N; ++f) {
      at.emplace_back();
      if (fixed && o.free_p_columns && p.fingers[f].row == 'p') {
        // the p row settles over the fixed n row while routing
        decl(id("col", f), "Int");
        as(And({Le("0", id("col", f)), Lt(id("col", f), S(K))}));
        for (int k = 0; k < K; ++k) at[f].push_back("(= " + id("col", f) + " " + S(k) + ")");
        decl(id("fl", f), "Bool");
        fl.push_back(id("fl", f));
      } else if (fixed) {
        for (int k = 0; k < K; ++k) at[f].push_back(B(o.fixed->column[f] == k));
        if (o.free_flips) {
          decl(id("fl", f), "Bool");
          fl.push_back(id("fl", f));
        } else {
          fl.push_back(B(o.fixed->flip[f]));
        }
      } else {
        decl(id("col", f), "Int");
        decl(id("fl", f), "Bool");
        as(And({Le("0", id("col", f)), Lt(id("col", f), S(K))}));
        for (int k = 0; k < K; ++k) at[f].push_back("(= " + id("col", f) + " " + S(k) + ")");
        fl.push_back(id("fl", f));
      }
    }
    for (int r = 0; r < 2; ++r)
      if ((!fixed || (o.free_p_columns && r == 1)) && rows[r].size() > 1) {
        std::string d = "(distinct";
        for (int f : rows[r]) d += " " + id("col", f);
        as(d + ")", "one finger a row in a column");
      }
    if (!fixed)
      for (size_t g = 1; g < p.groups.size(); ++g)
        for (int a : p.groups[g - 1])
          for (int b : p.groups[g])
            as("(< " + id("col", a) + " " + id("col", b) + ")", "placement groups left to right");
    if (!fixed)
      for (const auto& run : p.symmetric_runs)
        for (size_t k = 1; k < run.size(); ++k)
          as("(< " + id("col", run[k - 1]) + " " + id("col", run[k]) + ")", "symmetry breaking: interchangeable inputs");

    P.resize(K);
    used.resize(K);
    LN.resize(K);
    RN.resize(K);
    GN.resize(K);
    WD.resize(K);
    CN.resize(K);
    H.resize(K);
    h.resize(K);
    for (int k = 0; k < K; ++k) {
      for (int r = 0; r < 2; ++r) {
        std::vector<std::string> any;
        for (int f : rows[r]) any.push_back(at[f][k]);
        P[k][r] = def_bool(id("pr", r, k), Or(any));
        LN[k][r] = attr(r, k, id("ln", r, k), [&](int f) {
          return Ite(fl[f], S(side_net(f, false, true)), S(side_net(f, false, false)));
        });
        RN[k][r] = attr(r, k, id("rn", r, k), [&](int f) {
          return Ite(fl[f], S(side_net(f, true, true)), S(side_net(f, true, false)));
        });
        GN[k][r] = attr(r, k, id("gn", r, k), [&](int f) { return S(p.net_id(p.fingers[f].g)); });
        WD[k][r] = attr(r, k, id("wd", r, k), [&](int f) { return S(p.fingers[f].w); });
        CN[k][r] = attr(r, k, id("cn", r, k), [&](int f) { return S(st[f].count); });
        H[k][r] = attr(r, k, id("hh", r, k), [&](int f) { return S(p.fingers[f].l / 2); });
      }
      used[k] = def_bool(id("used", k), Or({P[k][0], P[k][1]}));
      h[k] = def_int(id("h", k), Max(Max(H[k][0], H[k][1]), "0"));
    }
    as(used[0]);
    for (int k = 1; k < K; ++k) as(Imp(used[k], used[k - 1]), "columns in use come first");
    if (fixed)
      for (int k = 0; k < K; ++k) as(used[k], "every column of the placement in use");

    // junctions
    sh.resize(K + 1);
    un.resize(K + 1);
    cL.resize(K + 1);
    cR.resize(K + 1);
    req.resize(K + 1);
    for (int j = 0; j <= K; ++j)
      for (int r = 0; r < 2; ++r) {
        const std::string Pl = j > 0 ? P[j - 1][r] : kF, Pr = j < K ? P[j][r] : kF;
        if (j == 0 || j == K) {
          sh[j][r] = un[j][r] = kF;
        } else if (fixed && !o.free_flips) {
          sh[j][r] = B(j < static_cast<int>(o.fixed->shared.size()) && o.fixed->shared[j][r]);
          un[j][r] = B(j < static_cast<int>(o.fixed->uncontacted.size()) && o.fixed->uncontacted[j][r]);
        } else {
          sh[j][r] = id("sh", r, j);
          un[j][r] = id("un", r, j);
          decl(sh[j][r], "Bool");
          decl(un[j][r], "Bool");
        }
        if (j > 0 && j < K) {
          as(Imp(sh[j][r], And({Pl, Pr, Eq(RN[j - 1][r], LN[j][r]), Eq(WD[j - 1][r], WD[j][r])})),
             "shared diffusion: one net, one W");
          std::vector<std::string> ok;
          for (size_t n = 0; n < p.nets.size(); ++n)
            if (series_ok[n]) ok.push_back(Eq(RN[j - 1][r], S(static_cast<long long>(n))));
          as(Imp(un[j][r], And({sh[j][r], Or(ok)})), "no contact only on a node of two series devices");
        }
        cL[j][r] = def_bool(id("cl", r, j), And({Pl, Not(un[j][r])}));
        cR[j][r] = def_bool(id("cr", r, j), And({Pr, Not(sh[j][r])}));
        req[j][r] = Ite(And({Pl, Pr}), Ite(sh[j][r], Ite(un[j][r], S(SL::gap_series), S(SL::gap_contact)), S(SL::gap_break)),
                        Ite(Or({Pl, Pr}), S(SL::gap_contact), "0"));
      }
    if (fixed) return;
    if (o.stage == Stage::placement && o.search_order) {
      // Search order, not a rule: short net spans first, because long ones block li1 in the band.
      std::vector<std::string> total;
      for (size_t n = 0; n < p.nets.size(); ++n) {
        if (p.is_supply(p.nets[n])) continue;
        std::vector<int> touch;
        for (int f = 0; f < N; ++f) {
          const auto& g = p.fingers[f];
          if (g.s == p.nets[n] || g.d == p.nets[n] || g.g == p.nets[n]) touch.push_back(f);
        }
        if (touch.size() < 2) continue;
        const std::string a = id("sa", static_cast<int>(n)), b = id("sb", static_cast<int>(n));
        decl(a, "Int");
        decl(b, "Int");
        for (int f : touch) as(And({Le(a, id("col", f)), Le(id("col", f), b)}));
        total.push_back("(- " + b + " " + a + ")");
      }
      if (!total.empty() && o.span_bound >= 0) as(Le(Add(total), S(o.span_bound)), "search order: total net span");
      if (o.break_bound >= 0) {
        std::vector<std::string> breaks;
        for (int j = 1; j < K; ++j)
          for (int r = 0; r < 2; ++r) breaks.push_back(Ite(And({P[j - 1][r], P[j][r], Not(sh[j][r])}), "1", "0"));
        as(Le(Add(breaks), S(o.break_bound)), "search order: diffusion breaks");
      }
      for (const auto& run : p.symmetric_runs)
        for (size_t k = 1; k < run.size(); ++k)
          as(Eq(id("col", run[k]), Add({id("col", run[k - 1]), "1"})), "search order: interchangeable inputs side by side");
      for (int j = 1; j < K; ++j)
        for (int r = 0; r < 2; ++r)
          as(Imp(And({P[j - 1][r], P[j][r], Eq(RN[j - 1][r], LN[j][r]), Eq(WD[j - 1][r], WD[j][r])}), sh[j][r]),
             "search order: share diffusion wherever it can be shared");
      // a net on both rows of one contact line walls off the band: only at a break or a cell end
      for (int j = 1; j < K; ++j) {
        std::array<std::string, 2> net;
        for (int r = 0; r < 2; ++r) net[r] = Ite(cL[j][r], RN[j - 1][r], Ite(cR[j][r], LN[j][r], "(- 1)"));
        const std::string wall = And({Eq(net[0], net[1]), Le("0", net[0]), Not(Eq(net[0], S(gnd))), Not(Eq(net[0], S(pwr)))});
        const std::string open = Or({Not(used[j]), And({P[j - 1][0], P[j][0], Not(sh[j][0])}), And({P[j - 1][1], P[j][1], Not(sh[j][1])})});
        as(Imp(wall, open), "search order: a wall of li1 only beside a break or a cell end");
      }
      // a gate tied to a supply sits beside a contact of that supply in the other row
      for (int k = 0; k < K; ++k)
        for (int r = 0; r < 2; ++r) {
          const int other = 1 - r;
          const std::string sup = S(r == 1 ? gnd : pwr);
          const std::string tied = Eq(GN[k][r], sup);
          if (tied == kF) continue;
          as(Imp(And({P[k][r], tied}), Or({Not(P[k][other]), Eq(LN[k][other], sup), Eq(RN[k][other], sup)})),
             "search order: a tied gate beside its supply's contact");
        }
    }
    for (const auto& q : o.refused) {
      std::vector<std::string> same;
      for (int f = 0; f < N; ++f) same.push_back(at[f][q.column[f]]);
      as(Not(And(same)), "search order: columns that did not route in any flip");
    }
  }

  // X
  std::vector<std::string> x, d, en, xl, xr, xline, live;
  std::string W;

  void geometry() {
    W = S(T::site_width * o.sites);
    x.resize(K);
    d.assign(K + 1, "0");
    en.assign(K + 1, kF);
    for (int k = 0; k < K; ++k) {
      x[k] = id("x", k);
      decl(x[k], "Int");
    }
    as(Le(Add({h[0], S(SL::side)}), x[0]), "licon.11 licon.1 licon.5a, half of difftap.3 to the cell side");
    for (int j = 1; j < K; ++j) {
      d[j] = id("d", j);
      decl(d[j], "Int");
      as(Imp(used[j], And({Eq(x[j], Add({x[j - 1], h[j - 1], d[j], h[j]})), Le(S(SL::gap_series), d[j]), Le(req[j][0], d[j]),
                           Le(req[j][1], d[j]), Or({Eq(d[j], S(SL::gap_series)), Le(S(SL::gap_contact), d[j])})})),
         "slot widths: poly.2 (series), licon.11 licon.1 licon.11 (shared), licon.5a difftap.3 (break)");
      as(Imp(Not(used[j]), And({Eq(x[j], x[j - 1]), Eq(d[j], "0")})));
      en[j] = def_bool(id("en", j), And({used[j], Le(S(SL::gap_break), d[j])}));
    }
    for (int k = 0; k < K; ++k) {
      const std::string last = k + 1 < K ? And({used[k], Not(used[k + 1])}) : used[k];
      as(Imp(last, Le(Add({x[k], h[k], S(SL::side)}), W)), "half of difftap.3 to the cell side; the width bound");
    }
    // lines: JL_j = 3j, JR_j = 3j+1, G_k = 3k+2
    L = 3 * K + 2;
    xl.resize(K + 1);
    xr.resize(K + 1);
    for (int j = 0; j <= K; ++j) {
      if (j == 0) {
        xr[0] = def_int("xr0", Add({x[0], Neg(h[0]), S(-SL::contact_off)}));
        xl[0] = xr[0];
        continue;
      }
      const std::string left = Add({x[j - 1], h[j - 1]});
      if (j == K) {
        xl[j] = def_int(id("xl", j), Add({left, S(SL::contact_off)}));
      } else {
        xl[j] = def_int(id("xl", j), Add({left, Ite(Eq(d[j], S(SL::gap_series)), S(SL::gap_series / 2), S(SL::contact_off))}));
      }
      xr[j] = j == K ? xl[j] : def_int(id("xr", j), Ite(en[j], Add({x[j], Neg(h[j]), S(-SL::contact_off)}), xl[j]));
    }
    // difftap.3 across columns a row leaves empty; the next diffusion starts 25 left of its contact
    for (int r = 0; r < 2; ++r)
      for (int k = 0; k < K; ++k)
        for (int k2 = k + 2; k2 < K; ++k2) {
          std::vector<std::string> c = {P[k][r], P[k2][r]};
          for (int m = k + 1; m < k2; ++m) c.push_back(Not(P[m][r]));
          const Coord after = SL::diff_end + R::difftap_3_spacing + (SL::diff_end - SL::contact_off);
          as(Imp(And(c), Le(Add({x[k], h[k], S(after)}), xr[k2])), "difftap.3");
        }
    xline.resize(L);
    live.resize(L);
    for (int j = 0; j <= K; ++j) {
      xline[3 * j] = xl[j];
      xline[3 * j + 1] = xr[j];
      const std::string lv = j == 0 ? kT : (j == K ? used[K - 1] : Or({used[j - 1], used[j]}));
      live[3 * j] = live[3 * j + 1] = lv;
      if (j < K) {
        xline[3 * j + 2] = x[j];
        live[3 * j + 2] = used[j];
      }
    }
  }

  // PADS
  std::vector<std::array<std::string, 2>> pad, pt, jg;
  std::vector<std::string> shp;

  void pads() {
    pad.resize(K);
    pt.resize(K);
    jg.resize(K);
    shp.resize(K);
    for (int k = 0; k < K; ++k) {
      shp[k] = def_bool(id("sp", k), And({P[k][0], P[k][1], Eq(GN[k][0], GN[k][1])}));
      pad[k][0] = P[k][0];
      pad[k][1] = def_bool(id("pp", k), And({P[k][1], Not(shp[k])}));
      for (int r = 0; r < 2; ++r) {
        pt[k][r] = id("pt", r, k);
        decl(pt[k][r], "Int");
        as(And({Le(S(SL::pad_lo), pt[k][r]), Le(pt[k][r], S(SL::pad_hi))}));
        jg[k][r] = id("jg", r, k);
        decl(jg[k][r], "Int");
        as(And({Le("(- 1)", jg[k][r]), Le(jg[k][r], "1")}));
        // A pad leaves its gate only towards a cell side or into a break, where no poly line is near.
        const std::string left_free = k == 0 ? kT : en[k];
        const std::string right_free = k + 1 == K ? kT : Or({Not(used[k + 1]), en[k + 1]});
        as(Imp(Eq(jg[k][r], "(- 1)"), left_free), "poly jog: poly.2 to the next gate");
        as(Imp(Eq(jg[k][r], "1"), right_free), "poly jog: poly.2 to the next gate");
        const Coord npc = R::licon_1_size / 2 + R::npc_5_encl_licon + R::npc_2_spacing / 2;
        if (k == 0) as(Imp(And({pad[k][r], Eq(jg[k][r], "(- 1)")}), Le(S(npc), xr[0])), "npc.5 and half of npc.2 to the cell side");
        as(Imp(And({pad[k][r], Eq(jg[k][r], "1")}), Le(Add({xl[k + 1], S(npc)}), W)), "npc.5 and half of npc.2 to the cell side");
      }
      as(Imp(And({pad[k][0], pad[k][1]}), Le(Add({pt[k][0], "2"}), pt[k][1])), "poly.2 between the pads of one column");
      // diffusion of this column and its neighbours
      for (int r = 0; r < 2; ++r)
        for (int k2 = std::max(0, k - 1); k2 <= std::min(K - 1, k + 1); ++k2)
          for (int f = 0; f < N; ++f) {
            const auto& q = p.fingers[f];
            // polycont centre y = track_y(t); its edge keeps licon.14 (n) or licon.9 + psdm.5a (p)
            if (q.row == 'n') {
              const Coord need = st[f].dhi + R::licon_14_poly_licon_to_diff + R::licon_1_size / 2;
              int tmin = 0;
              while (T::track_y(tmin) < need) ++tmin;
              as(Imp(And({pad[k][r], at[f][k2]}), Le(S(tmin), pt[k][r])), "licon.14");
            } else {
              const Coord need = st[f].dlo - R::licon_9_poly_licon_to_pdiff - R::licon_1_size / 2;
              int tmax = T::kTracks;
              while (T::track_y(tmax) > need) --tmax;
              as(Imp(And({pad[k][r], at[f][k2]}), Le(pt[k][r], S(tmax))), "licon.9 + psdm.5a");
            }
          }
      as(Imp(used[k], And({Le(S(R::licon_1_size / 2 + R::npc_5_encl_licon + R::npc_2_spacing / 2), x[k]),
                           Le(Add({x[k], S(R::licon_1_size / 2 + R::npc_5_encl_licon + R::npc_2_spacing / 2)}), W)})),
         "npc.5 and half of npc.2 to the cell side");
    }
    // neighbouring columns
    for (int j = 1; j < K; ++j) {
      const int a = j - 1, b = j;
      const std::string near = And({used[b], Lt(Add({d[j], h[a], h[b]}), S(2 * SL::pad_poly_x + R::poly_2_spacing))});
      for (int r = 0; r < 2; ++r)
        for (int r2 = 0; r2 < 2; ++r2) {
          const std::string both = And({near, pad[a][r], pad[b][r2]});
          as(Imp(both, Or({Le(Add({pt[a][r], "2"}), pt[b][r2]), Le(Add({pt[b][r2], "2"}), pt[a][r])})),
             "poly.2 and npc.2 between pads of neighbouring gates");
        }
      for (int r = 0; r < 2; ++r)
        for (int r2 = 0; r2 < 2; ++r2)
          as(Imp(And({pad[a][r], pad[b][r2], Eq(jg[a][r], "1"), Eq(jg[b][r2], "(- 1)")}),
                 Or({Le(Add({pt[a][r], "2"}), pt[b][r2]), Le(Add({pt[b][r2], "2"}), pt[a][r])})),
             "npc.2 between two pads jogged into one break");
      // two pads on one track keep li.3 (their li1 runs 0.08 past the polycont)
      const std::string li_near = And({used[b], Lt(Add({d[j], h[a], h[b]}), S(2 * SL::pad_li_x + R::li_3_spacing))});
      for (int r = 0; r < 2; ++r)
        for (int r2 = 0; r2 < 2; ++r2)
          as(Imp(And({li_near, pad[a][r], pad[b][r2]}), Not(Eq(pt[a][r], pt[b][r2]))), "li.3 between pads of neighbouring gates");
      // series slot: a pad keeps poly.2 from the next gate's poly line
      const std::string tight = And({used[b], Eq(d[j], S(SL::gap_series))});
      as(Imp(tight, And({Not(shp[a]), Not(shp[b])})), "poly.2: no poly line through the band beside a series slot");
      for (int side = 0; side < 2; ++side) {
        const int k = side ? b : a, m = side ? a : b;
        for (int r = 0; r < 2; ++r) {
          as(Imp(And({tight, pad[k][r], P[m][0]}), Le(Add({pt[m][0], "2"}), pt[k][r])), "poly.2 pad to the next n gate's poly");
          as(Imp(And({tight, pad[k][r], pad[m][1]}), Le(Add({pt[k][r], "2"}), pt[m][1])), "poly.2 pad to the next p gate's poly");
        }
      }
    }
  }

  // ROUTING
  struct Contrib {
    std::string cond, net;
  };
  std::vector<std::vector<std::vector<Contrib>>> li, m1;  // [line][track]
  std::vector<std::vector<std::vector<std::string>>> mcon;  // [line][track]: conditions
  std::vector<std::string> ul, um, tr, lo, hi, ex;
  std::vector<bool> routed;
  std::string lastline, xend;

  void add_li(int l, int t, const std::string& c, const std::string& n) {
    if (c != kF && t >= 1 && t <= 10) li[l][t].push_back({c, n});
  }
  static std::string between(const std::string& v, const std::string& a, const std::string& b) {
    return Or({And({Le(a, v), Le(v, b)}), And({Le(b, v), Le(v, a)})});
  }

  struct Term {
    std::string cond;
    int line;
    int row;         // 0 n stack, 1 p stack, 2 pad
    std::string cnt;  // stack count, or pad track
  };
  std::vector<std::vector<Term>> terms;  // per net

  void routing() {
    const int nets = static_cast<int>(p.nets.size());
    li.assign(L, std::vector<std::vector<Contrib>>(11));
    m1.assign(L, std::vector<std::vector<Contrib>>(11));
    mcon.assign(L, std::vector<std::vector<std::string>>(11));
    terms.assign(nets, {});
    routed.assign(nets, false);
    for (int n = 0; n < nets; ++n) routed[n] = !p.is_supply(p.nets[n]);
    for (int l = 0; l < L; ++l) {
      for (int t = 1; t <= 10; ++t) {
        decl(dr(l, t), "Bool");
        decl(nd(l, t), "Int");
      }
      for (int t : {SL::m1_low, SL::m1_high}) {
        decl(md(l, t), "Bool");
        decl(mn(l, t), "Int");
      }
    }

    // terminals and stacks
    for (int j = 0; j <= K; ++j)
      for (int r = 0; r < 2; ++r)
        for (int s = 0; s < 2; ++s) {
          const std::string c = s ? cR[j][r] : cL[j][r];
          if (c == kF) continue;
          const int k = s ? j : j - 1;
          const int l = 3 * j + s;
          const std::string net = s ? LN[k][r] : RN[k][r];
          const std::string cnt = CN[k][r];
          for (int t = 1; t <= 10; ++t) {
            const std::string in = r == 0 ? Le(S(t), cnt) : Le(S(11 - t), cnt);
            add_li(l, t, And({c, in}), net);
          }
          // li.5: the stack's li1 runs on past its end licon
          for (int t = 1; t <= 10; ++t) {
            const std::string end = r == 0 ? Eq(cnt, S(t - 1)) : Eq(cnt, S(10 - t));
            const std::string e = And({c, end});
            if (e == kF) continue;
            std::vector<int> near = {l};
            if (j > 0) near.push_back(3 * (j - 1) + 2);
            if (j < K) near.push_back(3 * j + 2);
            for (int l2 : near)
              as(Imp(e, Imp(dr(l2, t), Eq(nd(l2, t), net))), "li.5 end of a contact stack, li.3");
          }
          for (int n = 0; n < nets; ++n) {
            const std::string tc = And({c, Eq(net, S(n))});
            if (tc != kF) terms[n].push_back({tc, l, r, cnt});
          }
        }
    for (int k = 0; k < K; ++k)
      for (int r = 0; r < 2; ++r) {
        if (pad[k][r] == kF) continue;
        for (int j = -1; j <= 1; ++j) {
          const std::string here = And({pad[k][r], Eq(jg[k][r], S(j))});
          for (int t = SL::pad_lo; t <= SL::pad_hi; ++t) add_li(3 * k + 2 + j, t, And({here, Eq(pt[k][r], S(t))}), GN[k][r]);
          for (int n = 0; n < nets; ++n) {
            const std::string tc = And({here, Eq(GN[k][r], S(n))});
            if (tc != kF) terms[n].push_back({tc, 3 * k + 2 + j, 2, pt[k][r]});
          }
        }
      }

    // trunks: one li1 trunk and one met1 trunk a net, each optional
    ul.assign(nets, kF);
    um.assign(nets, kF);
    tr.assign(nets, "0");
    lo.assign(nets, "0");
    hi.assign(nets, "0");
    ex.assign(nets, kF);
    lastline = def_int("lastline", lastline_expr());
    std::string xe = xl[K];
    for (int k = K - 1; k >= 1; --k) xe = Ite(used[k], xe, xl[k]);
    xend = def_int("xend", xe);
    for (int n = 0; n < nets; ++n) {
      if (!routed[n] || terms[n].empty()) continue;
      ul[n] = id("ul", n);
      um[n] = id("um", n);
      tr[n] = id("tr", n);
      lo[n] = id("lo", n);
      hi[n] = id("hi", n);
      const std::string mt = id("mt", n), mlo = id("ml", n), mhi = id("mh", n);
      decl(ul[n], "Bool");
      decl(um[n], "Bool");
      for (const auto& v : {tr[n], lo[n], hi[n], mt, mlo, mhi}) decl(v, "Int");
      std::vector<std::string> any;
      for (const auto& t : terms[n]) any.push_back(t.cond);
      ex[n] = def_bool(id("ex", n), Or(any));
      as(And({Le("1", tr[n]), Le(tr[n], "10"), Le("0", lo[n]), Le(lo[n], hi[n]), Le(hi[n], lastline), Le("0", mlo),
              Le(mlo, mhi), Le(mhi, lastline)}));
      as(Or({Eq(mt, S(SL::m1_low)), Eq(mt, S(SL::m1_high))}), "met1 inside the cell only on tracks 1 and 10");
      as(Imp(Or({ul[n], um[n]}), ex[n]), "no trunk for a net with no terminal");
      std::vector<std::string> bridge;
      for (size_t i = 0; i < terms[n].size(); ++i) {
        const auto& t = terms[n][i];
        const std::string bl = id("tb", n, static_cast<int>(i)), bm = id("tq", n, static_cast<int>(i));
        decl(bl, "Bool");
        decl(bm, "Bool");
        as(Imp(t.cond, Or({bl, bm})));
        as(Imp(bl, And({t.cond, ul[n], Le(lo[n], S(t.line)), Le(S(t.line), hi[n])})));
        as(Imp(bm, And({t.cond, um[n], Le(mlo, S(t.line)), Le(S(t.line), mhi)})));
        for (int m : {SL::m1_low, SL::m1_high}) mcon[t.line][m].push_back(And({bm, Eq(mt, S(m))}));
        bridge.push_back(And({bl, bm}));
        // each terminal along its own line to its trunks
        for (int k = 1; k <= 10; ++k) {
          std::string c;
          if (t.row == 0) {
            c = Or({And({bl, Lt(t.cnt, S(k)), Le(S(k), tr[n])}), And({bm, Eq(mt, S(SL::m1_high)), Lt(t.cnt, S(k))})});
          } else if (t.row == 1) {
            const std::string top = Add({"11", Neg(t.cnt)});
            c = Or({And({bl, Lt(S(k), top), Le(tr[n], S(k))}), And({bm, Eq(mt, S(SL::m1_low)), Lt(S(k), top)})});
          } else {
            c = Or({And({bl, between(S(k), t.cnt, tr[n])}), And({bm, Eq(mt, S(SL::m1_low)), Le(S(k), t.cnt)}),
                    And({bm, Eq(mt, S(SL::m1_high)), Le(t.cnt, S(k))})});
          }
          add_li(t.line, k, c, S(n));
        }
      }
      as(Imp(And({ul[n], um[n]}), Or(bridge)), "the two trunks meet at a terminal");
      // met1 trunk ends on two contacts of the net, a junction apart (m1.6)
      std::vector<std::string> at_lo, at_hi;
      for (size_t i = 0; i < terms[n].size(); ++i) {
        const auto& t = terms[n][i];
        const std::string bm = id("tq", n, static_cast<int>(i));
        at_lo.push_back(And({bm, Eq(mlo, S(t.line))}));
        at_hi.push_back(And({bm, Eq(mhi, S(t.line))}));
      }
      as(Imp(um[n], And({Or(at_lo), Or(at_hi), Le(Add({mlo, "2"}), mhi)})), "m1.6: a met1 trunk joins two contacts");
      for (int l = 0; l < L; ++l) {
        const std::string span = And({ul[n], Le(lo[n], S(l)), Le(S(l), hi[n])});
        for (int t = 1; t <= 10; ++t) add_li(l, t, And({span, Eq(tr[n], S(t))}), S(n));
        const std::string mspan = And({um[n], Le(mlo, S(l)), Le(S(l), mhi)});
        for (int t : {SL::m1_low, SL::m1_high}) m1[l][t].push_back({And({mspan, Eq(mt, S(t))}), S(n)});
      }
    }

    // gates tied to a supply: a stub on the pad's track and a drop to the rail
    for (int k = 0; k < K; ++k)
      for (int r = 0; r < 2; ++r) {
        if (pad[k][r] == kF) continue;
        for (const bool low : {true, false}) {
          const int sn = low ? gnd : pwr;
          const std::string c = And({pad[k][r], Eq(GN[k][r], S(sn))});
          if (c == kF) continue;
          const std::string dl = id(low ? "dg" : "dp", r, k);
          decl(dl, "Int");
          as(And({Le("0", dl), Le(dl, lastline)}));
          for (int l = 0; l < L; ++l)
            for (int t = SL::pad_lo; t <= SL::pad_hi; ++t)
              add_li(l, t, And({c, Eq(pt[k][r], S(t)), between(S(l), Add({S(3 * k + 2), jg[k][r]}), dl)}), S(sn));
          for (int l = 0; l < L; ++l)
            for (int t = 1; t <= 10; ++t)
              add_li(l, t, And({c, Eq(dl, S(l)), low ? Le(S(t), pt[k][r]) : Le(pt[k][r], S(t))}), S(sn));
        }
      }

    // coincident contact lines share what is drawn on either
    for (auto* grid : {&li, &m1})
      for (int j = 0; j <= K; ++j)
        for (int t = 1; t <= 10; ++t) {
          auto& a = (*grid)[3 * j][t];
          auto& b = (*grid)[3 * j + 1][t];
          const std::vector<Contrib> a0 = a, b0 = b;
          for (const auto& c : b0) a.push_back({And({Not(en[j]), c.cond}), c.net});
          for (const auto& c : a0) b.push_back({And({Not(en[j]), c.cond}), c.net});
        }
    // li1 nodes
    for (int l = 0; l < L; ++l)
      for (int t = 1; t <= 10; ++t) {
        std::vector<std::string> any;
        for (const auto& c : li[l][t]) {
          as(Imp(c.cond, And({dr(l, t), Eq(nd(l, t), c.net)})));
          any.push_back(c.cond);
        }
        as(Imp(dr(l, t), And({live[l], Or(any)})));
      }
    for (int j = 0; j < K; ++j)
      for (int t = 1; t <= 10; ++t) {
        const int g = 3 * j + 2;
        for (int l2 : {3 * j + 1, 3 * j + 3})
          as(Imp(And({dr(g, t), dr(l2, t)}), Eq(nd(g, t), nd(l2, t))), "li.3: a gate line and the contact line beside it");
        // across a series slot two gate lines are 0.36 um apart, too near for a pad beside a node
        if (j + 1 < K)
          as(Imp(And({Eq(d[j + 1], S(SL::gap_series)), dr(g, t), dr(g + 3, t)}), Eq(nd(g, t), nd(g + 3, t))),
             "li.3: gate lines across a series slot");
      }
    for (int j = 0; j <= K; ++j)
      for (int t = 1; t <= 10; ++t)
        as(Imp(Not(en[j]), And({Eq(dr(3 * j, t), dr(3 * j + 1, t)), Imp(dr(3 * j, t), Eq(nd(3 * j, t), nd(3 * j + 1, t)))})),
           "one contact line where the junction has no break");
    // met1 nodes
    for (int l = 0; l < L; ++l)
      for (int t : {SL::m1_low, SL::m1_high}) {
        std::vector<std::string> any;
        for (const auto& c : m1[l][t]) {
          as(Imp(c.cond, And({md(l, t), Eq(mn(l, t), c.net)})), "m1.2: one met1 net a place");
          any.push_back(c.cond);
        }
        as(Imp(md(l, t), Or(any)));
      }
    for (int j = 0; j <= K; ++j)
      for (int t : {SL::m1_low, SL::m1_high})
        as(Imp(Not(en[j]), And({Eq(md(3 * j, t), md(3 * j + 1, t)), Imp(md(3 * j, t), Eq(mn(3 * j, t), mn(3 * j + 1, t)))})));
    // mcons of the met1 trunks; coincident contact lines share theirs
    for (int j = 0; j <= K; ++j)
      for (int t : {SL::m1_low, SL::m1_high}) {
        auto& a = mcon[3 * j][t];
        auto& b = mcon[3 * j + 1][t];
        const std::vector<std::string> a0 = a, b0 = b;
        for (const auto& c : b0) a.push_back(And({Not(en[j]), c}));
        for (const auto& c : a0) b.push_back(And({Not(en[j]), c}));
      }
    for (int l = 0; l < L; ++l)
      for (int t : {SL::m1_low, SL::m1_high}) {
        const std::string c = id("mc", l, t);
        decl(c, "Bool");
        as("(= " + c + " " + Or(mcon[l][t]) + ")");
      }
    for (int j = 0; j <= K; ++j)
      for (int t : {SL::m1_low, SL::m1_high})
        as(Imp(Not(en[j]), Eq(id("mc", 3 * j, t), id("mc", 3 * j + 1, t))));
    for (int j = 0; j < K; ++j)
      for (int t : {SL::m1_low, SL::m1_high}) {
        const int g = 3 * j + 2;
        for (int l2 : {3 * j + 1, 3 * j + 3}) {
          as(Imp(And({md(g, t), md(l2, t)}), Eq(mn(g, t), mn(l2, t))), "m1.2: a gate line and the contact line beside it");
          as(Not(And({id("mc", g, t), id("mc", l2, t)})), "ct.2: mcons on neighbouring lines");
        }
      }
  }

  std::string lastline_expr() {
    // the right end junction's JR line
    std::string e = S(3 * K + 1);
    for (int k = K - 1; k >= 1; --k) e = Ite(used[k], e, S(3 * k + 1));
    return e;
  }
  static std::string dr(int l, int t) { return id("dr", l, t); }
  static std::string nd(int l, int t) { return id("nd", l, t); }
  static std::string md(int l, int t) { return id("md", l, t); }
  static std::string mn(int l, int t) { return id("mn", l, t); }

  // PINS
  void pins() {
    std::vector<std::string> names;
    for (const auto& [pn, dir] : p.pins) names.push_back(pn);
    for (const auto& pn : names) {
      const int n = p.net_id(pn);
      if (terms[n].empty()) throw CellgenError("pin " + pn + " touches no contact and no gate");
      const std::string ip = "ip_" + pn, ap = "ap_" + pn;
      decl(ip, "Int");
      decl(ap, "Int");
      as(And({Le("0", ip), Lt(ip, S(o.sites)), Le(S(SL::access_lo), ap), Le(ap, S(SL::access_hi))}),
         "pin access on a site centre in the middle band, clear of met1 on tracks 1 and 10 (m1.2)");
      as(And({ex[n], ul[n], Eq(tr[n], ap)}), "the pin's li1 trunk is on its access track");
      const std::string xs = "(+ " + S(T::column_x(0)) + " (* " + S(T::site_width) + " " + ip + "))";
      std::vector<std::string> cov;
      for (int l = 0; l + 1 < L; ++l) {
        const std::string c = id("cv_" + pn + "_", l);
        decl(c, "Bool");
        as(Imp(c, And({Le(lo[n], S(l)), Le(S(l + 1), hi[n]), Le(xline[l], xs), Le(xs, xline[l + 1])})),
           "the pin's trunk covers a track crossing");
        cov.push_back(c);
      }
      for (int l = 0; l < L; ++l) {
        const std::string c = id("cn_" + pn + "_", l);
        decl(c, "Bool");
        std::vector<std::string> on;
        for (int t = SL::access_lo; t <= SL::access_hi; ++t) on.push_back(Imp(Eq(ap, S(t)), And({dr(l, t), Eq(nd(l, t), S(n))})));
        on.push_back(Eq(xline[l], xs));
        as(Imp(c, And(on)), "a node of the pin covers a track crossing");
        cov.push_back(c);
      }
      // past the outermost lines, towards a cell side
      const std::string cl = "cvl_" + pn, cr = "cvr_" + pn;
      decl(cl, "Bool");
      decl(cr, "Bool");
      as(Imp(cl, And({Eq(lo[n], "0"), Le(xs, xline[0]), Le(S(2 * SL::li_half), xs)})), "half of li.3 to the cell side");
      as(Imp(cr, And({Eq(hi[n], lastline), Le(xend, xs), Le(Add({xs, S(2 * SL::li_half)}), W)})), "half of li.3 to the cell side");
      cov.push_back(cl);
      cov.push_back(cr);
      as(Or(cov));
    }
    for (size_t a = 0; a < names.size(); ++a)
      for (size_t b = a + 1; b < names.size(); ++b) {
        const std::string same = "(= ip_" + names[a] + " ip_" + names[b] + ")";
        as(Imp(same, Or({Le("(+ ap_" + names[a] + " 2)", "ap_" + names[b]), Le("(+ ap_" + names[b] + " 2)", "ap_" + names[a])})),
           "via.2, ct.2, m1.2 between access points on one vertical track");
        for (size_t c = b + 1; c < names.size(); ++c)
          as(Not(And({same, "(= ip_" + names[b] + " ip_" + names[c] + ")"})), "at most two access points on a vertical track");
      }
  }

  std::string build() {
    N = static_cast<int>(p.fingers.size());
    rows.assign(2, {});
    for (int f = 0; f < N; ++f) rows[p.fingers[f].row == 'n' ? 0 : 1].push_back(f);
    for (const auto& q : p.fingers) {
      st.push_back(contact_stack(q.row, q.w));
      if (q.l % 2) throw CellgenError(q.device + ": channel length off the 10 nm grid");
      if (q.row == 'n' && (q.s == "VPWR" || q.d == "VPWR")) throw CellgenError(q.device + ": nfet diffusion on VPWR is not drawn");
      if (q.row == 'p' && (q.s == "VGND" || q.d == "VGND")) throw CellgenError(q.device + ": pfet diffusion on VGND is not drawn");
    }
    gnd = p.net_id("VGND");
    pwr = p.net_id("VPWR");
    series_ok.assign(p.nets.size(), false);
    for (size_t n = 0; n < p.nets.size(); ++n) {
      const auto& net = p.nets[n];
      if (p.is_supply(net) || p.pins.count(net)) continue;
      int diff = 0, gate = 0;
      for (const auto& q : p.fingers) {
        diff += (q.s == net) + (q.d == net);
        gate += q.g == net;
      }
      series_ok[n] = diff == 2 && gate == 0;
    }
    if (o.stage == Stage::routing) {
      if (!o.fixed) throw CellgenError("routing without a placement");
      fixed = true;
      K = o.fixed->columns;
    } else {
      // Each column takes at least a gate and a series slot, so wider placements cannot fit.
      Coord lmin = p.fingers.empty() ? 0 : p.fingers[0].l;
      for (const auto& q : p.fingers) lmin = std::min(lmin, q.l);
      const Coord room = T::site_width * o.sites - 2 * SL::side + SL::gap_series;
      K = std::max<int>(1, std::min<long long>(N, room / (lmin + SL::gap_series)));
    }
    out << "; vardo12 layout model of " << p.cell << ", width <= " << o.sites << " sites, stage "
        << (o.stage == Stage::placement ? "placement" : o.stage == Stage::routing ? "routing" : "whole") << "\n";
    out << "; written by vardo layout (src/smt/model.cpp); units 5 nm\n";
    out << "(set-option :produce-models true)\n";
    out << "(set-option :model.completion true)\n";
    out << "(set-option :smt.random_seed " << o.seed << ")\n";
    out << "(set-option :sat.random_seed " << o.seed << ")\n";
    out << "(set-option :rlimit " << o.rlimit << ")\n";
    out << "(set-logic QF_LIA)\n";
    placement();
    geometry();
    pads();
    if (o.stage == Stage::placement && o.search_order && o.pair_bound > 0) {
      std::vector<std::string> pairs;
      for (int k = 0; k < K; ++k) pairs.push_back(Ite(shp[k], "1", "0"));
      as(Le(S(o.pair_bound), Add(pairs)), "search order: gates on one poly line");
    }
    if (o.stage != Stage::placement) {
      routing();
      pins();
    }
    out << "(check-sat)\n";
    return out.str();
  }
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

const std::string& side_net(const Finger& f, bool right, bool flip) { return right != flip ? f.d : f.s; }

Stack contact_stack(char row, Coord w) {
  Stack s{};
  const Coord half = R::licon_1_size / 2;
  if (row == 'n') {
    s.dlo = T::y_ndiff_bottom;
    s.dhi = T::y_ndiff_bottom + w;
    int n = 0;
    // licon.5a and licon.5c: 0.06 um of diffusion below and above the stack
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
    span += (n - 1) * SL::gap_series + 2 * SL::side;
    best = std::max<int>(best, static_cast<int>((span + T::site_width - 1) / T::site_width));
  }
  return best;
}

std::string build_model(const Problem& p, const ModelOptions& opts) {
  Builder b(p, opts);
  return b.build();
}

Placement read_placement(const Problem& p, const std::map<std::string, long long>& v, const Placement* columns) {
  auto get = [&](const std::string& k) {
    auto it = v.find(k);
    if (it == v.end()) throw CellgenError("solution lacks " + k);
    return it->second;
  };
  Placement q;
  const int N = static_cast<int>(p.fingers.size());
  for (int f = 0; f < N; ++f) {
    const bool fixed_column = columns && !v.count("col" + std::to_string(f));
    q.column.push_back(fixed_column ? columns->column[f] : static_cast<int>(get("col" + std::to_string(f))));
    q.flip.push_back(get("fl" + std::to_string(f)) != 0);
    q.columns = std::max(q.columns, q.column.back() + 1);
  }
  q.shared.assign(q.columns + 1, {false, false});
  q.uncontacted.assign(q.columns + 1, {false, false});
  for (int j = 1; j < q.columns; ++j)
    for (int r = 0; r < 2; ++r) {
      const std::string s = "sh" + std::to_string(r) + "_" + std::to_string(j);
      const std::string u = "un" + std::to_string(r) + "_" + std::to_string(j);
      q.shared[j][r] = v.count(s) && v.at(s) != 0;
      q.uncontacted[j][r] = v.count(u) && v.at(u) != 0;
    }
  return q;
}

int max_pairs(const Problem& p) {
  std::map<std::string, std::array<int, 2>> count;
  for (const auto& f : p.fingers) count[f.g][f.row == 'n' ? 0 : 1] += 1;
  int total = 0;
  for (const auto& [g, c] : count) total += std::min(c[0], c[1]);
  return total;
}

int count_breaks(const Problem& p, const Placement& q) {
  int count = 0;
  for (int j = 1; j < q.columns; ++j)
    for (int r = 0; r < 2; ++r) {
      bool left = false, right = false;
      for (size_t f = 0; f < p.fingers.size(); ++f)
        if ((p.fingers[f].row == 'n') == (r == 0)) {
          left = left || q.column[f] == j - 1;
          right = right || q.column[f] == j;
        }
      count += left && right && !(j < static_cast<int>(q.shared.size()) && q.shared[j][r]);
    }
  return count;
}

int total_span(const Problem& p, const Placement& q) {
  int total = 0;
  for (const auto& net : p.nets) {
    if (p.is_supply(net)) continue;
    int a = 1 << 20, b = -1, count = 0;
    for (size_t f = 0; f < p.fingers.size(); ++f) {
      const auto& g = p.fingers[f];
      if (g.s != net && g.d != net && g.g != net) continue;
      a = std::min(a, q.column[f]);
      b = std::max(b, q.column[f]);
      ++count;
    }
    if (count >= 2) total += b - a;
  }
  return total;
}

}  // namespace vardo::cellgen
