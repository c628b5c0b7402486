// vardo12: schematic -> layout problem (fingers, nets, pins, symmetric inputs).
#include <algorithm>
#include <set>

#include "vardo/cellgen.hpp"
#include "vardo/devices.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen {

Problem make_problem(const netlist::Subckt& sc) {
  Problem p;
  p.cell = sc.name;
  p.ports = sc.ports;
  std::set<std::string> nets;
  int id = 0;
  for (const auto& d : sc.devices) {
    const Coord maxw = d.type == 'n' ? tmpl::max_ndiff_w : tmpl::max_pdiff_w;
    int nf = 1;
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

}  // namespace vardo::cellgen
