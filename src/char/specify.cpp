#include "vardo/specify.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "vardo/text.hpp"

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
        // setup and hold are not written yet, and a model must not lose them unseen
        throw LibertyError(what + ": no specify form for this timing type");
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
  for (const auto& [key, v] : s.value)
    if (!t.value.count(key))
      throw LibertyError(typical.name + ": the typical corner lacks the arc " + std::get<1>(key) + " to " + std::get<0>(key));
  // a cell with no path and no check keeps its model as it is
  if (out.str().empty()) return model;
  return model.substr(0, at) + "  specify\n" + out.str() + "  endspecify\n" + model.substr(at);
}

std::map<std::string, std::string> specify_models(const std::string& root, const std::string& typical_path, const std::string& slow_path,
                                                  const std::vector<std::string>& without_model) {
  namespace fs = std::filesystem;
  const Library typical = read_library_file((fs::path(root) / typical_path).string());
  const Library slow = read_library_file((fs::path(root) / slow_path).string());

  std::map<std::string, const Cell*> in_slow;
  for (const auto& c : slow.cells) in_slow[c.name] = &c;
  std::set<std::string> in_typical;
  for (const auto& c : typical.cells) in_typical.insert(c.name);
  for (const auto& [name, cell] : in_slow)
    if (!in_typical.count(name)) throw LibertyError(name + ": in " + slow_path + " but not in " + typical_path);
  const std::set<std::string> bare(without_model.begin(), without_model.end());
  for (const auto& name : bare)
    if (!in_typical.count(name)) throw LibertyError(name + ": named as a cell without a Verilog model, but not in " + typical_path);

  const std::string header = "// generated by vardo specify from " + typical_path + " and " + slow_path + ", do not edit\n";
  std::map<std::string, std::string> out;
  for (const auto& c : typical.cells) {
    const auto slow_cell = in_slow.find(c.name);
    if (slow_cell == in_slow.end()) throw LibertyError(c.name + ": in " + typical_path + " but not in " + slow_path);
    const std::string model = "cells/" + c.name + "/" + c.name + ".v";
    const bool exists = fs::exists(fs::path(root) / model);
    if (bare.count(c.name)) {
      if (exists) throw LibertyError(c.name + ": named as a cell without a Verilog model, but " + model + " exists");
      continue;
    }
    if (!exists) throw LibertyError(c.name + ": no Verilog model " + model);
    out[c.name] = header + with_specify(text::read_text<LibertyError>((fs::path(root) / model).string(), "Verilog model"), c, *slow_cell->second);
  }
  return out;
}

}  // namespace vardo::liberty
