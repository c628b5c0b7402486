#include "vardo/char_seq.hpp"

#include <cmath>

namespace vardo::char_seq {

using liberty::LibertyError;

namespace {

const liberty::Pin& pin(const liberty::Cell& cell, const std::string& name) {
  for (const auto& p : cell.pins)
    if (p.name == name) return p;
  throw LibertyError(cell.name + ": no pin " + name);
}

const liberty::Timing& group(const liberty::Pin& p, liberty::TimingType type, const std::string& what) {
  const liberty::Timing* found = nullptr;
  for (const auto& t : p.timing)
    if (t.type == type) {
      if (found) throw LibertyError(p.name + ": two " + what + " groups");
      found = &t;
    }
  if (!found) throw LibertyError(p.name + ": no " + what + " group");
  return *found;
}

// value at [slew] of a 1-D table or [slew][slew] of a 2-D one, and its slew
std::pair<double, double> at(const std::optional<liberty::Table>& t, size_t slew, const std::string& what) {
  if (!t) throw LibertyError(what + ": no table");
  if (slew >= t->index_1.size()) throw LibertyError(what + ": no slew of index " + std::to_string(slew));
  if (t->index_2.empty()) {
    if (t->values.size() != 1 || t->values[0].size() != t->index_1.size()) throw LibertyError(what + ": a table of the wrong size");
    return {t->values[0][slew], t->index_1[slew]};
  }
  if (t->index_2 != t->index_1) throw LibertyError(what + ": CLK and RESET_B slews differ");
  if (t->values.size() != t->index_1.size() || t->values[slew].size() != t->index_2.size())
    throw LibertyError(what + ": a table of the wrong size");
  return {t->values[slew][slew], t->index_1[slew]};
}

double short_of(double value) { return value - 0.3 * std::fabs(value); }

}  // namespace

LibraryConstraints library_constraints(const liberty::Cell& cell, size_t slew) {
  const auto& clk = pin(cell, "CLK");
  const auto& reset = pin(cell, "RESET_B");
  const auto& clk_pulse = group(clk, liberty::TimingType::min_pulse_width, "CLK min_pulse_width");
  const auto& reset_pulse = group(reset, liberty::TimingType::min_pulse_width, "RESET_B min_pulse_width");
  const auto& recovery = group(reset, liberty::TimingType::recovery_rising, "recovery_rising");
  const auto& removal = group(reset, liberty::TimingType::removal_rising, "removal_rising");

  LibraryConstraints c;
  const std::pair<double, double> values[] = {at(recovery.rise_constraint, slew, "recovery"),
                                              at(removal.rise_constraint, slew, "removal"),
                                              at(clk_pulse.rise_constraint, slew, "CLK high pulse"),
                                              at(clk_pulse.fall_constraint, slew, "CLK low pulse"),
                                              at(reset_pulse.fall_constraint, slew, "RESET_B pulse")};
  c.slew = values[0].second;
  for (const auto& v : values)
    if (std::fabs(v.second - c.slew) > 1e-12) throw LibertyError(cell.name + ": constraint tables of other slews");
  c.recovery = values[0].first;
  c.removal = values[1].first;
  c.clk_high = values[2].first;
  c.clk_low = values[3].first;
  c.reset_pulse = values[4].first;
  return c;
}

std::vector<Verdict> check_library(const liberty::Setup& s, const Options& o, const LibraryConstraints& c) {
  struct Figure {
    std::string what;
    double value;
    std::vector<Constraint> runs;
  };
  const std::vector<Figure> figures = {
      {"recovery", c.recovery, {Constraint::recovery}},
      {"removal", c.removal, {Constraint::removal}},
      {"clk_high", c.clk_high, {Constraint::clk_high_q_rise, Constraint::clk_high_q_fall}},
      {"clk_low", c.clk_low, {Constraint::clk_low_q_rise, Constraint::clk_low_q_fall}},
      {"reset_pulse", c.reset_pulse, {Constraint::reset_low_clk_high, Constraint::reset_low_clk_low}}};

  std::vector<Trial> trials;
  for (const auto& f : figures)
    for (const auto kind : f.runs) {
      trials.push_back({kind, f.value});
      trials.push_back({kind, short_of(f.value)});
    }
  const auto ok = judge(s, o, c.slew, trials);
  if (ok.size() != trials.size()) throw LibertyError("a trial without its verdict");

  // every run works at the value, and at least one fails short of it
  std::vector<Verdict> out;
  size_t k = 0;
  for (const auto& f : figures) {
    bool works = true, short_works = true;
    for (size_t run = 0; run < f.runs.size(); ++run, k += 2) {
      works = works && ok[k];
      short_works = short_works && ok[k + 1];
    }
    out.push_back({f.what, f.value, works, !short_works});
  }
  return out;
}

}  // namespace vardo::char_seq
