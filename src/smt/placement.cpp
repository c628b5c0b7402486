#include "builder.hpp"

namespace vardo::cellgen::detail {

void Builder::placement() {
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

void Builder::geometry() {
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

}  // namespace vardo::cellgen::detail
