#include "vardo/specify.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>
#include <tuple>

namespace vardo::liberty {

namespace {

double middle(const std::optional<Table>& t, const std::string& what) {
  if (!t || t->values.empty() || t->values[0].empty()) throw LibertyError(what + ": no table");
  const auto& row = t->values[(t->values.size() - 1) / 2];
  return row[(row.size() - 1) / 2];
}

std::string ns(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", v);
  return buf;
}

bool is_delay(TimingType t) {
  return t == TimingType::combinational || t == TimingType::rising_edge || t == TimingType::falling_edge ||
         t == TimingType::clear || t == TimingType::preset;
}

// PATHS AND CHECKS OF ONE CORNER
// Keyed by (pin, related pin, type); the slowest of several `when` states is kept.
struct Figures {
  std::map<std::tuple<std::string, std::string, TimingType>, std::pair<double, double>> value;
  std::map<std::pair<std::string, std::string>, Sense> sense;
};

Figures figures(const Cell& cell) {
  Figures f;
  for (const auto& pin : cell.pins)
    for (const auto& t : pin.timing) {
      const std::string what = cell.name + " " + t.related_pin + " to " + pin.name;
      std::pair<double, double> v;
      if (is_delay(t.type)) {
        // a clear or preset arc moves the output one way only
        const bool rise = t.cell_rise.has_value(), fall = t.cell_fall.has_value();
        if (!rise && !fall) throw LibertyError(what + ": a delay arc with no table");
        v.first = rise ? middle(t.cell_rise, what) : middle(t.cell_fall, what);
        v.second = fall ? middle(t.cell_fall, what) : v.first;
        f.sense[{pin.name, t.related_pin}] = t.sense;
      } else if (t.type == TimingType::min_pulse_width || t.type == TimingType::recovery_rising ||
                 t.type == TimingType::removal_rising) {
        v.first = t.rise_constraint ? middle(t.rise_constraint, what) : 0;
        v.second = t.fall_constraint ? middle(t.fall_constraint, what) : 0;
      } else {
        continue;
      }
      auto [it, fresh] = f.value.emplace(std::make_tuple(pin.name, t.related_pin, t.type), v);
      if (!fresh) it->second = {std::max(it->second.first, v.first), std::max(it->second.second, v.second)};
    }
  return f;
}

}  // namespace

std::string with_specify(const std::string& model, const Cell& typical, const Cell& slow) {
  const auto at = model.find("endmodule");
  if (at == std::string::npos || model.find("endmodule", at + 1) != std::string::npos)
    throw LibertyError(typical.name + ": the Verilog model must hold one endmodule");
  if (model.find("specify") != std::string::npos) throw LibertyError(typical.name + ": the Verilog model has a specify block already");
  const Figures t = figures(typical), s = figures(slow);
  auto slow_of = [&](const auto& key) {
    const auto it = s.value.find(key);
    if (it == s.value.end())
      throw LibertyError(typical.name + ": the slow corner lacks the arc " + std::get<1>(key) + " to " + std::get<0>(key));
    return it->second;
  };
  auto triple = [](double typ, double max) { return ns(typ) + ":" + ns(typ) + ":" + ns(max); };

  std::ostringstream out;
  out << "  specify\n";
  for (const auto& [key, v] : t.value) {
    const auto& [pin, related, type] = key;
    const auto w = slow_of(key);
    if (is_delay(type)) {
      const Sense sense = t.sense.at({pin, related});
      const std::string arrow = sense == Sense::negative_unate ? " -=> " : sense == Sense::positive_unate ? " +=> " : " => ";
      out << "    (" << related << arrow << pin << ") = (" << triple(v.first, w.first) << ", " << triple(v.second, w.second) << ");\n";
    } else if (type == TimingType::min_pulse_width) {
      if (v.first > 0) out << "    $width(posedge " << pin << ", " << triple(v.first, w.first) << ");\n";
      if (v.second > 0) out << "    $width(negedge " << pin << ", " << triple(v.second, w.second) << ");\n";
    }
  }
  // recovery and removal of one pin against its clock, as one $recrem
  for (const auto& [key, v] : t.value) {
    const auto& [pin, related, type] = key;
    if (type != TimingType::recovery_rising) continue;
    const auto removal = std::make_tuple(pin, related, TimingType::removal_rising);
    const auto r = t.value.find(removal);
    if (r == t.value.end()) throw LibertyError(typical.name + ": recovery of " + pin + " without its removal");
    const auto w = slow_of(key), wr = slow_of(removal);
    out << "    $recrem(posedge " << pin << ", posedge " << related << ", " << triple(v.first, w.first) << ", "
        << triple(r->second.first, wr.first) << ");\n";
  }
  out << "  endspecify\n";
  return model.substr(0, at) + out.str() + model.substr(at);
}

}  // namespace vardo::liberty
