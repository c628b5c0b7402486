#include <algorithm>

#include "builder.hpp"

namespace vardo::cellgen {

namespace detail {

std::string Builder::build() {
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

}  // namespace detail

std::string build_model(const Problem& p, const ModelOptions& opts) {
  detail::Builder b(p, opts);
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

}  // namespace vardo::cellgen
