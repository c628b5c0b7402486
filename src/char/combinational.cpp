#include "vardo/liberty.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <tuple>
#include <sstream>

#include "vardo/netlist.hpp"
#include "vardo/problem.hpp"
#include "vardo/text.hpp"

namespace vardo::liberty {

namespace {

const std::string kBiasPort = "VBP";
constexpr double kRailBand = 0.1;  // share of the swing a settled output may lie from its rail
constexpr double kVbpStep = 0.1;   // V, the swing of VBP for its capacitance

using text::fmt;

// CELL
struct Logic {
  std::string name;
  std::vector<std::string> ports, inputs;
  std::vector<int> weight;
  int m = 0;
  bool sense_high = false;  // Y = (sum >= m); else Y = !(sum >= m)
  std::string output;
  bool biased = false;
};

Logic read_logic(const Setup& s) {
  const auto sc = netlist::read_subckt(s.root + "/cells/" + s.cell + "/" + s.cell + ".spice");
  if (!sc.threshold_m) throw LibertyError(s.cell + ": the schematic has no '* vardo threshold' line, so it is no combinational cell of vardo char");
  Logic c;
  c.name = s.cell;
  c.ports = sc.ports;
  c.m = sc.threshold_m;
  c.sense_high = sc.sense_high;
  c.biased = std::find(sc.ports.begin(), sc.ports.end(), kBiasPort) != sc.ports.end();
  if (c.biased && s.bias_netlist.empty()) throw LibertyError(s.cell + ": its load is on VBP, and no bias cell netlist is given");
  const auto pins = cellgen::make_problem(sc).pins;
  for (const auto& port : sc.ports) {
    const auto it = pins.find(port);
    if (it == pins.end() || port == kBiasPort) continue;
    if (it->second == "input") {
      c.inputs.push_back(port);
    } else {
      if (!c.output.empty()) throw LibertyError(s.cell + ": more than one output");
      c.output = port;
    }
  }
  if (c.output.empty() || c.inputs.empty()) throw LibertyError(s.cell + ": no output or no input");
  if (c.inputs.size() > 12) throw LibertyError(s.cell + ": more than 12 inputs");
  c.weight.assign(c.inputs.size(), 1);
  for (const auto& [name, weight] : sc.weights) {
    const auto at = std::find(c.inputs.begin(), c.inputs.end(), name);
    if (at == c.inputs.end()) throw LibertyError(s.cell + ": weight on " + name + ", which is not an input");
    c.weight[at - c.inputs.begin()] = weight;
  }
  return c;
}

int sum(const Logic& c, unsigned word) {
  int total = 0;
  for (size_t i = 0; i < c.inputs.size(); ++i)
    if (word >> i & 1) total += c.weight[i];
  return total;
}

bool output(const Logic& c, unsigned word) { return (sum(c, word) >= c.m) == c.sense_high; }

std::string when(const Logic& c, unsigned word) {
  std::string w;
  for (size_t i = 0; i < c.inputs.size(); ++i) w += (i ? "&" : "") + std::string(word >> i & 1 ? "" : "!") + c.inputs[i];
  return w;
}

// The sum of products of the least input sets that reach m, inverted for sense low.
std::string function(const Logic& c) {
  std::vector<std::string> terms;
  const unsigned words = 1u << c.inputs.size();
  for (unsigned w = 0; w < words; ++w) {
    if (sum(c, w) < c.m) continue;
    bool least = true;
    for (size_t i = 0; i < c.inputs.size() && least; ++i)
      if ((w >> i & 1) && sum(c, w & ~(1u << i)) >= c.m) least = false;
    if (!least) continue;
    std::string t;
    for (size_t i = 0; i < c.inputs.size(); ++i)
      if (w >> i & 1) t += (t.empty() ? "" : "&") + c.inputs[i];
    terms.push_back(t);
  }
  std::string f;
  for (const auto& t : terms) f += (f.empty() ? "" : " | ") + std::string("(") + t + ")";
  return c.sense_high ? "(" + f + ")" : "!(" + f + ")";
}

// Words of the other inputs in which input k toggles Y (k's own bit clear).
std::vector<unsigned> side_states(const Logic& c, size_t k) {
  std::vector<unsigned> out;
  const unsigned words = 1u << c.inputs.size();
  for (unsigned w = 0; w < words; ++w)
    if (!(w >> k & 1) && output(c, w) != output(c, w | 1u << k)) out.push_back(w);
  if (out.empty()) throw LibertyError(c.name + ": input " + c.inputs[k] + " never toggles " + c.output);
  return out;
}

// DECK
struct Plan {
  std::vector<std::vector<unsigned>> sides;  // per arc
  double settle_ns = 0, settle_ns_per_pf = 0;
  double side_ns_per_pf = 0;  // the side-state runs need only the 50% crossing
  size_t mid_slew = 0, mid_load = 0;
};

std::string deck(const Setup& s, const Logic& c, const Plan& p) {
  const double vdd = s.corner.voltage;
  const size_t n = c.inputs.size();
  std::ostringstream d;
  d << "* vardo char " << c.name << " " << s.corner.name << "\n";
  d << model_header(s);
  d << ".include \"" << s.netlist << "\"\n";
  if (c.biased) d << ".include \"" << s.bias_netlist << "\"\n";
  d << ".param tr=0.1n ta=0.1n cl=1f\n";
  for (size_t i = 0; i < n; ++i) d << ".param l" << i << "=0 h" << i << "=0\n";
  d << supply_sources(vdd);
  d << "Xdut";
  for (const auto& port : c.ports) d << " " << (port == kBiasPort ? "VBPD" : port);
  d << " " << c.name << "\n";
  if (!s.fixture.empty()) d << s.fixture << "\n";
  d << "Cl " << c.output << " VGND {cl}\n";

  // Each input is the sum of its transient drive D and its bit of the word index, so one DC sweep
  // reads every word's static current and the transients run at index 0 (every bit low).
  d << "Vidx idx 0 0\n";
  for (size_t i = 0; i < n; ++i) {
    const std::string b = fmt(std::pow(2.0, static_cast<double>(i))), b2 = fmt(std::pow(2.0, static_cast<double>(i + 1)));
    d << "Vd" << i << " D" << i << " 0 pwl(0 {l" << i << "} {ta} {l" << i << "} {ta+tr} {h" << i << "})\n";
    d << "B" << i << " X" << i << " 0 V = v(D" << i << ") + " << fmt(vdd) << " * (floor(v(idx) / " << b << ") - 2 * floor(v(idx) / " << b2
      << "))\n";
    d << "Vm" << i << " X" << i << " " << c.inputs[i] << " 0\n";
  }
  if (c.biased) {
    // VBP's own capacitance: a step in series with the pin, zero in every run but the last
    d << ".param vs=0\nVbs VBPD VBP pwl(0 0 {ta} 0 {ta+tr} {vs})\n";
  }
  const double half = vdd / 2, low = 0.2 * vdd, high = 0.8 * vdd;
  d << ".control\n";

  // Loop state lives in the const plot; each analysis plot is copied from and destroyed.
  auto keep = [&](const std::vector<std::pair<std::string, std::string>>& copies) {
    d << "  set pl = $curplot\n  setplot const\n";
    for (const auto& [name, expr] : copies) d << "  let " << name << " = " << expr << "\n";
    d << "  destroy $pl\n";
  };

  // LEAKAGE: static supply current of every word
  const unsigned words = 1u << n;
  d << "setplot const\ndc vidx 0.5 " << fmt(words - 0.5) << " 1\n";
  keep({{"isup", "-{$pl}.vpwr#branch"}});
  d << "let w = 0\nwhile w lt " << words << "\n  let iw = isup[w]\n  echo \"vardo-leak $&w $&iw\"\n  let w = w + 1\nend\n";

  // One transient of one edge of input k from its settled state: D moves at ta, and the run
  // lasts h after it. Each edge starts from DC, because a first edge's kick on VBP took longer
  // than a half period to settle at ss_100C_1v60 and slowed the second edge by up to 8%.
  auto run = [&](size_t k, int edge, bool full) {
    d << "  alterparam l" << k << " = " << (edge == 1 ? "0" : fmt(vdd)) << "\n  alterparam h" << k << " = " << (edge == 1 ? fmt(vdd) : "0")
      << "\n";
    d << "  alterparam tr = $&tr\n  alterparam ta = $&ta\n  alterparam cl = $&cl\n  reset\n";
    d << "  let tend = tstop - 1e-12\n  set tas = \"$&ta\"\n  set tss = \"$&tstop\"\n  set tes = \"$&tend\"\n";
    d << "  tran $tsp $tss\n";
    d << "  meas tran ti when v(" << c.inputs[k] << ")=" << fmt(half) << " cross=1\n";
    d << "  meas tran ty when v(" << c.output << ")=" << fmt(half) << " cross=1\n";
    const std::string e = std::to_string(edge);
    if (!full) {
      keep({{"d" + e, "{$pl}.ty - {$pl}.ti"}});
      return;
    }
    d << "  meas tran ya when v(" << c.output << ")=" << fmt(low) << " cross=1\n";
    d << "  meas tran yb when v(" << c.output << ")=" << fmt(high) << " cross=1\n";
    d << "  meas tran qs integ i(vpwr) from=$tas to=$tss\n";
    d << "  meas tran qi integ i(vm" << k << ") from=$tas to=$tss\n";
    d << "  meas tran vy find v(" << c.output << ") at=$tes\n";
    keep({{"dg", "{$pl}.ty - {$pl}.ti"},
          {"tg", "abs({$pl}.yb - {$pl}.ya)"},
          {"qs", "{$pl}.qs"},
          {"qi", "{$pl}.qi"},
          {"vy", "{$pl}.vy"}});
  };
  // times of a grid point from vectors s (ns) and c (pF)
  auto times = [&](double ns_per_pf) {
    d << "  let tr = s / 0.6 * 1e-9\n  let cl = c * 1e-12\n  let ta = 0.1e-9\n";
    d << "  let h = tr + " << fmt(p.settle_ns * 1e-9) << " + c * " << fmt(ns_per_pf * 1e-9) << "\n";
    d << "  let tstop = ta + h\n";
    // The step limits how finely a 20-80% edge is resolved: a tenth of the fastest output edge
    // expected at this load (30 ps and 8 ps a fF), between 2 and 20 ps. At 20 ps throughout, the
    // slews at the smallest loads came out 3 ps long.
    d << "  let tsp = max(2e-12, min(20e-12, (30e-12 + c * 8e-9) / 10))\n  set tsp = \"$&tsp\"\n";
  };
  d << "compose slews values";
  for (double v : s.slews) d << " " << fmt(v);
  d << "\ncompose loads values";
  for (double v : s.loads) d << " " << fmt(v);
  d << "\n";

  for (size_t k = 0; k < n; ++k) {
    const auto& sides = p.sides[k];
    // SIDE STATES of arc k: every state that lets input k toggle Y runs once at the grid's middle
    // point; each edge keeps the state of its greatest delay, the first of equals.
    for (size_t i = 0; i < n; ++i) {
      if (i == k) continue;
      d << "compose lv" << i << " values";
      for (unsigned w : sides) d << " " << (w >> i & 1 ? fmt(vdd) : "0");
      d << "\n";
    }
    d << "let s = slews[" << p.mid_slew << "]\nlet c = loads[" << p.mid_load << "]\n";
    d << "let best1 = -1\nlet best2 = -1\nlet pick1 = 0\nlet pick2 = 0\nlet j = 0\nwhile j lt " << sides.size() << "\n";
    for (size_t i = 0; i < n; ++i) {
      if (i == k) continue;
      d << "  let lv = lv" << i << "[j]\n  alterparam l" << i << " = $&lv\n  alterparam h" << i << " = $&lv\n";
    }
    times(p.side_ns_per_pf);
    run(k, 1, false);
    run(k, 2, false);
    d << "  echo \"vardo-side " << k << " $&j $&d1 $&d2\"\n";
    d << "  if d1 gt best1\n    let best1 = d1\n    let pick1 = j\n  end\n";
    d << "  if d2 gt best2\n    let best2 = d2\n    let pick2 = j\n  end\n";
    d << "  let j = j + 1\nend\n";
    d << "echo \"vardo-pick " << k << " $&pick1 $&pick2\"\n";

    // GRID of arc k in each edge's slowest state
    for (int e = 1; e <= 2; ++e) {
      for (size_t i = 0; i < n; ++i) {
        if (i == k) continue;
        d << "let lv = lv" << i << "[pick" << e << "]\nalterparam l" << i << " = $&lv\nalterparam h" << i << " = $&lv\n";
      }
      d << "let a = 0\nwhile a lt " << s.slews.size() << "\n let b = 0\n while b lt " << s.loads.size() << "\n";
      d << "  let s = slews[a]\n  let c = loads[b]\n";
      times(p.settle_ns_per_pf);
      run(k, e, true);
      d << "  echo \"vardo-grid " << k << " " << e << " $&a $&b $&dg $&tg $&qs $&qi $&vy $&h\"\n";
      d << "  let b = b + 1\n end\n let a = a + 1\nend\n";
    }
    d << "alterparam l" << k << " = 0\nalterparam h" << k << " = 0\n";
  }
  if (c.biased) {
    d << "let s = slews[" << p.mid_slew << "]\nlet c = loads[" << p.mid_load << "]\n";
    times(p.settle_ns_per_pf);
    d << "  alterparam tr = $&tr\n  alterparam ta = $&ta\n  alterparam cl = $&cl\n  alterparam vs = " << fmt(kVbpStep) << "\n  reset\n";
    d << "  set tss = \"$&tstop\"\n  tran $tsp $tss\n  meas tran qv integ i(vbs) from=0 to=$tss\n";
    keep({{"qv", "{$pl}.qv"}});
    d << "  echo \"vardo-vbp $&qv\"\n";
  }
  d << "echo vardo-done\n.endc\n.end\n";
  return d.str();
}

Table grid_table(const Setup& s, const char* variable_1, const char* variable_2) {
  Table t;
  t.variable_1 = variable_1;
  t.variable_2 = variable_2;
  t.index_1 = s.slews;
  t.index_2 = s.loads;
  t.values.assign(s.slews.size(), std::vector<double>(s.loads.size(), NAN));
  return t;
}

}  // namespace

void check_pick(const std::vector<double>& delays, size_t picked, const std::string& what) {
  if (picked >= delays.size()) throw LibertyError(what + ": the picked side state " + std::to_string(picked) + " does not exist");
  if (delays[picked] < delays[slowest(delays)])
    throw LibertyError(what + ": the picked side state " + std::to_string(picked) + " is not the slowest");
}

Cell characterise_combinational(const Setup& s) {
  const Logic c = read_logic(s);
  if (s.slews.size() < 2 || s.loads.size() < 2) throw LibertyError("the grids need two points each");
  const double vdd = s.corner.voltage;
  const size_t n = c.inputs.size();
  Plan p;
  for (size_t k = 0; k < n; ++k) p.sides.push_back(side_states(c, k));
  // The output of vardo12_agg8_1 rises against its own reading inverter's nfet, at some 100 ps a
  // fF at ss_100C_1v60, so a run lasts 400 ns a pF of load past its edge to settle within 10%.
  p.settle_ns = 1.5;
  p.settle_ns_per_pf = 400;
  p.side_ns_per_pf = 200;
  p.mid_slew = s.slews.size() / 2;
  p.mid_load = s.loads.size() / 2;

  const std::string log = run_ngspice(s, "char_" + c.name, deck(s, c, p));
  const auto measures = read_measures(log, {{"leak", 2}, {"side", 4}, {"pick", 3}, {"grid", 10}, {"vbp", 1}});

  // READ BACK
  const unsigned words = 1u << n;
  std::vector<double> leak(words, NAN);
  std::vector<std::vector<std::pair<double, double>>> side(n);
  std::vector<std::pair<int, int>> pick(n, {-1, -1});
  struct Point {
    double delay = NAN, slew = NAN, qs = NAN, qi = NAN, vy = NAN, h = NAN;
  };
  std::map<std::tuple<size_t, int, size_t, size_t>, Point> grid;
  std::optional<double> vbp_charge;
  auto index = [](double v, size_t size, const std::string& what) {
    if (v < 0 || v >= static_cast<double>(size) || v != std::floor(v)) throw LibertyError("ngspice log: " + what + " index " + fmt(v) + " out of range");
    return static_cast<size_t>(v);
  };
  for (const auto& m : measures) {
    const auto& v = m.values;
    if (m.key == "leak") {
      leak[index(v[0], words, "word")] = v[1];
    } else if (m.key == "side") {
      const size_t k = index(v[0], n, "arc");
      if (index(v[1], p.sides[k].size(), "side state") != side[k].size()) throw LibertyError("ngspice log: side states out of order");
      side[k].push_back({v[2], v[3]});
    } else if (m.key == "pick") {
      const size_t k = index(v[0], n, "arc");
      pick[k] = {static_cast<int>(index(v[1], p.sides[k].size(), "pick")), static_cast<int>(index(v[2], p.sides[k].size(), "pick"))};
    } else if (m.key == "grid") {
      const size_t k = index(v[0], n, "arc");
      const int e = static_cast<int>(index(v[1], 3, "edge"));
      grid[{k, e, index(v[2], s.slews.size(), "slew"), index(v[3], s.loads.size(), "load")}] = {v[4], v[5], v[6], v[7], v[8], v[9]};
    } else if (m.key == "vbp") {
      vbp_charge = v[0];
    }
  }
  for (unsigned w = 0; w < words; ++w)
    if (!std::isfinite(leak[w]) || leak[w] < 0) throw LibertyError(c.name + ": no static current of word " + when(c, w));
  if (c.biased && !vbp_charge) throw LibertyError(c.name + ": no charge of VBP");

  Cell cell;
  cell.name = c.name;
  cell.area = lef_area(s.root + "/views/lef/" + c.name + ".lef");
  cell.pg_pins = supply_pg_pins();
  // R24: a ratioed cell draws its load current in every state where an input is on; that static
  // current is what leakage_power holds.
  for (unsigned w = 0; w < words; ++w) cell.leakage.push_back({leak[w] * vdd * 1e9, when(c, w)});
  cell.notes.push_back("leakage_power is the static supply current of each state times VDD: the load current of a ratioed cell");
  if (c.biased)
    cell.notes.push_back("static current and energy are of the cell alone: vardo12_bias_1 is fed from its own supply, VPWRB");
  cell.notes.push_back("each table holds the slowest side state of its edge at slew " + fmt(s.slews[p.mid_slew]) + " ns, load " +
                       fmt(s.loads[p.mid_load]) + " pF; no arc carries a when");

  Pin out;
  out.name = c.output;
  out.direction = Direction::output;
  out.function = function(c);
  out.max_capacitance = s.loads.back();
  double worst_slew = 0;
  std::vector<Pin> ins;
  for (size_t k = 0; k < n; ++k) {
    const std::string arc = c.name + " " + c.inputs[k] + " to " + c.output;
    if (side[k].size() != p.sides[k].size()) throw LibertyError(arc + ": " + std::to_string(side[k].size()) + " side states read of " + std::to_string(p.sides[k].size()));
    if (pick[k].first < 0) throw LibertyError(arc + ": no pick line");
    std::vector<double> d1, d2;
    for (const auto& [a, b] : side[k]) {
      d1.push_back(a);
      d2.push_back(b);
    }
    check_pick(d1, pick[k].first, arc + " (input rise)");
    check_pick(d2, pick[k].second, arc + " (input fall)");

    // edge 1 is the input's rise; Y rises on it for sense high
    const bool rise_first = c.sense_high;
    Timing t;
    t.related_pin = c.inputs[k];
    t.sense = c.sense_high ? Sense::positive_unate : Sense::negative_unate;
    auto cr = grid_table(s, kInputSlew, kOutputLoad), cf = cr, rt = cr, ft = cr;
    auto rp = grid_table(s, kPowerSlew, kOutputLoad), fp = rp;
    for (int e = 1; e <= 2; ++e) {
      const unsigned state = p.sides[k][e == 1 ? pick[k].first : pick[k].second];
      const bool y_rises = (e == 1) == rise_first;
      const unsigned final_word = e == 1 ? state | 1u << k : state;
      for (size_t a = 0; a < s.slews.size(); ++a)
        for (size_t b = 0; b < s.loads.size(); ++b) {
          const auto it = grid.find({k, e, a, b});
          if (it == grid.end()) throw LibertyError(arc + ": grid point " + std::to_string(a) + "," + std::to_string(b) + " missing");
          const auto& g = it->second;
          if (y_rises ? g.vy < (1 - kRailBand) * vdd : g.vy > kRailBand * vdd)
            throw LibertyError(arc + ": Y did not settle within the half period at slew " + fmt(s.slews[a]) + " ns, load " + fmt(s.loads[b]) + " pF");
          const double delay = g.delay * 1e9, slew = g.slew * 1e9;
          // supply charge less a run held in the final state over the same half, less the load's
          // CV^2 where the cell charges it (pJ)
          const double charge = -g.qs;
          double energy = (charge - leak[final_word] * g.h) * vdd * 1e12;
          if (y_rises) energy -= s.loads[b] * vdd * vdd;
          (y_rises ? cr : cf).values[a][b] = delay;
          (y_rises ? rt : ft).values[a][b] = slew;
          (y_rises ? rp : fp).values[a][b] = energy;
          worst_slew = std::max(worst_slew, slew);
        }
    }
    t.cell_rise = cr;
    t.cell_fall = cf;
    t.rise_transition = rt;
    t.fall_transition = ft;
    out.timing.push_back(t);
    InternalPower ip;
    ip.related_pin = c.inputs[k];
    ip.rise_power = rp;
    ip.fall_power = fp;
    out.internal_power.push_back(ip);

    // charge over swing at the middle point, each edge in its own slowest state
    Pin in;
    in.name = c.inputs[k];
    in.rise_capacitance = grid.at({k, 1, p.mid_slew, p.mid_load}).qi / vdd * 1e12;
    in.fall_capacitance = -grid.at({k, 2, p.mid_slew, p.mid_load}).qi / vdd * 1e12;
    if (!(*in.rise_capacitance > 0 && *in.fall_capacitance > 0)) throw LibertyError(arc + ": input charge of the wrong sign");
    in.capacitance = (*in.rise_capacitance + *in.fall_capacitance) / 2;
    in.max_transition = s.slews.back();
    ins.push_back(in);
  }
  out.max_transition = std::max(worst_slew, s.slews.back());
  if (c.biased) {
    Pin vbp;
    vbp.name = kBiasPort;
    vbp.capacitance = -*vbp_charge / kVbpStep * 1e12;
    if (!(*vbp.capacitance > 0)) throw LibertyError(c.name + ": VBP charge of the wrong sign");
    ins.push_back(vbp);
  }
  // pins in the order of the schematic's ports
  for (const auto& port : c.ports) {
    if (port == c.output) cell.pins.push_back(out);
    for (const auto& in : ins)
      if (in.name == port) cell.pins.push_back(in);
  }
  return cell;
}

}  // namespace vardo::liberty
