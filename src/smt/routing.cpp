#include "builder.hpp"

namespace vardo::cellgen::detail {

void Builder::pads() {
  pad.resize(K);
  pc.resize(K);
  np.assign(K, {kF, kF});
  pt.resize(K);
  jg.resize(K);
  shp.resize(K);
  // Jumpers are a routing choice; the placement query keeps a polycont on every gate.
  const bool jumpers = o.stage != Stage::placement && K > 1;
  for (int k = 0; k < K; ++k) {
    shp[k] = def_bool(id("sp", k), And({P[k][0], P[k][1], Eq(GN[k][0], GN[k][1])}));
    pad[k][0] = P[k][0];
    pad[k][1] = def_bool(id("pp", k), And({P[k][1], Not(shp[k])}));
    for (int r = 0; r < 2; ++r) {
      if (jumpers && pad[k][r] != kF) {
        np[k][r] = id("np", r, k);
        decl(np[k][r], "Bool");
      }
      pc[k][r] = def_bool(id("pc", r, k), And({pad[k][r], Not(np[k][r])}));
    }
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
      as(Imp(np[k][r], Eq(jg[k][r], "0")), "no jog without a polycont");
      const Coord npc = R::licon_1_size / 2 + R::npc_5_encl_licon + R::npc_2_spacing / 2;
      if (k == 0) as(Imp(And({pc[k][r], Eq(jg[k][r], "(- 1)")}), Le(S(npc), xr[0])), "npc.5 and half of npc.2 to the cell side");
      as(Imp(And({pc[k][r], Eq(jg[k][r], "1")}), Le(Add({xl[k + 1], S(npc)}), W)), "npc.5 and half of npc.2 to the cell side");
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
  jumper_vars(jumpers);

  // neighbouring columns
  for (int j = 1; j < K; ++j) {
    const int a = j - 1, b = j;
    const std::string near = And({used[b], Lt(Add({d[j], h[a], h[b]}), S(2 * SL::pad_poly_x + R::poly_2_spacing))});
    for (int r = 0; r < 2; ++r)
      for (int r2 = 0; r2 < 2; ++r2) {
        const std::string both = And({near, pad[a][r], pad[b][r2], Not(joins(j, r, r2))});
        as(Imp(both, Or({Le(Add({pt[a][r], "2"}), pt[b][r2]), Le(Add({pt[b][r2], "2"}), pt[a][r])})),
           "poly.2 and npc.2 between pads of neighbouring gates");
      }
    for (int r = 0; r < 2; ++r)
      for (int r2 = 0; r2 < 2; ++r2)
        as(Imp(And({pc[a][r], pc[b][r2], Eq(jg[a][r], "1"), Eq(jg[b][r2], "(- 1)")}),
               Or({Le(Add({pt[a][r], "2"}), pt[b][r2]), Le(Add({pt[b][r2], "2"}), pt[a][r])})),
           "npc.2 between two pads jogged into one break");
    // two pads on one track keep li.3 (their li1 runs 0.08 past the polycont)
    const std::string li_near = And({used[b], Lt(Add({d[j], h[a], h[b]}), S(2 * SL::pad_li_x + R::li_3_spacing))});
    for (int r = 0; r < 2; ++r)
      for (int r2 = 0; r2 < 2; ++r2)
        as(Imp(And({li_near, pc[a][r], pc[b][r2]}), Not(Eq(pt[a][r], pt[b][r2]))), "li.3 between pads of neighbouring gates");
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
  if (jumpers) jumper_rules();
}

// POLY JUMPERS
// A gate joins the gate of the next column in poly across the band, under the li1 of other nets,
// which is how a clock or reset net crosses a contact line that li1 walls off. There is at most
// one jumper a junction. It lies on the pad track of each line that it joins, where the other
// row's line end already keeps poly.2, and it is drawn as tall as those pads.
void Builder::jumper_vars(bool jumpers) {
  jx.assign(K + 1, kF);
  ja.assign(K + 1, kF);
  jb.assign(K + 1, kF);
  jt.assign(K + 1, "0");
  if (!jumpers) return;
  for (int j = 1; j < K; ++j) {
    jx[j] = id("jx", j);
    ja[j] = id("ja", j);
    jb[j] = id("jb", j);
    jt[j] = id("jt", j);
    decl(jx[j], "Bool");
    decl(ja[j], "Bool");
    decl(jb[j], "Bool");
    decl(jt[j], "Int");
  }
}

std::string Builder::joins(int j, int ra, int rb) const {
  if (jx[j] == kF) return kF;
  return And({jx[j], ra ? ja[j] : Not(ja[j]), rb ? jb[j] : Not(jb[j])});
}

void Builder::jumper_rules() {
  for (int j = 1; j < K; ++j) {
    const int a = j - 1, b = j;
    const std::string X = jx[j];
    as(Imp(X, And({used[b], Not(Eq(d[j], S(SL::gap_series)))})), "poly.2: no jumper across a series slot");
    as(And({Le(S(SL::pad_lo), jt[j]), Le(jt[j], S(SL::pad_hi))}));
    for (const auto& [k, row] : {std::pair<int, std::string>{a, ja[j]}, {b, jb[j]}}) {
      as(Imp(And({X, Not(row)}), P[k][0]));
      as(Imp(And({X, row}), pad[k][1]), "a shared poly line is joined as its n gate");
      as(Imp(X, Eq(jt[j], Ite(row, pt[k][1], pt[k][0]))), "poly.2: a jumper lies on the pad track of each line it joins, so no notch opens");
    }
    const std::string net = Ite(ja[j], GN[a][1], GN[a][0]);
    as(Imp(X, And({Eq(net, Ite(jb[j], GN[b][1], GN[b][0])), Not(Eq(net, S(gnd))), Not(Eq(net, S(pwr)))})),
       "a jumper joins two gates of one signal net");
    as(Imp(X, Not(And({Ite(ja[j], pc[a][1], pc[a][0]), Ite(jb[j], pc[b][1], pc[b][0])}))),
       "npc.2: one polycont for two joined gates");
    // poly.4: the jumper, as tall as a pad of poly, to the diffusion of both columns
    for (int k : {a, b})
      for (int f = 0; f < N; ++f) {
        if (p.fingers[f].row == 'n') {
          const Coord need = st[f].dhi + R::poly_4_to_diff + SL::pad_poly_y;
          int tmin = 0;
          while (T::track_y(tmin) < need) ++tmin;
          as(Imp(And({X, at[f][k]}), Le(S(tmin), jt[j])), "poly.4");
        } else {
          const Coord need = st[f].dlo - R::poly_4_to_diff - SL::pad_poly_y;
          int tmax = T::kTracks;
          while (T::track_y(tmax) > need) --tmax;
          as(Imp(And({X, at[f][k]}), Le(jt[j], S(tmax))), "poly.4");
        }
      }
  }
  // a gate with no polycont is joined to one that has
  for (int k = 0; k < K; ++k)
    for (int r = 0; r < 2; ++r) {
      if (np[k][r] == kF) continue;
      std::vector<std::string> via;
      if (k >= 1) via.push_back(And({jx[k], r ? jb[k] : Not(jb[k]), Ite(ja[k], pc[k - 1][1], pc[k - 1][0])}));
      if (k + 1 < K) via.push_back(And({jx[k + 1], r ? ja[k + 1] : Not(ja[k + 1]), Ite(jb[k + 1], pc[k + 1][1], pc[k + 1][0])}));
      as(Imp(np[k][r], Or(via)), "a gate with no polycont reaches one through a jumper");
    }
}

void Builder::routing() {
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
    for (int t = SL::m1_low; t <= SL::m1_high; ++t) {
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
      if (pc[k][r] == kF) continue;
      for (int j = -1; j <= 1; ++j) {
        const std::string here = And({pc[k][r], Eq(jg[k][r], S(j))});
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
    as(And({Le(S(SL::m1_low), mt), Le(mt, S(SL::m1_high))}), "met1 on any track from 1 to 10");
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
      for (int m = SL::m1_low; m <= SL::m1_high; ++m) mcon[t.line][m].push_back(And({bm, Eq(mt, S(m))}));
      bridge.push_back(And({bl, bm}));
      // each terminal along its own line to its trunks
      for (int k = 1; k <= 10; ++k) {
        std::string c;
        if (t.row == 0) {
          c = Or({And({bl, Lt(t.cnt, S(k)), Le(S(k), tr[n])}), And({bm, Lt(t.cnt, S(k)), Le(S(k), mt)})});
        } else if (t.row == 1) {
          const std::string top = Add({"11", Neg(t.cnt)});
          c = Or({And({bl, Lt(S(k), top), Le(tr[n], S(k))}), And({bm, Lt(S(k), top), Le(mt, S(k))})});
        } else {
          c = Or({And({bl, between(S(k), t.cnt, tr[n])}), And({bm, between(S(k), t.cnt, mt)})});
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
      for (int t = SL::m1_low; t <= SL::m1_high; ++t) m1[l][t].push_back({And({mspan, Eq(mt, S(t))}), S(n)});
    }
  }

  // gates tied to a supply: a stub on the pad's track and a drop to the rail
  for (int k = 0; k < K; ++k)
    for (int r = 0; r < 2; ++r) {
      if (pc[k][r] == kF) continue;
      for (const bool low : {true, false}) {
        const int sn = low ? gnd : pwr;
        const std::string c = And({pc[k][r], Eq(GN[k][r], S(sn))});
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
    for (int t = SL::m1_low; t <= SL::m1_high; ++t) {
      std::vector<std::string> any;
      for (const auto& c : m1[l][t]) {
        as(Imp(c.cond, And({md(l, t), Eq(mn(l, t), c.net)})), "m1.2: one met1 net a place");
        any.push_back(c.cond);
      }
      as(Imp(md(l, t), Or(any)));
    }
  for (int j = 0; j <= K; ++j)
    for (int t = SL::m1_low; t <= SL::m1_high; ++t)
      as(Imp(Not(en[j]), And({Eq(md(3 * j, t), md(3 * j + 1, t)), Imp(md(3 * j, t), Eq(mn(3 * j, t), mn(3 * j + 1, t)))})));
  // mcons of the met1 trunks; coincident contact lines share theirs
  for (int j = 0; j <= K; ++j)
    for (int t = SL::m1_low; t <= SL::m1_high; ++t) {
      auto& a = mcon[3 * j][t];
      auto& b = mcon[3 * j + 1][t];
      const std::vector<std::string> a0 = a, b0 = b;
      for (const auto& c : b0) a.push_back(And({Not(en[j]), c}));
      for (const auto& c : a0) b.push_back(And({Not(en[j]), c}));
    }
  for (int l = 0; l < L; ++l)
    for (int t = SL::m1_low; t <= SL::m1_high; ++t) {
      const std::string c = id("mc", l, t);
      decl(c, "Bool");
      as("(= " + c + " " + Or(mcon[l][t]) + ")");
    }
  for (int j = 0; j <= K; ++j)
    for (int t = SL::m1_low; t <= SL::m1_high; ++t)
      as(Imp(Not(en[j]), Eq(id("mc", 3 * j, t), id("mc", 3 * j + 1, t))));
  for (int j = 0; j < K; ++j)
    for (int t = SL::m1_low; t <= SL::m1_high; ++t) {
      const int g = 3 * j + 2;
      for (int l2 : {3 * j + 1, 3 * j + 3}) {
        as(Imp(And({md(g, t), md(l2, t)}), Eq(mn(g, t), mn(l2, t))), "m1.2: a gate line and the contact line beside it");
        as(Not(And({id("mc", g, t), id("mc", l2, t)})), "ct.2: mcons on neighbouring lines");
      }
    }
  // met1 pads of mcons on one track or the next keep m1.2 and ct.2 apart in x, except one net's on one track
  const Coord apart = 2 * SL::m1_pad_x + R::m1_2_spacing;
  for (int l = 0; l < L; ++l)
    for (int l2 = l; l2 < std::min(L, l + 5); ++l2)
      for (int t = SL::m1_low; t <= SL::m1_high; ++t)
        for (int t2 = std::max(SL::m1_low, t - 1); t2 <= std::min(SL::m1_high, t + 1); ++t2) {
          if (l2 == l && t2 <= t) continue;
          const std::string both = And({id("mc", l, t), id("mc", l2, t2)});
          const std::string spaced = Le(Add({xline[l], S(apart)}), xline[l2]);
          if (t2 == t)
            as(Imp(And({both, Not(Eq(mn(l, t), mn(l2, t)))}), spaced), "m1.2 between met1 pads of two nets");
          else
            as(Imp(both, spaced), "m1.2 and ct.2 between mcons on neighbouring tracks");
        }
}

std::string Builder::lastline_expr() {
  // the right end junction's JR line
  std::string e = S(3 * K + 1);
  for (int k = K - 1; k >= 1; --k) e = Ite(used[k], e, S(3 * k + 1));
  return e;
}

void Builder::pins() {
  std::vector<std::string> names;
  for (const auto& [pn, dir] : p.pins) names.push_back(pn);
  for (const auto& pn : names) {
    const int n = p.net_id(pn);
    if (terms[n].empty()) throw CellgenError("pin " + pn + " touches no contact and no gate");
    const std::string ip = "ip_" + pn, ap = "ap_" + pn;
    decl(ip, "Int");
    decl(ap, "Int");
    as(And({Le("0", ip), Lt(ip, S(o.sites)), Le(S(SL::access_lo), ap), Le(ap, S(SL::access_hi))}),
       "pin access on a site centre of the middle band");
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

    // the access pad keeps m1.2 to the cell's met1: a trunk on its track, an mcon's pad on the next
    const Coord clear = access::pad_width / 2 + R::m1_2_spacing + SL::m1_pad_x;
    for (int l = 0; l < L; ++l) {
      const std::string far = Or({Le(Add({xs, S(clear)}), xline[l]), Le(Add({xline[l], S(clear)}), xs)});
      for (int t = SL::access_lo - 1; t <= SL::access_hi + 1; ++t) {
        if (t >= SL::access_lo && t <= SL::access_hi) {
          as(Imp(And({md(l, t), Eq(ap, S(t))}), far), "m1.2: access pad to met1 on its track");
          if (l + 1 < L)
            as(Imp(And({md(l, t), md(l + 1, t), Eq(ap, S(t))}), Or({Lt(xs, xline[l]), Lt(xline[l + 1], xs)})),
               "m1.2: access pad off a met1 trunk on its track");
        }
        as(Imp(And({id("mc", l, t), Or({Eq(ap, S(t - 1)), Eq(ap, S(t + 1))})}), far), "m1.2: access pad to an mcon's pad on the next track");
      }
    }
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

}  // namespace vardo::cellgen::detail
