#include "vardo/char_seq.hpp"
#include "vardo/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

namespace vardo::char_seq {

using liberty::LibertyError;

namespace {

std::string fmt(double v) { return text::fmt(v, 12); }
using text::split;
double number(const std::string& t, const std::string& where) { return text::number<LibertyError>(t, where); }

constexpr double kNs = 1e-9;
constexpr double kPf = 1e-12;
constexpr double kFastSlew = 0.05;   // ns, the edges that only set a state
constexpr double kJudgeNs = 3;       // Q is read this long after the edge that decides it
constexpr double kPhaseNs = 3;       // least time between edges of a constraint run
// Each leakage state is held 400 ns. At tt_025C_1v80 the last 5 ns of a 20 ns hold still read
// 334 pA in state RESET_B&!CLK&Q against 196 pA after 400 ns, as internal nodes settle.
constexpr double kHoldNs = 400;
constexpr int kPoints = 16;          // points of each source's pwl

double ramp(double slew_ns) { return slew_ns / 0.6 * kNs; }  // 0-100% of a straight ramp, 20-80% = slew

// Q's own swing takes longer with a greater load.
double settle(double load_pf) { return (2 + 40 * load_pf) * kNs; }

// PIECEWISE-LINEAR SOURCES
// A point sits at base + with_x*x + with_a*a, at level + level_a*a/tp of the supply, where x is
// the bisected value (s) and a = min(tp, (x+tp)/2), the top of a pulse's ramp pair.
struct Point {
  double base = 0;
  int with_x = 0, with_a = 0;
  double level = 0, level_a = 0;
};

struct Wave {
  std::vector<Point> points;
  bool high = false;

  explicit Wave(bool start_high) : high(start_high) { points.push_back({0, 0, 0, start_high ? 1.0 : 0.0, 0}); }

  // an edge whose 50% point is at t50 (+x when with_x)
  void edge(double t50, double full, int with_x = 0) {
    const double from = high ? 1 : 0;
    high = !high;
    points.push_back({t50 - full / 2, with_x, 0, from, 0});
    points.push_back({t50 + full / 2, with_x, 0, 1 - from, 0});
  }

  // a pulse away from the present level, x wide at 50%; below its ramp time it is a triangle
  void pulse(double t50, double full) {
    const double from = high ? 1 : 0, sign = high ? -1 : 1;
    const double t0 = t50 - full / 2;
    points.push_back({t0, 0, 0, from, 0});
    points.push_back({t0, 0, 1, from, sign});
    // 0.1 ps keeps the pwl's times rising where the two tops meet
    points.push_back({t0 + full + 1e-13, 1, -1, from, sign});
    points.push_back({t0 + full, 1, 0, from, 0});
  }
};

struct Run {
  Wave clk{false}, rst{false};
  double tp = 1e-10;    // ramp of the pulse, if any
  double tstop = 0;
  double judge1 = 0, judge2 = 0;  // read Q here
  bool first_high = false;        // a pass has Q high at judge1 and low at judge2, or the reverse
  double pass = 0, fail = 0;      // bracket of x (s)
};

const std::vector<Constraint> kConstraints = {
    Constraint::recovery,       Constraint::removal,        Constraint::clk_high_q_rise,    Constraint::clk_high_q_fall,
    Constraint::clk_low_q_rise, Constraint::clk_low_q_fall, Constraint::reset_low_clk_high, Constraint::reset_low_clk_low};

// Sets judge2 after a last CLK rise that must toggle Q again; CLK is high or low at judge1.
void tail(Run& r, double tc, bool clk_high) {
  double t = r.judge1 + 0.2 * kNs + tc / 2;
  if (clk_high) {
    r.clk.edge(t, tc);
    t += kPhaseNs * kNs;
  }
  r.clk.edge(t, tc);
  r.judge2 = t + kJudgeNs * kNs;
  r.tstop = r.judge2 + 0.1 * kNs;
}

// The runs of each constraint. Recovery: x is how long RESET_B rises before CLK (50% to 50%),
// and the rise must toggle Q. Removal: x is how long RESET_B rises after CLK, and the rise must
// leave Q low. Pulses: x is the width at 50%. A run passes when Q is within 10% of the rail it
// must take at a fixed time after the deciding edge (judge1), and the next CLK rise then
// toggles Q to the other rail (judge2), so a half-set latch fails too.
Run constraint_run(Constraint kind, double clk_slew, double rst_slew) {
  const double tc = ramp(clk_slew), tr = ramp(rst_slew), fast = ramp(kFastSlew);
  const double phase = kPhaseNs * kNs, judge = kJudgeNs * kNs;
  Run r;
  switch (kind) {
    case Constraint::recovery:
    case Constraint::removal: {
      const double most = 1 * kNs + tc + tr;
      const double clk50 = 1 * kNs + most + tr;
      const bool recovery = kind == Constraint::recovery;
      r.rst.edge(clk50, tr, recovery ? -1 : 1);
      r.clk.edge(clk50, tc);
      r.judge1 = clk50 + most + tr + judge;
      r.first_high = recovery;
      r.pass = most;
      r.fail = -most;
      tail(r, tc, true);
      break;
    }
    case Constraint::clk_high_q_rise:
    case Constraint::clk_high_q_fall: {
      const bool q_rise = kind == Constraint::clk_high_q_rise;
      r.rst.edge(0.5 * kNs, fast);
      const double most = 3 * kNs + tc;
      double clk50 = 1.5 * kNs + tc;
      // a whole CLK cycle sets Q high first
      if (!q_rise) {
        r.clk.edge(clk50, tc);
        r.clk.edge(clk50 + phase, tc);
        clk50 += 2 * phase;
      }
      r.clk.pulse(clk50, tc);
      r.tp = tc;
      r.judge1 = clk50 + most + tc + judge;
      r.first_high = q_rise;
      r.pass = most;
      r.fail = 0;
      tail(r, tc, false);
      break;
    }
    case Constraint::clk_low_q_rise:
    case Constraint::clk_low_q_fall: {
      const bool q_rise = kind == Constraint::clk_low_q_rise;
      r.rst.edge(0.5 * kNs, fast);
      const double most = 3 * kNs + tc;
      double t = 1 * kNs + tc;
      r.clk.edge(t, tc);
      // a second CLK rise takes Q low again
      if (q_rise) {
        r.clk.edge(t + phase, tc);
        r.clk.edge(t += 2 * phase, tc);
      }
      const double low50 = t + tc + phase;
      r.clk.pulse(low50, tc);
      r.tp = tc;
      r.judge1 = low50 + most + tc + judge;
      r.first_high = q_rise;
      r.pass = most;
      r.fail = 0;
      tail(r, tc, true);
      break;
    }
    case Constraint::reset_low_clk_high:
    case Constraint::reset_low_clk_low: {
      const bool high = kind == Constraint::reset_low_clk_high;
      r.rst.edge(0.5 * kNs, fast);
      const double most = 3 * kNs + tr;
      double t = 1 * kNs + tc;
      r.clk.edge(t, tc);
      if (!high) {
        t += phase;
        r.clk.edge(t, tc);
      }
      const double low50 = t + phase + tr;
      r.rst.pulse(low50, tr);
      r.tp = tr;
      r.judge1 = low50 + most + tr + judge;
      r.first_high = false;
      r.pass = most;
      r.fail = 0;
      tail(r, tc, high);
      break;
    }
  }
  return r;
}

std::string level(const Point& p) { return fmt(p.level); }

// Every point parameter of both sources, the pulse ramp and the load; the last point is held.
std::string set_run(const Run& r, double load_f) {
  std::ostringstream d;
  for (const auto& [prefix, wave] : {std::pair<std::string, const Wave*>{"c", &r.clk}, {"r", &r.rst}}) {
    if (wave->points.size() > static_cast<size_t>(kPoints)) throw LibertyError("a source needs more than 16 points");
    for (int i = 0; i < kPoints; ++i) {
      Point p = wave->points.back();
      if (i < static_cast<int>(wave->points.size())) {
        p = wave->points[i];
      } else {
        p.base = r.tstop + i * kNs;
        p.with_x = p.with_a = 0;
        if (p.level_a != 0) throw LibertyError("a pwl may not end on a pulse");
      }
      const std::string n = prefix + std::to_string(i);
      d << "alterparam " << n << "b = " << fmt(p.base) << "\nalterparam " << n << "x = " << p.with_x << "\nalterparam " << n
        << "a = " << p.with_a << "\nalterparam " << n << "v = " << level(p) << "\nalterparam " << n << "w = " << fmt(p.level_a)
        << "\n";
    }
  }
  d << "alterparam tp = " << fmt(r.tp) << "\nalterparam cl = " << fmt(load_f) << "\n";
  return d.str();
}

// Runs the circuit at x = $&c and sets ok (in the const plot) from Q at both judging times.
// An aborted tran (timestep too small) reports no error of its own, so every run reads Q at its
// stop time, which fails as a measure out of its interval.
std::string reach_end(const Run& r) { return "meas tran qend find v(q) at=" + fmt(r.tstop - 1e-12) + "\n"; }

// Should a run still abort, it is taken again once with 1 ps steps, and the retry is echoed so
// that run_ngspice can account for each abort. A largest step below the print step (5 ps and
// 4 ps) aborted far more runs, at their stop time.
std::string tran(double stop, const std::string& first) {
  const std::string t = fmt(stop);
  return first + "\nlet tl = time[length(time) - 1]\nif tl lt " + fmt(stop - 1e-15) + "\n  echo \"vardo-retry\"\n" +
         "  destroy $curplot\n  reset\n  tran 1p " + t + "\nend\n";
}

std::string tran(const Run& r) { return tran(r.tstop, "tran 5p " + fmt(r.tstop)); }

std::string judge_body(const Run& r) {
  std::ostringstream d;
  d << "  alterparam x = $&c\n  reset\n  " << tran(r) << "  " << reach_end(r);
  d << "  meas tran q1 find v(q) at=" << fmt(r.judge1) << "\n  meas tran q2 find v(q) at=" << fmt(r.judge2) << "\n";
  d << "  set pl = $curplot\n  setplot const\n  let q1 = {$pl}.q1\n  let q2 = {$pl}.q2\n  destroy $pl\n";
  if (r.first_high) d << "  let ok = (q1 ge yhigh) * (q2 le ylow)\n";
  else d << "  let ok = (q1 le ylow) * (q2 ge yhigh)\n";
  return d.str();
}

std::string bisection(Constraint kind, size_t i, size_t j, const Run& r, double load_f, int steps) {
  const std::string tag = std::string(name(kind)) + " " + std::to_string(i) + " " + std::to_string(j);
  std::ostringstream d;
  d << set_run(r, load_f);
  d << "let c = " << fmt(r.pass) << "\n" << judge_body(r) << "let okp = ok\n";
  d << "let c = " << fmt(r.fail) << "\n" << judge_body(r) << "let okf = ok\n";
  d << "echo \"vardo-bracket " << tag << " $&okp $&okf\"\n";
  d << "let a = " << fmt(r.pass) << "\nlet b = " << fmt(r.fail) << "\nlet n = 0\n";
  d << "while n lt " << steps << "\n  let c = (a + b) / 2\n" << judge_body(r);
  d << "  if ok\n    let a = c\n  else\n    let b = c\n  end\n  let n = n + 1\nend\n";
  d << "echo \"vardo-bisect " << tag << " $&a $&b $&n\"\n";
  return d.str();
}

// A grid of the CLK edges: Q rises at the first CLK rise and falls at the second.
Run delay_run(double slew, double load_pf) {
  const double tc = ramp(slew), fast = ramp(kFastSlew), period = tc + settle(load_pf);
  Run r;
  r.rst.edge(0.5 * kNs, fast);
  const double t1 = 1 * kNs + tc / 2;
  for (int k = 0; k < 4; ++k) r.clk.edge(t1 + k * period, tc);
  r.judge1 = t1 + period;
  r.judge2 = t1 + 3 * period;
  r.tstop = t1 + 4 * period;
  return r;
}

// RESET_B falls with CLK high and Q high, rises, and falls again with CLK low and Q high.
Run clear_run(double slew, double load_pf) {
  const double tr = ramp(slew), fast = ramp(kFastSlew), period = tr + settle(load_pf), phase = settle(load_pf);
  Run r;
  r.rst.edge(0.5 * kNs, fast);
  double t = 1 * kNs;
  r.clk.edge(t, fast);                // Q rises
  r.rst.edge(t += phase, tr);         // clear with CLK high
  r.judge1 = t;
  r.rst.edge(t += period, tr);
  r.clk.edge(t += period, fast);
  r.clk.edge(t += phase, fast);       // Q rises again
  r.clk.edge(t += phase, fast);
  r.rst.edge(t += phase, tr);         // clear with CLK low
  r.judge2 = t;
  r.tstop = t + period;
  return r;
}

const std::vector<std::string> kStates = {"!RESET_B&!CLK&!Q", "!RESET_B&CLK&!Q", "RESET_B&CLK&!Q",
                                          "RESET_B&!CLK&!Q",  "RESET_B&CLK&Q",   "RESET_B&!CLK&Q"};

Run leakage_run() {
  const double fast = ramp(kFastSlew), hold = kHoldNs * kNs;
  Run r;
  r.clk.edge(1 * hold, fast);
  r.rst.edge(2 * hold, fast);
  r.clk.edge(3 * hold, fast);
  r.clk.edge(4 * hold, fast);
  r.clk.edge(5 * hold, fast);
  r.tstop = 6 * hold;
  return r;
}

std::string header(const liberty::Setup& s, const std::string& title) {
  std::ostringstream d;
  d << title << "\n" << liberty::model_header(s) << "\n";
  d << ".include " << std::filesystem::absolute(s.netlist).string() << "\n";
  d << ".param vdd=" << fmt(s.corner.voltage) << " x=0 tp=1e-10 cl=1e-15\n";
  for (const std::string prefix : {"c", "r"})
    for (int i = 0; i < kPoints; ++i) {
      const std::string n = prefix + std::to_string(i);
      d << ".param " << n << "b=" << fmt(i * kNs) << " " << n << "x=0 " << n << "a=0 " << n << "v=0 " << n << "w=0\n";
    }
  d << ".param a={min(tp, (x + tp) / 2)}\n";
  d << "Vdd vpwr 0 {vdd}\n";
  // 1 ohm in series with each source: with the sources on the pins, runs at the slowest ramps
  // aborted on vrst#branch (timestep too small). It adds some 2 fs to the ramps.
  d << "Rclk clks clk 1\nRrst rsts rst 1\n";
  for (const auto& [source, prefix] : {std::pair<std::string, std::string>{"Vclk clks", "c"}, {"Vrst rsts", "r"}}) {
    d << source << " 0 pwl(";
    for (int i = 0; i < kPoints; ++i) {
      const std::string n = prefix + std::to_string(i);
      d << "\n+ {" << n << "b + " << n << "x * x + " << n << "a * a} {vdd * (" << n << "v + " << n << "w * a / tp)}";
    }
    d << ")\n";
  }
  d << "Xdut clk rst 0 0 vpwr vpwr q " << kCell << "\nCl q 0 {cl}\n";
  d << ".control\nset num_threads=1\n";
  d << "let yhigh = " << fmt(0.9 * s.corner.voltage) << "\nlet ylow = " << fmt(0.1 * s.corner.voltage) << "\n";
  return d.str();
}

void check_setup(const liberty::Setup& s) {
  if (s.netlist.empty() || !std::filesystem::is_regular_file(s.netlist))
    throw LibertyError(std::string(kCell) + ": no netlist '" + s.netlist + "'");
  if (!(s.corner.voltage > 0)) throw LibertyError(std::string(kCell) + ": corner " + s.corner.name + " has no voltage");
  if (s.slews.empty() || s.loads.empty()) throw LibertyError(std::string(kCell) + ": an empty slew or load grid");
  if (s.dir.empty()) throw LibertyError(std::string(kCell) + ": no run folder");
  std::ifstream in(s.netlist);
  bool found = false;
  for (std::string line; std::getline(in, line);) {
    const auto w = split(line);
    if (w.size() >= 2 && (w[0] == ".subckt" || w[0] == ".SUBCKT") && w[1] == kCell) {
      const std::vector<std::string> ports(w.begin() + 2, w.end());
      if (ports != std::vector<std::string>{"CLK", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"})
        throw LibertyError(s.netlist + ": ports of " + kCell + " differ from CLK RESET_B VGND VNB VPB VPWR Q");
      found = true;
    }
  }
  if (!found) throw LibertyError(s.netlist + ": no .subckt " + kCell);
}

std::vector<double> constraint_slews(const liberty::Setup& s, const Options& o) {
  if (!o.constraint_slews.empty()) return o.constraint_slews;
  if (s.slews.size() < 3) return s.slews;
  return {s.slews.front(), s.slews[s.slews.size() / 2], s.slews.back()};
}

// the span of a constraint's table: two slews for recovery and removal, one for pulse widths
bool two_slews(Constraint kind) { return kind == Constraint::recovery || kind == Constraint::removal; }

}  // namespace

const char* name(Constraint kind) {
  switch (kind) {
    case Constraint::recovery: return "recovery";
    case Constraint::removal: return "removal";
    case Constraint::clk_high_q_rise: return "clk_high_q_rise";
    case Constraint::clk_high_q_fall: return "clk_high_q_fall";
    case Constraint::clk_low_q_rise: return "clk_low_q_rise";
    case Constraint::clk_low_q_fall: return "clk_low_q_fall";
    case Constraint::reset_low_clk_high: return "reset_low_clk_high";
    case Constraint::reset_low_clk_low: return "reset_low_clk_low";
  }
  throw LibertyError("unknown constraint");
}

// DECK
std::string deck(const liberty::Setup& s, const Options& o) {
  check_setup(s);
  std::ostringstream d;
  d << header(s, "* vardo char " + std::string(kCell) + " " + s.corner.name);
  const double v = s.corner.voltage;

  // LEAKAGE
  {
    const Run r = leakage_run();
    d << set_run(r, s.loads.front() * kPf) << "reset\n" << tran(r.tstop, "tran 5p " + fmt(r.tstop) + " 0 50p") << reach_end(r);
    for (size_t k = 0; k < kStates.size(); ++k) {
      const double end = (k + 1) * kHoldNs * kNs;
      d << "meas tran i" << k << " avg i(vdd) from=" << fmt(end - 6 * kNs) << " to=" << fmt(end - 1 * kNs) << "\n";
      d << "meas tran v" << k << " find v(q) at=" << fmt(end - 1 * kNs) << "\n";
      d << "echo \"vardo-leak " << k << " $&i" << k << " $&v" << k << "\"\n";
    }
    d << "destroy all\n";
  }

  if (o.delays) {
    // CLK TO Q
    for (size_t i = 0; i < s.slews.size(); ++i)
      for (size_t j = 0; j < s.loads.size(); ++j) {
        const Run r = delay_run(s.slews[i], s.loads[j]);
        const double period = ramp(s.slews[i]) + settle(s.loads[j]);
        const double t0 = r.judge1 - period;  // the first rise's 50%
        const double start = t0 - ramp(s.slews[i]) / 2;
        d << set_run(r, s.loads[j] * kPf) << "reset\n" << tran(r) << reach_end(r);
        d << "meas tran dr trig v(clk) val=" << fmt(v / 2) << " rise=1 targ v(q) val=" << fmt(v / 2) << " rise=1\n";
        d << "meas tran df trig v(clk) val=" << fmt(v / 2) << " rise=2 targ v(q) val=" << fmt(v / 2) << " fall=1\n";
        d << "meas tran sr trig v(q) val=" << fmt(0.2 * v) << " rise=1 targ v(q) val=" << fmt(0.8 * v) << " rise=1\n";
        d << "meas tran sf trig v(q) val=" << fmt(0.8 * v) << " fall=1 targ v(q) val=" << fmt(0.2 * v) << " fall=1\n";
        // supply charge of each CLK edge, to just before the next edge's ramp
        for (int k = 0; k < 3; ++k) {
          const double from = start + k * period, to = from + period;
          d << "meas tran e" << k << " integ i(vdd) from=" << fmt(from) << " to=" << fmt(to) << "\n";
          if (k < 2) d << "meas tran c" << k << " integ i(vclk) from=" << fmt(from) << " to=" << fmt(to) << "\n";
        }
        d << "meas tran q1 find v(q) at=" << fmt(t0 + period - ramp(s.slews[i])) << "\n";
        d << "meas tran q2 find v(q) at=" << fmt(t0 + 3 * period - ramp(s.slews[i])) << "\n";
        d << "echo \"vardo-delay " << i << " " << j << " $&dr $&df $&sr $&sf $&e0 $&e1 $&e2 $&c0 $&c1 $&q1 $&q2\"\n";
        d << "destroy all\n";
      }

    // RESET_B TO Q
    for (size_t i = 0; i < s.slews.size(); ++i)
      for (size_t j = 0; j < s.loads.size(); ++j) {
        const Run r = clear_run(s.slews[i], s.loads[j]);
        const double tr = ramp(s.slews[i]), period = tr + settle(s.loads[j]);
        d << set_run(r, s.loads[j] * kPf) << "reset\n" << tran(r) << reach_end(r);
        d << "meas tran dh trig v(rst) val=" << fmt(v / 2) << " fall=1 targ v(q) val=" << fmt(v / 2) << " fall=1\n";
        d << "meas tran sh trig v(q) val=" << fmt(0.8 * v) << " fall=1 targ v(q) val=" << fmt(0.2 * v) << " fall=1\n";
        d << "meas tran dl trig v(rst) val=" << fmt(v / 2) << " fall=2 targ v(q) val=" << fmt(v / 2) << " fall=2\n";
        d << "meas tran sl trig v(q) val=" << fmt(0.8 * v) << " fall=2 targ v(q) val=" << fmt(0.2 * v) << " fall=2\n";
        const double fall = r.judge1 - tr / 2, rise = fall + period;
        d << "meas tran e0 integ i(vdd) from=" << fmt(fall) << " to=" << fmt(rise) << "\n";
        d << "meas tran c0 integ i(vrst) from=" << fmt(fall) << " to=" << fmt(rise) << "\n";
        d << "meas tran c1 integ i(vrst) from=" << fmt(rise) << " to=" << fmt(rise + period) << "\n";
        d << "echo \"vardo-clear " << i << " " << j << " $&dh $&sh $&dl $&sl $&e0 $&c0 $&c1\"\n";
        d << "destroy all\n";
      }
  }

  if (o.constraints) {
    const auto slews = constraint_slews(s, o);
    for (const auto kind : kConstraints)
      for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < (two_slews(kind) ? slews.size() : 1); ++j) {
          const double clk = kind == Constraint::reset_low_clk_high || kind == Constraint::reset_low_clk_low ? slews.front() : slews[i];
          const double rst = two_slews(kind) ? slews[j] : slews[i];
          d << bisection(kind, i, j, constraint_run(kind, clk, rst), o.constraint_load * kPf, o.steps);
        }
  }
  d << "echo \"vardo-done\"\n.endc\n.end\n";
  return d.str();
}

// LOG
Figures read_log(const std::string& log, const liberty::Setup& s, const Options& o) {
  Figures f;
  f.vdd = s.corner.voltage;
  f.slews = s.slews;
  f.loads = s.loads;
  f.constraint_slews = constraint_slews(s, o);
  const size_t ns = s.slews.size(), nl = s.loads.size(), nc = f.constraint_slews.size();
  const double v = f.vdd;
  auto grid = [&] { return std::vector<std::vector<double>>(ns, std::vector<double>(nl, NAN)); };
  f.clk_q_rise = f.clk_q_fall = f.q_rise_slew = f.q_fall_slew = f.energy_q_rise = f.energy_q_fall = grid();
  f.reset_q = f.reset_q_slew = f.energy_reset = grid();
  f.energy_clk_fall.assign(ns, NAN);
  std::vector<double> leak_current(kStates.size(), NAN);
  std::set<std::string> seen;
  std::map<std::string, std::pair<int, int>> bracket;
  bool done = false;
  // clk and reset charges: at the first slew and load
  double clk_rise_q = NAN, clk_fall_q = NAN, rst_fall_q = NAN, rst_rise_q = NAN;
  std::vector<std::vector<double>> charge_rise = grid(), charge_fall = grid(), charge_clk_fall = grid(), charge_reset = grid();

  std::istringstream in(log);
  int ln = 0;
  for (std::string line; std::getline(in, line);) {
    ++ln;
    const auto w = split(line);
    if (w.empty() || w[0].rfind("vardo-", 0) != 0) continue;
    const std::string where = "ngspice log line " + std::to_string(ln) + " '" + line + "'";
    if (done) throw LibertyError(where + ": after vardo-done");
    auto index = [&](size_t at, size_t size) {
      const double x = number(w.at(at), where);
      if (x < 0 || x >= size || x != std::floor(x)) throw LibertyError(where + ": index out of range");
      return static_cast<size_t>(x);
    };
    auto once = [&](const std::string& key) {
      if (!seen.insert(key).second) throw LibertyError(where + ": repeated");
    };
    auto values = [&](size_t first) {
      std::vector<double> out;
      for (size_t k = first; k < w.size(); ++k) out.push_back(number(w[k], where));
      return out;
    };
    if (w[0] == "vardo-retry") continue;
    if (w[0] == "vardo-done") {
      if (w.size() != 1) throw LibertyError(where + ": garbled");
      done = true;
    } else if (w[0] == "vardo-leak") {
      if (w.size() != 4) throw LibertyError(where + ": garbled");
      const size_t k = index(1, kStates.size());
      once("leak " + w[1]);
      const auto x = values(2);
      const bool q = kStates[k].find("&Q") != std::string::npos && kStates[k].find("!Q") == std::string::npos;
      if (q ? x[1] < 0.9 * v : x[1] > 0.1 * v) throw LibertyError(where + ": Q is not on its rail in state " + kStates[k]);
      leak_current[k] = -x[0];
    } else if (w[0] == "vardo-delay") {
      if (w.size() != 14) throw LibertyError(where + ": garbled");
      const size_t i = index(1, ns), j = index(2, nl);
      once("delay " + w[1] + " " + w[2]);
      const auto x = values(3);
      if (x[9] < 0.9 * v || x[10] > 0.1 * v) throw LibertyError(where + ": Q did not toggle at both CLK rises");
      for (double d : {x[0], x[1], x[2], x[3]})
        if (!(d > 0)) throw LibertyError(where + ": a delay or slew that is not positive");
      f.clk_q_rise[i][j] = x[0] / kNs;
      f.clk_q_fall[i][j] = x[1] / kNs;
      f.q_rise_slew[i][j] = x[2] / kNs;
      f.q_fall_slew[i][j] = x[3] / kNs;
      charge_rise[i][j] = -x[4];
      charge_clk_fall[i][j] = -x[5];
      charge_fall[i][j] = -x[6];
      if (i == 0 && j == 0) {
        clk_rise_q = -x[7];
        clk_fall_q = x[8];
      }
    } else if (w[0] == "vardo-clear") {
      if (w.size() != 10) throw LibertyError(where + ": garbled");
      const size_t i = index(1, ns), j = index(2, nl);
      once("clear " + w[1] + " " + w[2]);
      const auto x = values(3);
      for (double d : {x[0], x[1], x[2], x[3]})
        if (!(d > 0)) throw LibertyError(where + ": a delay or slew that is not positive");
      // the slower CLK phase, with its own slew
      const bool high = x[0] >= x[2];
      f.reset_q[i][j] = (high ? x[0] : x[2]) / kNs;
      f.reset_q_slew[i][j] = (high ? x[1] : x[3]) / kNs;
      charge_reset[i][j] = -x[4];
      if (i == 0 && j == 0) {
        rst_fall_q = x[5];
        rst_rise_q = -x[6];
      }
    } else if (w[0] == "vardo-bracket" || w[0] == "vardo-bisect") {
      const bool is_bracket = w[0] == "vardo-bracket";
      if (w.size() != (is_bracket ? 6u : 7u)) throw LibertyError(where + ": garbled");
      auto kind = std::find_if(kConstraints.begin(), kConstraints.end(), [&](Constraint c) { return w[1] == name(c); });
      if (kind == kConstraints.end()) throw LibertyError(where + ": unknown constraint");
      const size_t i = index(2, nc), j = index(3, two_slews(*kind) ? nc : 1);
      const std::string key = w[1] + " " + w[2] + " " + w[3];
      once(w[0] + " " + key);
      const auto x = values(4);
      if (is_bracket) {
        for (double b : x)
          if (b != 0 && b != 1) throw LibertyError(where + ": a verdict other than 0 or 1");
        if (x[0] != 1 || x[1] != 0) throw LibertyError(where + ": the bisection's bracket does not hold (the cell " +
                                                       (x[0] != 1 ? "fails at the long end" : "works at the short end") + ")");
        bracket[key] = {1, 0};
      } else {
        if (!bracket.count(key)) throw LibertyError(where + ": a bisection without its bracket");
        if (x[2] != o.steps) throw LibertyError(where + ": " + fmt(x[2]) + " steps, " + std::to_string(o.steps) + " expected");
        auto& table = f.constraint[*kind];
        if (table.empty()) table.assign(nc, std::vector<double>(two_slews(*kind) ? nc : 1, NAN));
        table[i][j] = x[0] / kNs;
      }
    } else {
      throw LibertyError(where + ": unknown key");
    }
  }
  if (!done) throw LibertyError("ngspice stopped before the end of the deck");

  // every expected line
  for (size_t k = 0; k < kStates.size(); ++k)
    if (std::isnan(leak_current[k])) throw LibertyError("ngspice log lacks leakage state " + kStates[k]);
  if (o.delays)
    for (size_t i = 0; i < ns; ++i)
      for (size_t j = 0; j < nl; ++j)
        if (std::isnan(f.clk_q_rise[i][j]) || std::isnan(f.reset_q[i][j]))
          throw LibertyError("ngspice log lacks grid point " + std::to_string(i) + " " + std::to_string(j));
  if (o.constraints)
    for (const auto kind : kConstraints) {
      const auto it = f.constraint.find(kind);
      if (it == f.constraint.end()) throw LibertyError(std::string("ngspice log lacks constraint ") + name(kind));
      for (const auto& row : it->second)
        for (double x : row)
          if (std::isnan(x)) throw LibertyError(std::string("ngspice log lacks a point of constraint ") + name(kind));
    }

  // nW; energies in pJ from C x V, less a run held in the final state
  for (size_t k = 0; k < kStates.size(); ++k) {
    if (!(leak_current[k] > 0)) throw LibertyError("leakage of state " + kStates[k] + " is not positive");
    f.leakage[kStates[k]] = leak_current[k] * v * 1e9;
  }
  const double leak_q1 = leak_current[4], leak_q0 = leak_current[2], leak_low_q1 = leak_current[5], leak_clear = leak_current[1];
  if (o.delays) {
    for (size_t i = 0; i < ns; ++i)
      for (size_t j = 0; j < nl; ++j) {
        const double period = ramp(s.slews[i]) + settle(s.loads[j]);
        const double cv2 = s.loads[j] * kPf * v * v;
        f.energy_q_rise[i][j] = ((charge_rise[i][j] - leak_q1 * period) * v - cv2) * 1e12;
        f.energy_q_fall[i][j] = (charge_fall[i][j] - leak_q0 * period) * v * 1e12;
        f.energy_reset[i][j] = (charge_reset[i][j] - leak_clear * period) * v * 1e12;
      }
    for (size_t i = 0; i < ns; ++i) {
      const double period = ramp(s.slews[i]) + settle(s.loads[0]);
      f.energy_clk_fall[i] = (charge_clk_fall[i][0] - leak_low_q1 * period) * v * 1e12;
    }
    f.clk_rise_cap = clk_rise_q / v / kPf;
    f.clk_fall_cap = clk_fall_q / v / kPf;
    f.reset_fall_cap = rst_fall_q / v / kPf;
    f.reset_rise_cap = rst_rise_q / v / kPf;
    for (double c : {f.clk_rise_cap, f.clk_fall_cap, f.reset_rise_cap, f.reset_fall_cap})
      if (!(c > 0)) throw LibertyError("an input capacitance that is not positive");
  }
  return f;
}

// RUN
Figures measure(const liberty::Setup& s, const Options& o) {
  const std::string text = deck(s, o);
  std::filesystem::create_directories(s.dir);
  return read_log(liberty::run_ngspice(s, "char_" + std::string(kCell) + "_" + s.corner.name, text), s, o);
}

std::vector<bool> judge(const liberty::Setup& s, const Options& o, double slew, const std::vector<Trial>& trials) {
  check_setup(s);
  std::ostringstream d;
  d << header(s, "* vardo char " + std::string(kCell) + " " + s.corner.name + " constraint trials");
  for (size_t k = 0; k < trials.size(); ++k) {
    const Run r = constraint_run(trials[k].kind, slew, slew);
    d << set_run(r, o.constraint_load * kPf) << "let c = " << fmt(trials[k].value_ns * kNs) << "\n" << judge_body(r);
    d << "echo \"vardo-judge " << k << " $&ok\"\n";
  }
  d << "echo \"vardo-done\"\n.endc\n.end\n";
  std::filesystem::create_directories(s.dir);
  const std::string log = liberty::run_ngspice(s, "trial_" + std::string(kCell) + "_" + s.corner.name, d.str());
  std::vector<int> verdict(trials.size(), -1);
  bool done = false;
  std::istringstream in(log);
  for (std::string line; std::getline(in, line);) {
    const auto w = split(line);
    if (w.empty()) continue;
    if (w[0] == "vardo-done") done = true;
    if (w[0] != "vardo-judge") continue;
    if (w.size() != 3) throw LibertyError("garbled '" + line + "'");
    const double k = number(w[1], line), ok = number(w[2], line);
    if (k < 0 || k >= trials.size() || verdict[static_cast<size_t>(k)] != -1 || (ok != 0 && ok != 1))
      throw LibertyError("unexpected '" + line + "'");
    verdict[static_cast<size_t>(k)] = static_cast<int>(ok);
  }
  if (!done) throw LibertyError("ngspice stopped before the end of the trials");
  std::vector<bool> out;
  for (int x : verdict) {
    if (x < 0) throw LibertyError("a trial without its verdict");
    out.push_back(x == 1);
  }
  return out;
}

// CELL
namespace {

liberty::Table table(const char* v1, const std::vector<double>& i1, const char* v2, const std::vector<double>& i2,
                     const std::vector<std::vector<double>>& values) {
  liberty::Table t;
  t.variable_1 = v1;
  t.index_1 = i1;
  if (v2) {
    t.variable_2 = v2;
    t.index_2 = i2;
    t.values = values;
  } else {
    t.values.emplace_back();
    for (const auto& row : values) t.values.back().push_back(row.at(0));
  }
  return t;
}

double lef_size(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw LibertyError("no LEF '" + path + "'");
  for (std::string line; std::getline(in, line);) {
    const auto w = split(line);
    if (w.size() >= 4 && w[0] == "SIZE" && w[2] == "BY") {
      std::string h = w[3];
      if (!h.empty() && h.back() == ';') h.pop_back();
      return number(w[1], path) * number(h, path);
    }
  }
  throw LibertyError(path + ": no SIZE line");
}

}  // namespace

std::vector<std::vector<double>> greater(const Figures& f, Constraint first, Constraint second) {
  const auto a = f.constraint.find(first), b = f.constraint.find(second);
  if (a == f.constraint.end() || b == f.constraint.end()) throw LibertyError(std::string("no figures of pulse ") + name(first));
  if (a->second.size() != b->second.size()) throw LibertyError(std::string("pulse tables of unequal size: ") + name(first));
  auto out = a->second;
  for (size_t i = 0; i < out.size(); ++i) out[i][0] = std::max(a->second[i].at(0), b->second[i].at(0));
  return out;
}

liberty::Cell make_cell(const Figures& f, const liberty::Setup& s) {
  using namespace liberty;
  for (const auto kind : kConstraints)
    if (!f.constraint.count(kind)) throw LibertyError(std::string("no figures of constraint ") + name(kind));
  if (f.clk_q_rise.empty()) throw LibertyError("no delay figures");
  Cell c;
  c.name = kCell;
  c.area = lef_size(s.root + "/views/lef/" + kCell + ".lef");
  c.footprint = "vardo12_tfrtp";
  c.pg_pins = {{"VGND", "primary_ground", "VGND", "VNB", false},
               {"VNB", "pwell", "VNB", "", true},
               {"VPB", "nwell", "VPB", "", true},
               {"VPWR", "primary_power", "VPWR", "VPB", false}};
  for (const auto& [when, value] : f.leakage) c.leakage.push_back({value, when});
  FlipFlop ff;
  ff.clocked_on = "CLK";
  ff.next_state = "IQ_N";
  ff.clear = "!RESET_B";
  c.ff = ff;
  const auto& cs = f.constraint_slews;

  // CLK
  Pin clk;
  clk.name = "CLK";
  clk.clock = true;
  clk.rise_capacitance = f.clk_rise_cap;
  clk.fall_capacitance = f.clk_fall_cap;
  clk.capacitance = (f.clk_rise_cap + f.clk_fall_cap) / 2;
  clk.max_transition = f.slews.back();
  Timing clk_pulse;
  clk_pulse.type = TimingType::min_pulse_width;
  clk_pulse.related_pin = "CLK";
  clk_pulse.related_output_pin = "Q";
  clk_pulse.rise_constraint =
      table(kRelatedSlew, cs, nullptr, {}, greater(f, Constraint::clk_high_q_rise, Constraint::clk_high_q_fall));
  clk_pulse.fall_constraint =
      table(kRelatedSlew, cs, nullptr, {}, greater(f, Constraint::clk_low_q_rise, Constraint::clk_low_q_fall));
  clk.timing.push_back(clk_pulse);
  InternalPower clk_power;
  std::vector<std::vector<double>> fall_energy;
  for (double e : f.energy_clk_fall) fall_energy.push_back({e});
  clk_power.fall_power = table(kPowerSlew, f.slews, nullptr, {}, fall_energy);
  clk.internal_power.push_back(clk_power);

  // RESET_B
  Pin rst;
  rst.name = "RESET_B";
  rst.rise_capacitance = f.reset_rise_cap;
  rst.fall_capacitance = f.reset_fall_cap;
  rst.capacitance = (f.reset_rise_cap + f.reset_fall_cap) / 2;
  rst.max_transition = f.slews.back();
  for (const auto kind : {Constraint::recovery, Constraint::removal}) {
    Timing t;
    t.type = kind == Constraint::recovery ? TimingType::recovery_rising : TimingType::removal_rising;
    t.related_pin = "CLK";
    t.rise_constraint = table(kRelatedSlew, cs, kConstrainedSlew, cs, f.constraint.at(kind));
    rst.timing.push_back(t);
  }
  Timing rst_pulse;
  rst_pulse.type = TimingType::min_pulse_width;
  rst_pulse.related_pin = "RESET_B";
  rst_pulse.related_output_pin = "Q";
  rst_pulse.fall_constraint = table(kRelatedSlew, cs, nullptr, {}, greater(f, Constraint::reset_low_clk_high, Constraint::reset_low_clk_low));
  rst.timing.push_back(rst_pulse);

  // Q
  Pin q;
  q.name = "Q";
  q.direction = Direction::output;
  q.function = "IQ";
  q.max_capacitance = f.loads.back();
  Timing edge;
  edge.type = TimingType::rising_edge;
  edge.sense = Sense::non_unate;
  edge.related_pin = "CLK";
  edge.cell_rise = table(kInputSlew, f.slews, kOutputLoad, f.loads, f.clk_q_rise);
  edge.cell_fall = table(kInputSlew, f.slews, kOutputLoad, f.loads, f.clk_q_fall);
  edge.rise_transition = table(kInputSlew, f.slews, kOutputLoad, f.loads, f.q_rise_slew);
  edge.fall_transition = table(kInputSlew, f.slews, kOutputLoad, f.loads, f.q_fall_slew);
  q.timing.push_back(edge);
  Timing clear;
  clear.type = TimingType::clear;
  clear.sense = Sense::positive_unate;
  clear.related_pin = "RESET_B";
  clear.cell_fall = table(kInputSlew, f.slews, kOutputLoad, f.loads, f.reset_q);
  clear.fall_transition = table(kInputSlew, f.slews, kOutputLoad, f.loads, f.reset_q_slew);
  q.timing.push_back(clear);
  InternalPower by_clk;
  by_clk.related_pin = "CLK";
  by_clk.rise_power = table(kPowerSlew, f.slews, kOutputLoad, f.loads, f.energy_q_rise);
  by_clk.fall_power = table(kPowerSlew, f.slews, kOutputLoad, f.loads, f.energy_q_fall);
  q.internal_power.push_back(by_clk);
  InternalPower by_reset;
  by_reset.related_pin = "RESET_B";
  by_reset.fall_power = table(kPowerSlew, f.slews, kOutputLoad, f.loads, f.energy_reset);
  q.internal_power.push_back(by_reset);

  c.pins = {clk, q, rst};
  c.notes = {"characterised by vardo char at " + s.corner.name + " on " + std::filesystem::path(s.netlist).filename().string(),
             "recovery and removal: RESET_B rise against CLK rise; a run passes when Q is within 10% of its rail " +
                 fmt(kJudgeNs) + " ns after the deciding edge and the next CLK rise toggles it",
             "min_pulse_width of CLK: the greater of the runs from Q low and from Q high",
             "min_pulse_width of RESET_B: the greater of the CLK-high and CLK-low phases"};
  return c;
}

liberty::Cell characterise_toggle_flop(const liberty::Setup& s, const Options& o) {
  Options whole = o;
  whole.delays = whole.constraints = true;
  return make_cell(measure(s, whole), s);
}

}  // namespace vardo::char_seq
