#include <algorithm>
#include <set>

#include "vardo/problem.hpp"
#include "vardo/slots.hpp"
#include "vardo/devices.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen {

namespace R = vardo::rules;
namespace T = vardo::tmpl;
namespace SL = vardo::slots;

Problem make_problem(const netlist::Subckt& sc) {
  Problem p;
  p.cell = sc.name;
  p.ports = sc.ports;
  std::set<std::string> nets;
  int id = 0;
  for (const auto& d : sc.devices) {
    const Coord maxw = d.type == 'n' ? tmpl::max_ndiff_w : tmpl::max_pdiff_w;
    int nf = 1;
    const auto asked = sc.fingers.find(d.name);
    if (asked != sc.fingers.end()) {
      nf = asked->second;
      if (d.w / nf > maxw || d.w % nf)
        throw CellgenError(d.name + ": W does not fold into " + std::to_string(nf) + " fingers on the 5 nm grid within the row");
    }
    while (d.w / nf > maxw || d.w % nf) {
      ++nf;
      if (nf > 64) throw CellgenError(d.name + ": W cannot be folded into fingers on the 5 nm grid");
    }
    const Coord fw = d.w / nf;
    // every finger must still map to the same kit device
    if (devices::device_name("sky130", d.type, fw, d.l) != d.model)
      throw CellgenError(d.name + ": folding into " + std::to_string(nf) + " fingers changes the device model");
    for (int k = 0; k < nf; ++k) {
      Finger f;
      f.id = id++;
      f.row = d.type;
      f.device = nf == 1 ? d.name : d.name + "_f" + std::to_string(k);
      f.w = fw;
      f.l = d.l;
      f.s = d.s;
      f.g = d.g;
      f.d = d.d;
      p.fingers.push_back(f);
      nets.insert({d.s, d.g, d.d});
    }
  }
  nets.insert({"VGND", "VPWR"});
  p.nets.assign(nets.begin(), nets.end());
  // pins: signal ports; a port on a gate only is an input, one on a diffusion an output
  const auto& sup = netlist::supply_ports();
  for (const auto& port : sc.ports) {
    if (std::find(sup.begin(), sup.end(), port) != sup.end()) continue;
    bool diff = false;
    for (const auto& f : p.fingers) diff = diff || f.s == port || f.d == port;
    p.pins[port] = diff ? "output" : "input";
  }
  // symmetric inputs: fingers driven by the group's inputs, in one row, with equal W, L and
  // diffusion nets, are interchangeable; keep them in the group's order.
  for (const auto& group : sc.symmetric) {
    for (char row : {'n', 'p'}) {
      std::vector<int> run;
      for (const auto& in : group)
        for (const auto& f : p.fingers)
          if (f.row == row && f.g == in) run.push_back(f.id);
      if (run.size() < 2) continue;
      const auto& f0 = p.fingers[run[0]];
      bool same = true;
      for (int i : run) {
        const auto& f = p.fingers[i];
        const bool nets_eq = (f.s == f0.s && f.d == f0.d) || (f.s == f0.d && f.d == f0.s);
        same = same && f.w == f0.w && f.l == f0.l && nets_eq;
      }
      // one finger per input, else the fingers of one input would be ordered against each other
      std::set<std::string> gates;
      for (int i : run) gates.insert(p.fingers[i].g);
      if (same && gates.size() == run.size()) p.symmetric_runs.push_back(run);
    }
  }
  // placement groups: every finger of each named device
  std::set<std::string> grouped;
  for (const auto& group : sc.groups) {
    std::vector<int> members;
    for (const auto& name : group) {
      if (!grouped.insert(name).second) throw CellgenError(name + " is in two placement groups");
      const auto before = members.size();
      for (const auto& f : p.fingers)
        if (f.device == name || f.device.rfind(name + "_f", 0) == 0) members.push_back(f.id);
      if (members.size() == before) throw CellgenError("placement group names " + name + ", which is no device");
    }
    p.groups.push_back(members);
  }
  // fingers of one folded device
  for (const auto& d : sc.devices) {
    std::vector<int> run;
    for (const auto& f : p.fingers)
      if (f.device.rfind(d.name + "_f", 0) == 0) run.push_back(f.id);
    if (run.size() > 1) p.symmetric_runs.push_back(run);
  }
  return p;
}

// PLACEMENT MEASURES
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
