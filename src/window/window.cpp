#include "vardo/window.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <sys/wait.h>

#include "vardo/problem.hpp"
#include "vardo/devices.hpp"
#include "vardo/netlist.hpp"
#include "vardo/template.hpp"
#include "vardo/text.hpp"

namespace vardo::window {

namespace {

using text::fmt;
using text::lower;
using text::quote;
using text::split;

std::string read_text(const std::string& path, const char* what) { return text::read_text<WindowError>(path, what); }
double number(const std::string& t, const std::string& where) { return text::number<WindowError>(t, where); }

// CELL AND NETLIST
struct Load {
  netlist::Device device;
  int weight = 0;
  std::string node;  // the signal end (F)
  std::string gate;  // what turns it on: VGND (always) or an input
};

struct Cell {
  bool aggregate = false;
  int m = 0;
  bool sense_high = false;
  std::vector<int> weight;  // a threshold cell's unit fingers on each input
  std::vector<Load> loads;
  std::vector<std::string> ports, inputs;
  std::string output;
  std::string bias;  // the cell that drives VBP, for biased loads
};

const std::string kBiasPort = "VBP";
constexpr double kRailBand = 0.05;  // V

// A load on VBP is always on, or switched by a pfet between it and VPWR.
Load biased_load(const Cell& c, const netlist::Subckt& sc, const netlist::Device& d, int weight) {
  if (d.s == "VPWR" || d.d == "VPWR") return {d, weight, d.d == "VPWR" ? d.s : d.d, "VGND"};
  std::vector<const netlist::Device*> found;
  for (const auto& q : sc.devices) {
    if (q.type != 'p' || q.g == kBiasPort || &q == &d) continue;
    const bool top = q.s == "VPWR" || q.d == "VPWR";
    const std::string other = q.d == "VPWR" ? q.s : q.d;
    if (top && (other == d.s || other == d.d)) found.push_back(&q);
  }
  if (found.size() != 1)
    throw WindowError(sc.name + ": biased load " + d.name + " has " + std::to_string(found.size()) +
                      " switches between it and VPWR (one expected)");
  const std::string inner = found[0]->d == "VPWR" ? found[0]->s : found[0]->d;
  const std::string gate = found[0]->g;
  if (gate != "VGND" && std::find(c.inputs.begin(), c.inputs.end(), gate) == c.inputs.end())
    throw WindowError(sc.name + ": the switch of " + d.name + " has its gate on " + gate + ", neither VGND nor an input");
  return {d, weight, d.d == inner ? d.s : d.d, gate};
}

Cell read_cell(const Options& o) {
  const auto sc = netlist::read_subckt(o.root + "/cells/" + o.cell + "/" + o.cell + ".spice");
  if (!sc.threshold_m && sc.aggregate.empty())
    throw WindowError(o.cell + ": the schematic has no '* vardo threshold m=M load=DEVICE' or '* vardo aggregate' line");
  Cell c;
  c.m = sc.threshold_m;
  c.aggregate = !sc.aggregate.empty();
  c.ports = sc.ports;
  c.bias = sc.bias;
  const bool vbp = std::find(c.ports.begin(), c.ports.end(), kBiasPort) != c.ports.end();
  if (vbp != !c.bias.empty()) throw WindowError(o.cell + ": a VBP port and a '* vardo bias CELL' line come together");
  const auto pins = cellgen::make_problem(sc).pins;
  for (const auto& port : sc.ports) {
    const auto it = pins.find(port);
    if (it == pins.end() || port == kBiasPort) continue;
    if (it->second == "input") {
      c.inputs.push_back(port);
    } else {
      if (!c.output.empty()) throw WindowError(o.cell + ": more than one output port");
      c.output = port;
    }
  }
  if (c.output.empty()) throw WindowError(o.cell + ": no output port");
  std::vector<std::pair<std::string, int>> named = sc.aggregate;
  if (!c.aggregate) named = {{sc.load, c.m}};
  for (const auto& [name, weight] : named)
    for (const auto& d : sc.devices) {
      if (d.name != name) continue;
      if (d.g == kBiasPort) c.loads.push_back(biased_load(c, sc, d, weight));
      else c.loads.push_back({d, weight, d.d == "VPWR" ? d.s : d.d, d.g});
    }
  c.sense_high = sc.sense_high;
  c.weight.assign(c.inputs.size(), 1);
  for (const auto& [name, weight] : sc.weights) {
    const auto at = std::find(c.inputs.begin(), c.inputs.end(), name);
    if (at == c.inputs.end()) throw WindowError(o.cell + ": threshold weight on " + name + ", which is not an input");
    c.weight[at - c.inputs.begin()] = weight;
  }
  int most = 0;
  for (int w : c.weight) most += w;
  if (!c.aggregate && (c.m < 1 || c.m > most))
    throw WindowError(o.cell + ": threshold m = " + std::to_string(c.m) + " with inputs of " + std::to_string(most) + " units");
  for (const auto& l : c.loads)
    if (l.gate != "VGND" && std::find(c.inputs.begin(), c.inputs.end(), l.gate) == c.inputs.end())
      throw WindowError(o.cell + ": load " + l.device.name + " has its gate on " + l.gate + ", neither VGND, VBP nor an input");
  return c;
}

// Whether load j conducts in a word: its gate, or its switch's, tied low or on an input that is low.
bool conducts(const Cell& c, size_t j, const Vector& v) {
  const auto& g = c.loads[j].gate;
  if (g == "VGND") return true;
  const auto it = std::find(c.inputs.begin(), c.inputs.end(), g);
  return !v.on[it - c.inputs.begin()];
}

// Copies the netlist with every finger of load j drawn as w={W*wscaleJ}; returns each load's
// total W and its narrowest finger.
// The netlist's lines with each '+' continuation joined to the line before it.
std::vector<std::string> joined_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string raw; std::getline(in, raw);) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    const auto first = raw.find_first_not_of(" \t");
    if (first != std::string::npos && raw[first] == '+' && !lines.empty()) lines.back() += " " + raw.substr(first + 1);
    else lines.push_back(raw);
  }
  return lines;
}

std::vector<std::pair<double, double>> rewrite_loads(const std::string& text, const Options& o, const Cell& c, std::string* out) {
  const auto lines = joined_lines(text);
  std::vector<std::pair<double, double>> width(c.loads.size(), {0.0, 1e9});
  std::vector<int> fingers(c.loads.size(), 0);
  bool inside = false, found = false;
  std::ostringstream os;
  for (auto line : lines) {
    const auto w = split(line);
    if (!w.empty() && lower(w[0]) == ".subckt") {
      if (w.size() < 2) throw WindowError(o.netlist + ": .subckt without a name");
      inside = w[1] == o.cell;
      if (inside) {
        if (found) throw WindowError(o.netlist + ": two .subckt " + o.cell);
        found = true;
        const std::vector<std::string> ports(w.begin() + 2, w.end());
        if (ports != c.ports) throw WindowError(o.netlist + ": .subckt " + o.cell + " ports differ from the schematic's");
      }
    } else if (!w.empty() && lower(w[0]) == ".ends") {
      inside = false;
    } else if (inside && !w.empty() && (std::tolower(w[0][0]) == 'x' || std::tolower(w[0][0]) == 'm')) {
      if (w.size() < 6) throw WindowError(o.netlist + ": garbled device line '" + line + "'");
      int match = -1;
      for (size_t j = 0; j < c.loads.size(); ++j) {
        const auto& d = c.loads[j].device;
        const std::set<std::string> ends = {lower(d.d), lower(d.s)};
        if (w[5] == d.model && lower(w[2]) == lower(d.g) && ends.count(lower(w[1])) && ends.count(lower(w[3])) &&
            lower(w[1]) != lower(w[3])) {
          if (match >= 0) throw WindowError(o.netlist + ": " + w[0] + " matches two loads");
          match = static_cast<int>(j);
        }
      }
      if (match >= 0) {
        bool has_width = false;
        std::string rebuilt = w[0];
        for (size_t i = 1; i < w.size(); ++i) {
          std::string t = w[i];
          if (lower(t).rfind("w=", 0) == 0) {
            const double v = number(t.substr(2), o.netlist + ": load " + w[0]);
            if (v <= 0) throw WindowError(o.netlist + ": load " + w[0] + " has W <= 0");
            width[match].first += v;
            width[match].second = std::min(width[match].second, v);
            t = "w={" + fmt(v) + "*wscale" + std::to_string(match) + "}";
            has_width = true;
          }
          rebuilt += " " + t;
        }
        if (!has_width) throw WindowError(o.netlist + ": load " + w[0] + " has no w=");
        ++fingers[match];
        line = rebuilt;
      }
    }
    os << line << "\n";
  }
  if (!found) throw WindowError(o.netlist + ": no .subckt " + o.cell);
  for (size_t j = 0; j < c.loads.size(); ++j) {
    const auto& d = c.loads[j].device;
    if (!fingers[j])
      throw WindowError(o.netlist + ": no load device (" + d.model + " gate " + d.g + " between " + d.d + " and " + d.s + ")");
    const double schematic = d.w / 200.0;
    if (std::fabs(width[j].first - schematic) > 0.01 * schematic)
      throw WindowError(o.netlist + ": load " + d.name + " W " + fmt(width[j].first) + " um against the schematic's " + fmt(schematic) + " um");
  }
  *out = os.str();
  return width;
}

// The ports of .subckt name in a netlist; exactly one such .subckt.
std::vector<std::string> subckt_ports(const std::string& text, const std::string& name, const std::string& origin) {
  std::vector<std::string> ports;
  int found = 0;
  for (const auto& line : joined_lines(text)) {
    const auto w = split(line);
    if (w.size() >= 2 && lower(w[0]) == ".subckt" && w[1] == name) {
      ++found;
      ports.assign(w.begin() + 2, w.end());
    }
  }
  if (found != 1) throw WindowError(origin + ": " + std::to_string(found) + " .subckt " + name + " (one expected)");
  return ports;
}

// DECK
// Every word is one point of a DC sweep of the source Vidx: input i follows a pwl of v(idx) that
// holds each word's bit around its integer index. One dc over a range of words costs about one
// op, where an op a word re-ran the models' setup each time (ten times slower at ss_100C_1v60).
// Each sweep's words sit in one block, those that set W_lo first; index -1 holds every input low.
struct Layout {
  std::vector<int> base, rising;                 // per sweep: first index, count of W_lo words
  std::vector<std::vector<size_t>> order;        // per sweep: word index at each position
};

Layout lay_out(const std::vector<std::vector<Vector>>& words) {
  Layout l;
  int next = 0;
  for (const auto& ws : words) {
    l.base.push_back(next);
    std::vector<size_t> order;
    for (const bool rises : {true, false})
      for (size_t k = 0; k < ws.size(); ++k)
        if (ws[k].rises == rises) order.push_back(k);
    l.rising.push_back(static_cast<int>(std::count_if(ws.begin(), ws.end(), [](const Vector& v) { return v.rises; })));
    next += static_cast<int>(order.size());
    l.order.push_back(order);
  }
  return l;
}

void inputs(std::ostringstream& d, const Cell& c, const std::vector<std::vector<Vector>>& words, const Layout& l, double vdd) {
  d << "Vidx idx 0 -1\n";
  for (size_t i = 0; i < c.inputs.size(); ++i) {
    d << "Bin" << i << " " << c.inputs[i] << " 0 V = pwl(v(idx), -1.5, 0, -0.6, 0";
    for (size_t j = 0; j < words.size(); ++j)
      for (size_t p = 0; p < l.order[j].size(); ++p) {
        const int at = l.base[j] + static_cast<int>(p);
        const std::string v = words[j][l.order[j][p]].on[i] ? fmt(vdd) : "0";
        d << "\n+ , " << fmt(at - 0.4) << ", " << v << ", " << fmt(at + 0.4) << ", " << v;
      }
    d << ")\n";
  }
}

// One load's sweep: the scan, then a bisection for each edge and the words read at it.
void sweep(std::ostringstream& d, const Options& o, const Cell& c, size_t j, const std::vector<Vector>& words, const Layout& l,
           double drawn) {
  const double ratio = std::pow(o.to / o.from, 1.0 / (o.scan - 1));
  const double tol = o.tolerance_um / drawn;
  const std::string tag = " " + std::to_string(j);
  const int count = static_cast<int>(words.size());
  // j past the last load: every load scaled together
  auto set = [&](const std::string& value) {
    std::string t;
    for (size_t i = 0; i < c.loads.size(); ++i)
      if (i == j || j == c.loads.size()) t += "alterparam wscale" + std::to_string(i) + " = " + value + "\n";
    return t;
  };
  // the dc plot's vectors, copied into the const plot, where the loop state lives
  auto dc = [&](int first, int last) {
    d << "  dc vidx " << l.base[j] + first << " " << l.base[j] + last << " 1\n";
    d << "  let yv = v(" << c.output << ")\n";
    d << "  let fv = v(xdut." << c.loads[std::min(j, c.loads.size() - 1)].node << ")\n";
    d << "  set pl = $curplot\n  setplot const\n  let yv = {$pl}.yv\n  let fv = {$pl}.fv\n  destroy $pl\n";
  };

  d << "let s = " << fmt(o.from) << "\nlet n = 0\nwhile n lt " << o.scan << "\n";
  d << set("$&s") << "  reset\n";
  dc(0, count - 1);
  // a dc of one point leaves a scalar, which ngspice will not index
  auto at = [](const std::string& v, int p, int size) { return size == 1 ? v : v + "[" + std::to_string(p) + "]"; };
  for (int p = 0; p < count; ++p)
    d << "  let t = " << at("yv", p, count) << "\n  echo \"vardo-scan" << tag << " $&n $&s " << l.order[j][p] << " $&t\"\n";
  d << "  let s = s * " << fmt(ratio) << "\n  let n = n + 1\nend\n";

  for (const bool rises : {true, false}) {
    const std::string side = rises ? "high" : "low";
    const int first = rises ? 0 : l.rising[j], last = rises ? l.rising[j] - 1 : count - 1;
    if (first > last) continue;  // judge_log refuses a load whose words miss a side
    const bool high = words[l.order[j][first]].high;
    for (int p = first; p <= last; ++p)
      if (words[l.order[j][p]].high != high) throw WindowError("the words of one edge must all put Y on one rail");
    d << "let a = " << fmt(o.from) << "\nlet b = " << fmt(o.to) << "\n";
    d << "while b - a gt " << fmt(tol) << "\n  let c = (a + b) / 2\n" << set("$&c") << "  reset\n";
    dc(first, last);
    d << "  let ok = vecmin(yv " << (high ? "ge yhigh" : "le ylow") << ")\n";
    d << "  if ok\n    let " << (rises ? "b" : "a") << " = c\n  else\n    let " << (rises ? "a" : "b") << " = c\n  end\nend\n";
    d << "echo \"vardo-edge" << tag << " " << side << " $&a $&b\"\n";
    d << set(rises ? "$&b" : "$&a") << "reset\n";
    dc(first, last);
    for (int p = first; p <= last; ++p)
      d << "let t = " << at("yv", p - first, last - first + 1) << "\nlet u = " << at("fv", p - first, last - first + 1)
        << "\necho \"vardo-at" << tag << " " << l.order[j][p] << " $&t $&u\"\n";
  }
  d << set("1") << "reset\n";
}

std::string deck(const Options& o, const Cell& c, const std::vector<std::vector<Vector>>& words, const std::string& netlist_path,
                 const std::vector<std::pair<double, double>>& width, const std::vector<std::string>& bias_ports) {
  std::ostringstream d;
  d << "* vardo window " << o.cell << "\n";
  d << ".include " << o.header << "\n";
  d << ".include " << netlist_path << "\n";
  for (size_t j = 0; j < c.loads.size(); ++j) d << ".param wscale" << j << "=1\n";
  d << "Xdut";
  for (const auto& p : c.ports) {
    if (p == "VGND" || p == "VNB") d << " 0";
    else if (p == "VPWR" || p == "VPB") d << " vpwr";
    else d << " " << p;
  }
  d << " " << o.cell << "\n";
  if (!c.bias.empty()) {
    d << "Xbias";
    for (const auto& p : bias_ports) {
      if (p == "VGND" || p == "VNB") d << " 0";
      else if (p == "VPWR" || p == "VPB") d << " vpwr";
      else if (p == kBiasPort) d << " " << p;
      else throw WindowError(c.bias + ": port " + p + " is neither a supply nor VBP");
    }
    d << " " << c.bias << "\n";
  }
  d << "Vdd vpwr 0 " << fmt(o.vdd) << "\n";
  const Layout l = lay_out(words);
  inputs(d, c, words, l, o.vdd);
  d << ".control\nset num_threads=1\n";
  if (!c.bias.empty()) d << "op\necho \"vardo-bias $&v(" << kBiasPort << ")\"\ndestroy all\nsetplot const\n";
  d << "let yhigh = " << fmt(0.9 * o.vdd) << "\nlet ylow = " << fmt(0.1 * o.vdd) << "\n";
  double total = 0;
  for (const auto& w : width) total += w.first;
  for (size_t j = o.joint_only ? width.size() : 0; j < words.size(); ++j)
    sweep(d, o, c, j, words[j], l, j < width.size() ? width[j].first : total);
  d << "echo \"vardo-done\"\n.endc\n.end\n";
  return d.str();
}

}  // namespace

// RESULT
Result judge_log(const std::string& log, const Options& o, const std::vector<Vector>& words, double drawn) {
  const int nw = static_cast<int>(words.size());
  std::vector<std::vector<int>> pass(o.scan, std::vector<int>(nw, -1));
  std::vector<double> scale(o.scan, 0);
  std::map<std::string, std::pair<double, double>> edge;
  std::vector<int> at_seen(nw, 0);
  std::vector<double> at_f(nw, 0), at_y(nw, 0);
  bool done = false;
  std::istringstream in(log);
  int ln = 0;
  for (std::string line; std::getline(in, line);) {
    ++ln;
    const auto w = split(line);
    const std::string where = "ngspice log line " + std::to_string(ln);
    if (w.empty()) continue;
    if (w[0] == "vardo-scan") {
      if (w.size() != 5) throw WindowError(where + ": garbled '" + line + "'");
      const int n = static_cast<int>(number(w[1], where)), k = static_cast<int>(number(w[3], where));
      if (n < 0 || n >= o.scan || k < 0 || k >= nw || pass[n][k] != -1) throw WindowError(where + ": unexpected '" + line + "'");
      scale[n] = number(w[2], where);
      const double y = number(w[4], where);
      pass[n][k] = words[k].high ? y >= 0.9 * o.vdd : y <= 0.1 * o.vdd;
    } else if (w[0] == "vardo-edge") {
      if (w.size() != 4 || (w[1] != "high" && w[1] != "low") || edge.count(w[1])) throw WindowError(where + ": garbled '" + line + "'");
      edge[w[1]] = {number(w[2], where), number(w[3], where)};
    } else if (w[0] == "vardo-at") {
      if (w.size() != 4) throw WindowError(where + ": garbled '" + line + "'");
      const int k = static_cast<int>(number(w[1], where));
      if (k < 0 || k >= nw || at_seen[k]++) throw WindowError(where + ": unexpected '" + line + "'");
      at_y[k] = number(w[2], where);
      at_f[k] = number(w[3], where);
    } else if (w[0] == "vardo-done") {
      done = true;
    } else if (lower(line).find("error") != std::string::npos) {
      throw WindowError(where + ": " + line);
    }
  }
  if (!done || edge.size() != 2) throw WindowError("ngspice stopped before the end of the deck");
  if (std::none_of(words.begin(), words.end(), [](const Vector& v) { return v.rises; }) ||
      std::all_of(words.begin(), words.end(), [](const Vector& v) { return v.rises; }))
    throw WindowError("a load's words must set both edges");
  for (int n = 0; n < o.scan; ++n)
    for (int k = 0; k < nw; ++k)
      if (pass[n][k] == -1) throw WindowError("ngspice log lacks scan point " + std::to_string(n) + " of word " + std::to_string(k));
  for (int k = 0; k < nw; ++k)
    if (at_seen[k] != 0 && at_seen[k] != 1) throw WindowError("word " + std::to_string(k) + " read twice at its edge");

  // Each word passes on one side of one W only, or everywhere (a word of no ones needs no load).
  // The window is where all pass, so its edges must lie inside the sweep.
  int first_high = 0, last_low = o.scan - 1;
  bool rising_fail_at_start = false, falling_fail_at_end = false;
  for (int k = 0; k < nw; ++k) {
    int flips = 0;
    for (int n = 1; n < o.scan; ++n) flips += pass[n][k] != pass[n - 1][k];
    const bool start = pass[0][k], end = pass[o.scan - 1][k];
    const std::string name = "word " + std::to_string(k) + (words[k].high ? " (Y high)" : " (Y low)");
    if (flips > 1) throw WindowError(name + ": pass and fail alternate over the scan");
    if (words[k].rises) {
      if (!end) throw WindowError(name + ": fails at the sweep end, so W_lo lies above the sweep");
      rising_fail_at_start = rising_fail_at_start || !start;
      int n = 0;
      while (!pass[n][k]) ++n;
      first_high = std::max(first_high, n);
    } else {
      if (!start) throw WindowError(name + ": fails at the sweep start, so W_hi lies below the sweep");
      falling_fail_at_end = falling_fail_at_end || !end;
      int n = o.scan - 1;
      while (!pass[n][k]) --n;
      last_low = std::min(last_low, n);
    }
  }
  if (!rising_fail_at_start) throw WindowError("every word that sets W_lo passes at the sweep start, so W_lo lies below the sweep");
  if (!falling_fail_at_end) throw WindowError("every word that sets W_hi passes at the sweep end, so W_hi lies above the sweep");

  Result r;
  r.drawn_um = o.drawn_um > 0 ? o.drawn_um : drawn;
  const double lo = edge["high"].second, hi = edge["low"].first;
  // Each bisection must land in the scan's bracket of its edge. It stops within its tolerance,
  // so its pass end may lie that far past the scan point; ngspice prints six digits.
  const double slack = o.tolerance_um / drawn + 1e-5 * o.to;
  if (lo < scale[first_high - 1] - slack || lo > scale[first_high] + slack)
    throw WindowError("bisection puts W_lo outside the scan's bracket");
  if (hi < scale[last_low] - slack || hi > scale[last_low + 1] + slack)
    throw WindowError("bisection puts W_hi outside the scan's bracket");
  r.lo_um = lo * drawn;
  r.hi_um = hi * drawn;
  r.margin = margin_pct(r.drawn_um, r.lo_um, r.hi_um);
  r.f_at_lo = 1e9;
  r.f_at_hi = -1e9;
  for (int k = 0; k < nw; ++k) {
    if (!at_seen[k]) throw WindowError("word " + std::to_string(k) + " was not read at its edge");
    const bool ok = words[k].high ? at_y[k] >= 0.9 * o.vdd : at_y[k] <= 0.1 * o.vdd;
    if (!ok) throw WindowError("word " + std::to_string(k) + " fails at its own edge");
    if (words[k].rises) r.f_at_lo = std::min(r.f_at_lo, at_f[k]);
    else r.f_at_hi = std::max(r.f_at_hi, at_f[k]);
    ++(words[k].high ? r.high_words : r.low_words);
  }
  return r;
}

namespace {

// Calls visit with every set of k of the indices 0..n-1, in lexicographic order.
void each_subset(int n, int k, const std::function<void(const std::vector<int>&)>& visit) {
  if (k < 0 || k > n) return;
  std::vector<int> pick(k);
  for (int i = 0; i < k; ++i) pick[i] = i;
  while (true) {
    visit(pick);
    int i = k - 1;
    while (i >= 0 && pick[i] == n - k + i) --i;
    if (i < 0) return;
    ++pick[i];
    for (int j = i + 1; j < k; ++j) pick[j] = pick[j - 1] + 1;
  }
}

}  // namespace

std::vector<Vector> threshold_vectors(int inputs, int m) {
  if (inputs < 1 || m < 1 || m > inputs) throw WindowError("threshold vectors: m must lie in 1.." + std::to_string(inputs));
  std::vector<Vector> out;
  for (const int ones : {m - 1, m})
    each_subset(inputs, ones, [&](const std::vector<int>& pick) {
      Vector v;
      v.on.assign(inputs, false);
      for (int i : pick) v.on[i] = true;
      v.high = v.rises = ones == m - 1;
      out.push_back(v);
    });
  return out;
}

std::vector<Vector> weighted_vectors(const std::vector<int>& weight, int m, bool sense_high) {
  int most = 0;
  for (int w : weight) {
    if (w < 1) throw WindowError("weighted vectors: a weight below 1");
    most += w;
  }
  if (weight.empty() || m < 1 || m > most) throw WindowError("weighted vectors: m must lie in 1.." + std::to_string(most));
  std::vector<Vector> out;
  const int n = static_cast<int>(weight.size());
  for (const int sum : {m - 1, m}) {
    // index sets in lexicographic order, as each_subset gives them for unit weights
    std::vector<bool> on(n, false);
    std::function<void(int, int)> pick = [&](int from, int left) {
      if (left == 0) {
        Vector v;
        v.on = on;
        v.rises = sum == m - 1;
        v.high = sense_high ? sum == m : sum == m - 1;
        out.push_back(v);
        return;
      }
      for (int i = from; i < n; ++i) {
        if (weight[i] > left) continue;
        on[i] = true;
        pick(i + 1, left - weight[i]);
        on[i] = false;
      }
    };
    pick(0, sum);
  }
  return out;
}

std::vector<Vector> aggregate_vectors(const std::vector<int>& weight, int fixed) {
  std::vector<int> data, control;
  for (size_t i = 0; i < weight.size(); ++i) {
    if (weight[i] < 0) throw WindowError("aggregate vectors: a negative weight");
    (weight[i] ? control : data).push_back(static_cast<int>(i));
  }
  if (data.empty() || control.size() > 16) throw WindowError("aggregate vectors: no data input, or too many load gates");
  std::vector<Vector> out;
  for (int setting = 0; setting < (1 << control.size()); ++setting) {
    int aw = fixed;
    std::vector<bool> base(weight.size(), false);
    for (size_t c = 0; c < control.size(); ++c) {
      base[control[c]] = (setting >> c) & 1;
      if (!base[control[c]]) aw += weight[control[c]];
    }
    for (const int ones : {aw - 1, aw})
      each_subset(static_cast<int>(data.size()), ones, [&](const std::vector<int>& pick) {
        Vector v;
        v.on = base;
        for (int i : pick) v.on[data[i]] = true;
        v.high = ones == aw;
        v.rises = !v.high;
        out.push_back(v);
      });
  }
  return out;
}

// An amplifier stuck at a rail leaves VBP there, and the windows would be those of static loads.
void check_vbp(double vbp, double vdd, const std::string& bias) {
  if (!(vbp >= kRailBand && vbp <= vdd - kRailBand))
    throw WindowError("the bias loop of " + bias + " did not settle: VBP is " + fmt(vbp) + " V, within " + fmt(kRailBand * 1000) +
                      " mV of a rail");
}

double margin_pct(double drawn, double lo, double hi) {
  if (!(drawn > 0)) throw WindowError("drawn W must be positive");
  return 100.0 * std::min(drawn - lo, hi - drawn) / drawn;
}

namespace {

std::vector<Vector> own_words(const Cell& c) {
  if (!c.aggregate) return weighted_vectors(c.weight, c.m, c.sense_high);
  std::vector<int> weight(c.inputs.size(), 0);
  int fixed = 0;
  for (const auto& l : c.loads) {
    if (l.gate == "VGND") {
      fixed += l.weight;
      continue;
    }
    const auto at = std::find(c.inputs.begin(), c.inputs.end(), l.gate) - c.inputs.begin();
    if (weight[at]) throw WindowError("two loads on one gate input " + l.gate);
    weight[at] = l.weight;
  }
  return aggregate_vectors(weight, fixed);
}

}  // namespace

CellResult measure_cell(const Options& given, const std::vector<Vector>& words) {
  Options o = given;
  for (auto* path : {&o.netlist, &o.header, &o.dir})
    if (!path->empty()) *path = std::filesystem::absolute(*path).string();
  if (o.cell.empty()) throw WindowError("no cell named");
  if (!(o.vdd > 0)) throw WindowError("no supply voltage (SIGNOFF_VDD or --vdd)");
  if (o.dir.empty()) throw WindowError("no run folder (SIGNOFF_DIR or --dir)");
  if (!(o.from > 0 && o.to > o.from) || o.scan < 3 || !(o.tolerance_um > 0)) throw WindowError("bad sweep");
  const Cell c = read_cell(o);
  read_text(o.header, "model header");
  for (const auto& v : words)
    if (v.on.size() != c.inputs.size()) throw WindowError("a word does not have one bit an input");
  bool any_high = false, any_low = false;
  for (const auto& v : words) (v.high ? any_high : any_low) = true;
  if (!any_high || !any_low) throw WindowError("the words must hold both Y-high and Y-low words");

  // each load is judged on the words in which it conducts
  std::vector<std::vector<Vector>> mine(c.loads.size());
  for (size_t j = 0; j < c.loads.size(); ++j)
    for (const auto& v : words)
      if (conducts(c, j, v)) mine[j].push_back(v);
  // several loads: one more sweep of all of them together, on every word
  if (c.loads.size() > 1) mine.push_back(words);
  if (o.joint_only && c.loads.size() < 2) throw WindowError(o.cell + ": a sweep of all loads together needs several loads");
  const size_t first = o.joint_only ? c.loads.size() : 0;

  std::string netlist;
  const auto width = rewrite_loads(read_text(o.netlist, "netlist"), o, c, &netlist);
  // the kit has no model for a finger narrower than the map allows
  for (size_t j = 0; j < c.loads.size(); ++j) {
    const double least = width[j].second * o.from;
    try {
      devices::device_name("sky130", 'p', static_cast<rules::Coord>(std::ceil(least * 200 - 1e-6)), c.loads[j].device.l);
    } catch (const devices::DeviceError& e) {
      throw WindowError("the sweep start " + fmt(o.from) + " x W leaves a finger of " + c.loads[j].device.name + " of " + fmt(least) +
                        " um: " + e.what());
    }
  }
  const std::string net_path = o.dir + "/window_" + o.cell + ".spice";
  const std::string deck_path = o.dir + "/window_" + o.cell + ".sp";
  const std::string log_path = o.dir + "/window_" + o.cell + ".txt";
  const std::string err_path = o.dir + "/window_" + o.cell + ".err";
  {
    std::ofstream n(net_path), d(deck_path);
    n << netlist;
    d << deck(o, c, mine, net_path, width, c.bias.empty() ? std::vector<std::string>{} : subckt_ports(netlist, c.bias, o.netlist));
    if (!n || !d) throw WindowError("cannot write in " + o.dir);
  }
  const std::string cmd = "cd " + quote(o.dir) + " && OMP_NUM_THREADS=1 " + quote(o.ngspice) + " -b " + quote(deck_path) +
                          " > " + quote(log_path) + " 2> " + quote(err_path);
  const int status = std::system(cmd.c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
    std::string first;
    for (const auto& path : {err_path, log_path}) {
      std::ifstream log(path);
      for (std::string line; first.empty() && std::getline(log, line);)
        if (lower(line).find("error") != std::string::npos) first = ": " + line;
    }
    throw WindowError("ngspice failed on " + deck_path + first);
  }
  // stderr holds warnings, written apart so that they never split a line of stdout
  std::istringstream err(read_text(err_path, "ngspice stderr"));
  for (std::string line; std::getline(err, line);)
    if (lower(line).find("error") != std::string::npos) throw WindowError("ngspice: " + line);

  // split stdout by load: "vardo-TAG J rest" goes to load J as "vardo-TAG rest"
  const std::string log = read_text(log_path, "ngspice log");
  std::vector<std::string> part(mine.size());
  bool done = false;
  int bias_lines = 0;
  double vbp = 0;
  std::istringstream in(log);
  for (std::string line; std::getline(in, line);) {
    const auto w = split(line);
    if (w.empty()) continue;
    if (w[0] == "vardo-done") {
      done = true;
    } else if (w[0] == "vardo-bias") {
      if (w.size() != 2 || bias_lines++) throw WindowError("ngspice log: garbled '" + line + "'");
      vbp = number(w[1], "ngspice log: VBP");
    } else if (w[0].rfind("vardo-", 0) == 0) {
      if (w.size() < 2 || w[1].find_first_not_of("0123456789") != std::string::npos || std::stoul(w[1]) >= mine.size())
        throw WindowError("ngspice log: garbled '" + line + "'");
      std::string rest = w[0];
      for (size_t i = 2; i < w.size(); ++i) rest += " " + w[i];
      part[std::stoul(w[1])] += rest + "\n";
    } else if (lower(line).find("error") != std::string::npos) {
      throw WindowError("ngspice log: " + line);
    }
  }
  if (!done) throw WindowError("ngspice stopped before the end of the deck");
  CellResult r;
  if (!c.bias.empty()) {
    if (bias_lines != 1) throw WindowError("ngspice log lacks VBP from " + c.bias);
    check_vbp(vbp, o.vdd, c.bias);
    r.biased = true;
    r.vbp = vbp;
  } else if (bias_lines) {
    throw WindowError("ngspice log: VBP of a cell with no bias");
  }
  r.margin = 1e9;
  for (size_t j = first; j < c.loads.size(); ++j) {
    Options oj = o;
    if (j) oj.drawn_um = 0;
    try {
      r.windows.push_back(judge_log(part[j] + "vardo-done\n", oj, mine[j], width[j].first));
    } catch (const WindowError& e) {
      throw WindowError(c.loads[j].device.name + ": " + e.what());
    }
    r.loads.push_back(c.loads[j].device.name);
    r.margin = std::min(r.margin, r.windows.back().margin);
  }
  if (mine.size() > c.loads.size()) {
    double total = 0;
    for (const auto& w : width) total += w.first;
    Options joint = o;
    joint.drawn_um = 0;
    try {
      r.joint = judge_log(part.back() + "vardo-done\n", joint, mine.back(), total);
    } catch (const WindowError& e) {
      throw WindowError(std::string("all loads together: ") + e.what());
    }
    r.has_joint = true;
  }
  return r;
}

CellResult measure_cell(const Options& o) { return measure_cell(o, own_words(read_cell(o))); }

Result measure(const Options& o, const std::vector<Vector>& words) {
  const auto r = measure_cell(o, words);
  if (r.windows.size() != 1) throw WindowError(o.cell + ": not a cell with one load");
  return r.windows[0];
}

Result measure(const Options& o) { return measure(o, own_words(read_cell(o))); }

Edges read_edges(const std::string& text, const std::string& bench, const std::string& corner, const std::string& lo_key,
                 const std::string& hi_key) {
  const std::string head = bench + " " + corner + ":";
  int found = 0;
  Edges e;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind(head, 0) != 0) continue;
    ++found;
    std::map<std::string, double> figure;
    std::istringstream fields(line.substr(head.size()));
    for (std::string f; std::getline(fields, f, ',');) {
      const auto w = split(f);
      if (w.size() != 1) throw WindowError("garbled figure '" + f + "' in '" + line + "'");
      const auto eq = w[0].find('=');
      if (eq == std::string::npos) throw WindowError("garbled figure '" + f + "' in '" + line + "'");
      figure[w[0].substr(0, eq)] = number(w[0].substr(eq + 1), head);
    }
    if (!figure.count(lo_key) || !figure.count(hi_key)) throw WindowError(head + " lacks " + lo_key + " or " + hi_key);
    e = {figure[lo_key], figure[hi_key]};
  }
  if (found != 1) throw WindowError(std::to_string(found) + " lines for " + head + " (one expected)");
  if (!(e.lo > 0 && e.hi > 0)) throw WindowError(head + " edges must be positive");
  return e;
}

double centre_scale(const std::vector<Edges>& corners) {
  if (corners.empty()) throw WindowError("no corner to centre on");
  double lo = 0, hi = 1e9;
  for (const auto& e : corners) {
    lo = std::max(lo, e.lo);
    hi = std::min(hi, e.hi);
  }
  return (lo + hi) / 2;
}

double centre(const std::vector<Edges>& corners, int fingers) { return fold_round(centre_scale(corners), fingers); }

double fold_round(double w_um, int fingers) {
  if (!(w_um > 0)) throw WindowError("a load W must be positive");
  const double most = tmpl::max_pdiff_w / 200.0;
  const int least = static_cast<int>(std::ceil(w_um / most - 1e-9));
  if (fingers && fingers < least) throw WindowError("a load of " + fmt(w_um) + " um needs " + std::to_string(least) + " fingers");
  const int n = fingers ? fingers : least;
  return std::round(w_um * 200 / n) * n / 200;
}

std::string set_load(const std::string& schematic, const std::string& load, double w_um) {
  std::string out;
  int found = 0;
  std::istringstream in(schematic);
  for (std::string line; std::getline(in, line);) {
    const auto w = split(line);
    if (!w.empty() && w[0] == load) {
      ++found;
      const auto at = lower(line).find(" w=");
      if (at == std::string::npos) throw WindowError("load " + load + " has no W=");
      auto end = line.find_first_of(" \t", at + 3);
      if (end == std::string::npos) end = line.size();
      line = line.substr(0, at + 3) + fmt(w_um) + line.substr(end);
    }
    out += line + "\n";
  }
  if (found != 1) throw WindowError("the schematic holds " + std::to_string(found) + " lines of load " + load);
  return out;
}

}  // namespace vardo::window
