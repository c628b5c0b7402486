#include "vardo/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "vardo/devices.hpp"
#include "vardo/text.hpp"

namespace vardo::netlist {

const std::vector<std::string>& supply_ports() {
  static const std::vector<std::string> p = {"VGND", "VNB", "VPB", "VPWR"};
  return p;
}

std::vector<std::string> words(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  std::string t;
  while (in >> t) out.push_back(t);
  return out;
}

namespace {

using text::lower;

// A size in um, plain decimal, on the 5 nm grid.
rules::Coord parse_um(const std::string& v, const std::string& where) {
  if (v.empty() || v.find_first_not_of("0123456789.") != std::string::npos)
    throw NetlistError(where + ": size '" + v + "' is not a plain number of um");
  double um = 0;
  try {
    size_t used = 0;
    um = std::stod(v, &used);
    if (used != v.size()) throw NetlistError(where + ": size '" + v + "' is garbled");
  } catch (const std::logic_error&) {
    throw NetlistError(where + ": size '" + v + "' is garbled");
  }
  const double units = um * rules::kDbuPerUm;
  const long long r = std::llround(units);
  if (std::fabs(units - static_cast<double>(r)) > 1e-6 || r <= 0)
    throw NetlistError(where + ": size '" + v + "' um is off the 5 nm grid");
  return r;
}

// NAME=N words from w[first] on, each N a whole number from 1 and each NAME once.
std::vector<std::pair<std::string, int>> counts(const std::vector<std::string>& w, size_t first, const std::string& where,
                                                 const std::string& what, const std::string& form) {
  std::vector<std::pair<std::string, int>> out;
  for (size_t i = first; i < w.size(); ++i) {
    const auto eq = w[i].find('=');
    const std::string v = eq == std::string::npos ? "" : w[i].substr(eq + 1);
    if (eq == 0 || v.empty() || v.size() > 2 || v.find_first_not_of("0123456789") != std::string::npos || std::stoi(v) < 1)
      throw NetlistError(where + ": " + what + " '" + w[i] + "' is not " + form + " with a whole number from 1");
    for (const auto& [name, n] : out)
      if (name == w[i].substr(0, eq)) throw NetlistError(where + ": a second " + what + " of " + name);
    out.emplace_back(w[i].substr(0, eq), std::stoi(v));
  }
  return out;
}

}  // namespace

Subckt parse_subckt(const std::string& text, const std::string& origin) {
  // Join continuation lines, keeping the first line number of each statement.
  std::vector<std::pair<int, std::string>> stmts;
  {
    std::istringstream in(text);
    std::string raw;
    int n = 0;
    while (std::getline(in, raw)) {
      ++n;
      if (!raw.empty() && raw.back() == '\r') raw.pop_back();
      std::string t = raw;
      t.erase(0, t.find_first_not_of(" \t"));
      if (!t.empty() && t[0] == '+') {
        if (stmts.empty()) throw NetlistError(origin + ":" + std::to_string(n) + ": continuation with nothing before it");
        stmts.back().second += " " + t.substr(1);
      } else {
        stmts.emplace_back(n, t);
      }
    }
  }
  Subckt sc;
  bool in_sub = false, ended = false;
  int subckt_line = 0;
  for (const auto& [ln, st] : stmts) {
    const std::string where = origin + ":" + std::to_string(ln);
    if (st.empty()) continue;
    if (st[0] == '*') {
      auto w = words(st.substr(1));
      if (w.size() >= 2 && w[0] == "vardo") {
        if (w[1] == "proof" && w.size() == 2) {
          sc.proof = true;
        } else if (w[1] == "symmetric" && w.size() >= 4) {
          sc.symmetric.emplace_back(w.begin() + 2, w.end());
        } else if (w[1] == "threshold" && w.size() >= 4 && w[2].rfind("m=", 0) == 0 && w[3].rfind("load=", 0) == 0) {
          const std::string m = w[2].substr(2);
          if (m.empty() || m.size() > 2 || m.find_first_not_of("0123456789") != std::string::npos || std::stoi(m) < 1)
            throw NetlistError(where + ": threshold m must be a whole number from 1");
          sc.threshold_m = std::stoi(m);
          sc.load = w[3].substr(5);
          // sense=high, then INPUT=WEIGHT for inputs of more than one unit
          size_t i = 4;
          if (i < w.size() && w[i].rfind("sense=", 0) == 0) {
            if (w[i] != "sense=high" && w[i] != "sense=low") throw NetlistError(where + ": threshold sense must be high or low");
            sc.sense_high = w[i] == "sense=high";
            ++i;
          }
          sc.weights = counts(w, i, where, "threshold weight", "INPUT=WEIGHT");
        } else if (w[1] == "aggregate" && w.size() >= 3) {
          sc.aggregate = counts(w, 2, where, "aggregate load", "DEVICE=WEIGHT");
        } else if (w[1] == "fingers" && w.size() >= 3) {
          for (const auto& [name, count] : counts(w, 2, where, "fingers", "DEVICE=COUNT")) sc.fingers[name] = count;
        } else if (w[1] == "group" && w.size() >= 4) {
          sc.groups.emplace_back(w.begin() + 3, w.end());
        } else if (w[1] == "place" && w.size() >= 4 && (w[2] == "width" || w[2] == "n" || w[2] == "p")) {
          if (w[2] == "width" && w.size() != 4) throw NetlistError(where + ": garbled place line (expected * vardo place width SITES)");
          for (const auto& line : sc.place)
            if (line.words[0] == w[2]) throw NetlistError(where + ": a second vardo place " + w[2] + " line (first at " + line.where + ")");
          sc.place.push_back({where, std::vector<std::string>(w.begin() + 2, w.end())});
        } else if (w[1] == "bias" && w.size() == 3) {
          if (!sc.bias.empty()) throw NetlistError(where + ": a second vardo bias line");
          sc.bias = w[2];
        } else {
          throw NetlistError(where + ": unknown vardo directive (expected: * vardo symmetric A B ..., * vardo proof, * vardo threshold m=M load=DEVICE [sense=high|low] [INPUT=WEIGHT ...], * vardo aggregate LOAD=V ..., * vardo bias CELL, * vardo fingers DEVICE=COUNT ..., * vardo group NAME DEVICE ..., or * vardo place width|n|p ...)");
        }
      }
      continue;
    }
    auto w = words(st);
    const std::string head = lower(w[0]);
    if (head == ".subckt") {
      if (in_sub || ended) throw NetlistError(where + ": a second .subckt (one cell a file)");
      if (w.size() < 2) throw NetlistError(where + ": .subckt without a name");
      sc.name = w[1];
      subckt_line = ln;
      for (size_t i = 2; i < w.size(); ++i) {
        if (w[i].find('=') != std::string::npos) throw NetlistError(where + ": parameters on .subckt are not read");
        sc.ports.push_back(w[i]);
      }
      in_sub = true;
      continue;
    }
    if (head == ".ends") {
      if (!in_sub) throw NetlistError(where + ": .ends without .subckt");
      in_sub = false;
      ended = true;
      continue;
    }
    if (head == ".end") continue;
    if (!in_sub) throw NetlistError(where + ": statement outside the .subckt: '" + st + "'");
    if (head[0] != 'x' && head[0] != 'm')
      throw NetlistError(where + ": garbled line (expected a device XNAME D G S B MODEL W=.. L=..): '" + st + "'");
    // XNAME D G S B MODEL W=.. L=..
    std::vector<std::string> nodes;
    std::vector<std::string> params;
    for (size_t i = 1; i < w.size(); ++i) (w[i].find('=') == std::string::npos ? nodes : params).push_back(w[i]);
    if (nodes.size() != 5)
      throw NetlistError(where + ": garbled device line (want 4 nodes and a model, got " +
                         std::to_string(nodes.size()) + " words): '" + st + "'");
    Device d;
    d.name = w[0];
    d.line = ln;
    d.d = nodes[0];
    d.g = nodes[1];
    d.s = nodes[2];
    d.b = nodes[3];
    d.model = nodes[4];
    d.type = devices::device_type(d.model);
    if (!d.type) throw NetlistError(where + ": unknown device '" + d.model + "' (vardo12 draws sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8, sky130_fd_pr__pfet_01v8)");
    for (const auto& p : params) {
      const auto eq = p.find('=');
      const std::string k = lower(p.substr(0, eq)), v = p.substr(eq + 1);
      if (k == "w") d.w = parse_um(v, where);
      else if (k == "l") d.l = parse_um(v, where);
      else if ((k == "m" || k == "nf" || k == "mult") && v == "1") {}
      else throw NetlistError(where + ": parameter '" + p + "' is not read (W, L; m = nf = 1)");
    }
    if (!d.w || !d.l) throw NetlistError(where + ": device without W and L");
    std::string mapped;
    try {
      mapped = devices::device_name("sky130", d.type, d.w, d.l);
    } catch (const devices::DeviceError& e) {
      throw NetlistError(where + ": " + e.what());
    }
    if (mapped != d.model)
      throw NetlistError(where + ": " + d.name + " is " + d.model + " but its size maps to " + mapped);
    sc.devices.push_back(d);
  }
  if (sc.name.empty()) throw NetlistError(origin + ": no .subckt");
  const std::string at = origin + ":" + std::to_string(subckt_line);
  if (in_sub || !ended) throw NetlistError(at + ": .subckt " + sc.name + " has no .ends");
  std::set<std::string> ports(sc.ports.begin(), sc.ports.end());
  if (ports.size() != sc.ports.size()) throw NetlistError(at + ": a port is listed twice");
  // A cell with devices has the four supply ports; a cell with none (tap, fill) has the rails only.
  const std::vector<std::string> rails = {"VGND", "VPWR"};
  for (const auto& p : sc.devices.empty() ? rails : supply_ports())
    if (!ports.count(p)) throw NetlistError(at + ": missing port " + p + " in .subckt " + sc.name);
  if (sc.devices.empty() && sc.ports.size() != rails.size())
    throw NetlistError(at + ": a cell with no device has only the ports VGND and VPWR");
  std::set<std::string> used;
  for (const auto& d : sc.devices) used.insert({d.d, d.g, d.s, d.b});
  if (!sc.devices.empty())
    for (const auto& p : sc.ports)
      if (!used.count(p)) throw NetlistError(at + ": port " + p + " of " + sc.name + " touches no device");
  for (const auto& d : sc.devices) {
    if (d.type == 'n' && d.b != "VNB") throw NetlistError(origin + ":" + std::to_string(d.line) + ": nfet body must be VNB");
    if (d.type == 'p' && d.b != "VPB") throw NetlistError(origin + ":" + std::to_string(d.line) + ": pfet body must be VPB");
  }
  for (const auto& g : sc.symmetric)
    for (const auto& n : g)
      if (!ports.count(n)) throw NetlistError(at + ": symmetric input " + n + " is not a port");
  for (const auto& [name, count] : sc.fingers)
    if (std::none_of(sc.devices.begin(), sc.devices.end(), [&](const Device& d) { return d.name == name; }))
      throw NetlistError(at + ": finger count of " + name + ", which is no device");
  for (const auto& [name, weight] : sc.weights)
    if (!ports.count(name)) throw NetlistError(at + ": threshold weight names " + name + ", which is not a port");
  if (sc.threshold_m && !sc.aggregate.empty()) throw NetlistError(at + ": a cell is a threshold or an aggregate cell, not both");
  std::vector<std::string> loads;
  for (const auto& [name, weight] : sc.aggregate) loads.push_back(name);
  if (sc.threshold_m) loads.push_back(sc.load);
  for (const auto& name : loads) {
    const auto it = std::find_if(sc.devices.begin(), sc.devices.end(), [&](const Device& d) { return d.name == name; });
    if (it == sc.devices.end() || it->type != 'p') throw NetlistError(at + ": load " + name + " is not a pfet of the cell");
  }
  return sc;
}

Subckt read_subckt(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw NetlistError(path + ": cannot read the schematic");
  std::stringstream ss;
  ss << in.rdbuf();
  return parse_subckt(ss.str(), path);
}

}  // namespace vardo::netlist
