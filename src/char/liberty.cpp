#include "vardo/liberty.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <tuple>
#include <set>
#include <sstream>

namespace vardo::liberty {

namespace {

std::string num(double v, const std::string& what) {
  if (!std::isfinite(v)) throw LibertyError(what + ": a figure that is not finite");
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.10g", v);
  return buf;
}

std::string list(const std::vector<double>& v, const std::string& what) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + num(v[i], what);
  return s;
}

const char* type_name(TimingType t) {
  switch (t) {
    case TimingType::combinational: return "combinational";
    case TimingType::rising_edge: return "rising_edge";
    case TimingType::falling_edge: return "falling_edge";
    case TimingType::clear: return "clear";
    case TimingType::preset: return "preset";
    case TimingType::setup_rising: return "setup_rising";
    case TimingType::hold_rising: return "hold_rising";
    case TimingType::recovery_rising: return "recovery_rising";
    case TimingType::removal_rising: return "removal_rising";
    case TimingType::min_pulse_width: return "min_pulse_width";
  }
  return "";
}

const char* sense_name(Sense s) {
  switch (s) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
    case Sense::non_unate: return "non_unate";
    case Sense::none: return "";
  }
  return "";
}

const char* direction_name(Direction d) {
  switch (d) {
    case Direction::input: return "input";
    case Direction::output: return "output";
    case Direction::inout: return "inout";
    case Direction::internal: return "internal";
  }
  return "";
}

void check_index(const std::vector<double>& index, const std::string& what) {
  for (size_t i = 0; i < index.size(); ++i) {
    num(index[i], what);
    if (i && !(index[i] > index[i - 1])) throw LibertyError(what + ": an index that does not rise");
  }
}

// Templates are named by their variables and sizes; a table of another shape gets its own.
struct Shape {
  std::string variable_1, variable_2;
  size_t size_1 = 0, size_2 = 0;
  bool operator<(const Shape& o) const {
    return std::tie(variable_1, variable_2, size_1, size_2) < std::tie(o.variable_1, o.variable_2, o.size_1, o.size_2);
  }
};

std::string short_name(const std::string& variable) {
  if (variable == kInputSlew || variable == kPowerSlew) return "slew";
  if (variable == kOutputLoad) return "load";
  if (variable == kRelatedSlew) return "related";
  if (variable == kConstrainedSlew) return "constrained";
  return variable;
}

bool is_power(const Shape& s) { return s.variable_1 == kPowerSlew; }

std::string template_name(const Shape& s) {
  std::string n = is_power(s) ? "power" : "table";
  n += "_" + short_name(s.variable_1) + std::to_string(s.size_1);
  if (!s.variable_2.empty()) n += "_" + short_name(s.variable_2) + std::to_string(s.size_2);
  return n;
}

Shape shape_of(const Table& t, const std::string& what) {
  if (t.variable_1.empty()) {
    if (!t.variable_2.empty() || !t.index_1.empty() || !t.index_2.empty() || t.values.size() != 1 || t.values[0].size() != 1)
      throw LibertyError(what + ": a scalar table holds one value and no index");
    num(t.values[0][0], what);
    return {};
  }
  check_index(t.index_1, what);
  check_index(t.index_2, what);
  if (t.index_1.empty()) throw LibertyError(what + ": an empty index_1");
  if (t.variable_2.empty() != t.index_2.empty()) throw LibertyError(what + ": variable_2 and index_2 come together");
  if (t.variable_2.empty()) {
    if (t.values.size() != 1 || t.values[0].size() != t.index_1.size())
      throw LibertyError(what + ": a 1-D table holds one row of index_1's size");
  } else {
    if (t.values.size() != t.index_1.size()) throw LibertyError(what + ": rows do not match index_1");
    for (const auto& row : t.values)
      if (row.size() != t.index_2.size()) throw LibertyError(what + ": a row does not match index_2");
  }
  for (const auto& row : t.values) list(row, what);
  return {t.variable_1, t.variable_2, t.index_1.size(), t.index_2.size()};
}

struct Writer {
  std::ostringstream out;
  std::set<Shape> shapes;

  void table(const std::string& pad, const std::string& group, const Table& t, const std::string& what) {
    const Shape s = shape_of(t, what + " " + group);
    out << pad << group << " (\"" << (s.variable_1.empty() ? "scalar" : template_name(s)) << "\") {\n";
    if (!s.variable_1.empty()) {
      out << pad << "  index_1(\"" << list(t.index_1, what) << "\");\n";
      if (!t.index_2.empty()) out << pad << "  index_2(\"" << list(t.index_2, what) << "\");\n";
    }
    out << pad << "  values(";
    for (size_t i = 0; i < t.values.size(); ++i) out << (i ? ", \\\n" + pad + "    " : "") << "\"" << list(t.values[i], what) << "\"";
    out << ");\n" << pad << "}\n";
  }

  void timing(const Timing& t, const std::string& what) {
    const std::string pad = "      ";
    out << "    timing () {\n";
    if (t.related_pin.empty()) throw LibertyError(what + ": a timing group without related_pin");
    out << pad << "related_pin : \"" << t.related_pin << "\";\n";
    if (!t.related_output_pin.empty()) out << pad << "related_output_pin : \"" << t.related_output_pin << "\";\n";
    out << pad << "timing_type : \"" << type_name(t.type) << "\";\n";
    if (t.sense != Sense::none) out << pad << "timing_sense : \"" << sense_name(t.sense) << "\";\n";
    if (!t.when.empty()) out << pad << "when : \"" << t.when << "\";\n";
    if (!t.sdf_cond.empty()) out << pad << "sdf_cond : \"" << t.sdf_cond << "\";\n";
    const std::string arc = what + " from " + t.related_pin;
    if (t.cell_rise) table(pad, "cell_rise", *t.cell_rise, arc);
    if (t.cell_fall) table(pad, "cell_fall", *t.cell_fall, arc);
    if (t.rise_transition) table(pad, "rise_transition", *t.rise_transition, arc);
    if (t.fall_transition) table(pad, "fall_transition", *t.fall_transition, arc);
    if (t.rise_constraint) table(pad, "rise_constraint", *t.rise_constraint, arc);
    if (t.fall_constraint) table(pad, "fall_constraint", *t.fall_constraint, arc);
    out << "    }\n";
  }

  void power(const InternalPower& p, const std::string& what) {
    const std::string pad = "      ";
    out << "    internal_power () {\n";
    if (!p.related_pin.empty()) out << pad << "related_pin : \"" << p.related_pin << "\";\n";
    if (!p.when.empty()) out << pad << "when : \"" << p.when << "\";\n";
    if (p.rise_power) table(pad, "rise_power", *p.rise_power, what + " power");
    if (p.fall_power) table(pad, "fall_power", *p.fall_power, what + " power");
    out << "    }\n";
  }

  void pin(const Pin& p, const std::string& cell) {
    if (p.name.empty()) throw LibertyError(cell + ": a pin without a name");
    const std::string what = cell + "/" + p.name;
    out << "  pin (\"" << p.name << "\") {\n";
    out << "    direction : \"" << direction_name(p.direction) << "\";\n";
    if (!p.function.empty()) out << "    function : \"" << p.function << "\";\n";
    if (p.direction == Direction::input) out << "    clock : \"" << (p.clock ? "true" : "false") << "\";\n";
    if (p.capacitance) out << "    capacitance : " << num(*p.capacitance, what) << ";\n";
    if (p.rise_capacitance) out << "    rise_capacitance : " << num(*p.rise_capacitance, what) << ";\n";
    if (p.fall_capacitance) out << "    fall_capacitance : " << num(*p.fall_capacitance, what) << ";\n";
    if (p.max_transition) out << "    max_transition : " << num(*p.max_transition, what) << ";\n";
    if (p.max_capacitance) out << "    max_capacitance : " << num(*p.max_capacitance, what) << ";\n";
    if (!p.related_power_pin.empty()) out << "    related_power_pin : \"" << p.related_power_pin << "\";\n";
    if (!p.related_ground_pin.empty()) out << "    related_ground_pin : \"" << p.related_ground_pin << "\";\n";
    for (const auto& ip : p.internal_power) power(ip, what);
    for (const auto& t : p.timing) timing(t, what);
    out << "  }\n";
  }

  void cell(const Cell& c) {
    if (c.name.empty()) throw LibertyError("a cell without a name");
    out << "cell (\"" << c.name << "\") {\n";
    for (const auto& note : c.notes) out << "  /* " << note << " */\n";
    out << "  area : " << num(c.area, c.name + " area") << ";\n";
    if (!c.footprint.empty()) out << "  cell_footprint : \"" << c.footprint << "\";\n";
    if (!c.leakage.empty() || c.cell_leakage_power)
      out << "  cell_leakage_power : " << num(c.cell_leakage_power ? *c.cell_leakage_power : mean_leakage(c), c.name) << ";\n";
    for (const auto& l : c.leakage) {
      out << "  leakage_power () {\n";
      if (!l.when.empty()) out << "    when : \"" << l.when << "\";\n";
      out << "    value : " << num(l.value, c.name + " leakage") << ";\n  }\n";
    }
    for (const auto& g : c.pg_pins) {
      out << "  pg_pin (\"" << g.name << "\") {\n    pg_type : \"" << g.pg_type << "\";\n    voltage_name : \"" << g.voltage_name
          << "\";\n";
      if (!g.related_bias_pin.empty()) out << "    related_bias_pin : \"" << g.related_bias_pin << "\";\n";
      if (g.device_layer) out << "    physical_connection : \"device_layer\";\n";
      out << "  }\n";
    }
    if (c.ff) {
      const auto& f = *c.ff;
      out << "  ff (\"" << f.state << "\", \"" << f.state_n << "\") {\n";
      if (!f.clocked_on.empty()) out << "    clocked_on : \"" << f.clocked_on << "\";\n";
      if (!f.next_state.empty()) out << "    next_state : \"" << f.next_state << "\";\n";
      if (!f.clear.empty()) out << "    clear : \"" << f.clear << "\";\n";
      if (!f.preset.empty()) out << "    preset : \"" << f.preset << "\";\n";
      if (!f.clear_preset_var1.empty()) out << "    clear_preset_var1 : " << f.clear_preset_var1 << ";\n";
      if (!f.clear_preset_var2.empty()) out << "    clear_preset_var2 : " << f.clear_preset_var2 << ";\n";
      out << "  }\n";
    }
    std::set<std::string> names;
    for (const auto& p : c.pins) {
      if (!names.insert(p.name).second) throw LibertyError(c.name + ": two pins " + p.name);
      pin(p, c.name);
    }
    out << "}\n";
  }
};

void collect(std::set<Shape>& shapes, const std::optional<Table>& t, const std::string& what) {
  if (!t) return;
  const Shape s = shape_of(*t, what);
  if (!s.variable_1.empty()) shapes.insert(s);
}

}  // namespace

double mean_leakage(const Cell& cell) {
  if (cell.leakage.empty()) return 0;
  double sum = 0;
  for (const auto& l : cell.leakage) sum += l.value;
  return sum / static_cast<double>(cell.leakage.size());
}

std::string write(const Library& lib) {
  if (lib.name.empty()) throw LibertyError("a library without a name");
  if (lib.corner.name.empty() || !(lib.corner.voltage > 0)) throw LibertyError(lib.name + ": no corner");
  std::set<std::string> names;
  std::set<Shape> shapes;
  for (const auto& c : lib.cells) {
    if (!names.insert(c.name).second) throw LibertyError(lib.name + ": two cells " + c.name);
    for (const auto& p : c.pins) {
      for (const auto& t : p.timing)
        for (const auto* table : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition, &t.rise_constraint, &t.fall_constraint})
          collect(shapes, *table, c.name + "/" + p.name);
      for (const auto& ip : p.internal_power)
        for (const auto* table : {&ip.rise_power, &ip.fall_power}) collect(shapes, *table, c.name + "/" + p.name);
    }
  }

  Writer w;
  auto& o = w.out;
  if (!lib.generator.empty()) o << "/* " << lib.generator << " */\n";
  o << "library (\"" << lib.name << "\") {\n";

  // HEADER
  const auto& k = lib.corner;
  const auto& t = lib.thresholds;
  o << "technology (\"cmos\");\n"
    << "delay_model : \"table_lookup\";\n"
    << "bus_naming_style : \"%s[%d]\";\n"
    << "time_unit : \"1ns\";\n"
    << "voltage_unit : \"1V\";\n"
    << "current_unit : \"1mA\";\n"
    << "leakage_power_unit : \"1nW\";\n"
    << "pulling_resistance_unit : \"1kohm\";\n"
    << "capacitive_load_unit (1, \"pf\");\n"
    << "default_cell_leakage_power : 0;\n"
    << "default_fanout_load : 1;\n"
    << "default_inout_pin_cap : 0;\n"
    << "default_input_pin_cap : 0;\n"
    << "default_output_pin_cap : 0;\n"
    << "default_max_transition : " << num(lib.default_max_transition, "default_max_transition") << ";\n"
    << "input_threshold_pct_rise : " << num(t.input_rise, "threshold") << ";\n"
    << "input_threshold_pct_fall : " << num(t.input_fall, "threshold") << ";\n"
    << "output_threshold_pct_rise : " << num(t.output_rise, "threshold") << ";\n"
    << "output_threshold_pct_fall : " << num(t.output_fall, "threshold") << ";\n"
    << "slew_lower_threshold_pct_rise : " << num(t.slew_lower_rise, "threshold") << ";\n"
    << "slew_lower_threshold_pct_fall : " << num(t.slew_lower_fall, "threshold") << ";\n"
    << "slew_upper_threshold_pct_rise : " << num(t.slew_upper_rise, "threshold") << ";\n"
    << "slew_upper_threshold_pct_fall : " << num(t.slew_upper_fall, "threshold") << ";\n"
    << "slew_derate_from_library : " << num(t.slew_derate, "slew_derate") << ";\n"
    << "nom_process : " << num(k.process_factor, "process") << ";\n"
    << "nom_voltage : " << num(k.voltage, "voltage") << ";\n"
    << "nom_temperature : " << num(k.temperature, "temperature") << ";\n"
    << "operating_conditions (\"" << k.name << "\") {\n"
    << "  process : " << num(k.process_factor, "process") << ";\n"
    << "  voltage : " << num(k.voltage, "voltage") << ";\n"
    << "  temperature : " << num(k.temperature, "temperature") << ";\n"
    << "}\n"
    << "default_operating_conditions : \"" << k.name << "\";\n";
  for (const auto& [name, volts] : lib.voltage_map) o << "voltage_map (\"" << name << "\", " << num(volts, "voltage_map") << ");\n";

  // TEMPLATES
  for (const auto& s : shapes) {
    o << (is_power(s) ? "power_lut_template" : "lu_table_template") << " (\"" << template_name(s) << "\") {\n";
    o << "  variable_1 : " << s.variable_1 << ";\n";
    if (!s.variable_2.empty()) o << "  variable_2 : " << s.variable_2 << ";\n";
    // placeholder indices, as the kit's templates have: every table carries its own
    std::vector<double> one(s.size_1), two(s.size_2);
    for (size_t i = 0; i < one.size(); ++i) one[i] = static_cast<double>(i + 1);
    for (size_t i = 0; i < two.size(); ++i) two[i] = static_cast<double>(i + 1);
    o << "  index_1 (\"" << list(one, "template") << "\");\n";
    if (!two.empty()) o << "  index_2 (\"" << list(two, "template") << "\");\n";
    o << "}\n";
  }

  // CELLS
  for (const auto& c : lib.cells) w.cell(c);
  o << "}\n";
  return o.str();
}

}  // namespace vardo::liberty
