#include "vardo/liberty.hpp"
#include "vardo/text.hpp"
#include "vardo/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <sys/wait.h>

#include <toml++/toml.hpp>

namespace vardo::liberty {

namespace {

using text::lower;
using text::quote;

std::string read_text(const std::string& path, const std::string& what) { return text::read_text<LibertyError>(path, what); }
double number(const std::string& t, const std::string& where) { return text::number<LibertyError>(t, where); }

}  // namespace

std::string model_header(const Setup& s) {
  if (s.pdk_root.empty()) throw LibertyError("PDK_ROOT is not set");
  const std::string lib = s.pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice";
  if (!std::filesystem::exists(lib)) throw LibertyError("the kit's combined models are missing: " + lib);
  static const std::regex process("tt|ss|ff|sf|fs");
  if (!std::regex_match(s.corner.process, process)) throw LibertyError("corner " + s.corner.name + ": unknown process '" + s.corner.process + "'");
  std::ostringstream h;
  h << ".lib \"" << lib << "\" " << s.corner.process << "\n.temp " << s.corner.temperature << "\n";
  return h.str();
}

std::string supply_sources(double vdd) {
  return "Vgnd VGND 0 0\nVnb VNB 0 0\nVpwr VPWR 0 " + text::fmt(vdd) + "\nVpb VPB VPWR 0\n";
}

std::string run_ngspice(const Setup& s, const std::string& name, const std::string& deck) {
  if (s.dir.empty()) throw LibertyError("no run folder");
  std::filesystem::create_directories(s.dir);
  const std::string dir = std::filesystem::absolute(s.dir).string();
  const std::string deck_path = dir + "/" + name + ".sp";
  const std::string log_path = dir + "/" + name + ".txt";
  const std::string err_path = dir + "/" + name + ".err";
  {
    std::ofstream d(deck_path), init(dir + "/.spiceinit");
    d << deck;
    // ngbehavior must be set before the deck is read
    init << "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";
    if (!d || !init) throw LibertyError("cannot write in " + dir);
  }
  const std::string cmd = "cd " + quote(dir) + " && OMP_NUM_THREADS=1 " + quote(s.ngspice) + " -b " + quote(deck_path) + " > " +
                          quote(log_path) + " 2> " + quote(err_path);
  const int status = std::system(cmd.c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) throw LibertyError("ngspice failed on " + deck_path);
  // stderr is kept apart so that a warning never splits a line of stdout
  const std::string err = read_text(err_path, "ngspice stderr"), log = read_text(log_path, "ngspice log");
  std::istringstream err_lines(err);
  for (std::string line; std::getline(err_lines, line);)
    if (lower(line).find("error") != std::string::npos) throw LibertyError("ngspice (" + deck_path + "): " + line);

  // An aborted analysis prints no "error", and a .control loop goes on past it. A deck may take
  // a run again once, and echoes vardo-retry when it does: every abort must have its retry.
  size_t aborts = 0, retries = 0;
  std::string first;
  for (const std::string* text : {&err, &log}) {
    std::istringstream lines(*text);
    for (std::string line; std::getline(lines, line);) {
      if (line.rfind("vardo-retry", 0) == 0) ++retries;
      if (lower(line).find("simulation(s) aborted") == std::string::npos) continue;
      if (first.empty()) first = line;
      ++aborts;
    }
  }
  if (aborts > retries) throw LibertyError("ngspice (" + deck_path + "): " + first + " (" + std::to_string(aborts) + " aborted runs, " +
                                           std::to_string(retries) + " taken again)");
  return log;
}

std::vector<Measure> read_measures(const std::string& log, const std::map<std::string, size_t>& counts) {
  std::vector<Measure> out;
  bool done = false;
  std::istringstream in(log);
  for (std::string line; std::getline(in, line);) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key)) continue;
    if (key == "vardo-done") {
      done = true;
      continue;
    }
    if (key.rfind("vardo-", 0) != 0) {
      // a failed measure prints "meas ... failed" or an error, never a vardo- line
      if (lower(line).find("error") != std::string::npos) throw LibertyError("ngspice log: " + line);
      continue;
    }
    Measure m;
    m.key = key.substr(6);
    for (std::string w; words >> w;) m.values.push_back(number(w, "ngspice log line '" + line + "'"));
    const auto count = counts.find(m.key);
    if (count == counts.end()) throw LibertyError("ngspice log: unknown line '" + line + "'");
    if (m.values.size() != count->second)
      throw LibertyError("ngspice log: garbled line '" + line + "' (" + std::to_string(count->second) + " values expected)");
    out.push_back(m);
  }
  if (!done) throw LibertyError("ngspice log: no vardo-done, the deck stopped early");
  return out;
}

size_t slowest(const std::vector<double>& delays) {
  if (delays.empty()) throw LibertyError("no side state to choose from");
  size_t best = 0;
  for (size_t i = 1; i < delays.size(); ++i)
    if (delays[i] > delays[best]) best = i;
  return best;
}

// LIBRARY ASSEMBLY
Corner read_corner(const std::string& limits, const std::string& name) {
  toml::table t;
  try {
    t = toml::parse_file(limits);
  } catch (const toml::parse_error& e) {
    throw LibertyError("cannot read " + limits + ": " + std::string(e.description()));
  }
  const auto* corners = t["corner"].as_array();
  if (!corners) throw LibertyError(limits + ": no [[corner]]");
  for (const auto& node : *corners) {
    const auto* c = node.as_table();
    if (!c || (*c)["name"].value_or(std::string()) != name) continue;
    Corner k;
    k.name = name;
    k.process = (*c)["process"].value_or(std::string());
    k.voltage = (*c)["vdd"].value_or(0.0);
    k.temperature = (*c)["temp"].value_or(-1000.0);
    if (k.process.empty() || !(k.voltage > 0) || k.temperature < -273)
      throw LibertyError(limits + ": corner " + name + " lacks process, vdd or temp");
    return k;
  }
  throw LibertyError(limits + ": no corner " + name);
}

double lef_area(const std::string& lef) {
  static const std::regex size(R"(^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;)");
  std::istringstream in(read_text(lef, "LEF"));
  double area = 0;
  int found = 0;
  for (std::string line; std::getline(in, line);) {
    std::smatch m;
    if (std::regex_search(line, m, size)) {
      ++found;
      area = number(m[1], lef) * number(m[2], lef);
    }
  }
  if (found != 1) throw LibertyError(lef + ": " + std::to_string(found) + " SIZE lines (one expected)");
  return area;
}

std::vector<PgPin> supply_pg_pins() {
  return {{"VGND", "primary_ground", "VGND", "VNB", false},
          {"VNB", "pwell", "VNB", "", true},
          {"VPB", "nwell", "VPB", "", true},
          {"VPWR", "primary_power", "VPWR", "VPB", false}};
}

Cell tap_cell(const std::string& root, const std::string& name) {
  Cell c;
  c.name = name;
  c.area = lef_area(root + "/views/lef/" + name + ".lef");
  c.pg_pins = {{"VGND", "primary_ground", "VGND", "", false}, {"VPWR", "primary_power", "VPWR", "", false}};
  return c;
}

Cell bias_cell(const Setup& s) {
  Cell c;
  c.name = s.cell;
  c.area = lef_area(s.root + "/views/lef/" + s.cell + ".lef");
  if (s.netlist.empty() || !std::filesystem::exists(s.netlist)) throw LibertyError(s.cell + ": no netlist '" + s.netlist + "'");
  std::ostringstream d;
  d << "* vardo char " << s.cell << " " << s.corner.name << "\n" << model_header(s) << ".include \"" << s.netlist << "\"\n";
  d << supply_sources(s.corner.voltage) << "Xdut";
  for (const auto& port : netlist::read_subckt(s.root + "/cells/" + s.cell + "/" + s.cell + ".spice").ports) d << " " << port;
  d << " " << s.cell << "\n.control\nop\nlet i = -vpwr#branch\necho \"vardo-leak 0 $&i\"\necho \"vardo-done\"\n.endc\n.end\n";
  const auto measures = read_measures(run_ngspice(s, "char_" + s.cell, d.str()), {{"leak", 2}});
  if (measures.size() != 1 || !(measures[0].values[1] > 0)) throw LibertyError(s.cell + ": no supply current at the operating point");
  c.leakage.push_back({measures[0].values[1] * s.corner.voltage * 1e9, ""});
  c.notes.push_back("leakage_power is the supply current at the DC operating point times VDD");
  c.pg_pins = supply_pg_pins();
  c.notes.push_back("no logic and no arcs: VBP is analog, and the rows bias_* of its bench bind it");
  Pin vbp;
  vbp.name = "VBP";
  vbp.direction = Direction::output;
  c.pins.push_back(vbp);
  return c;
}

std::vector<Cell> replace_cells(std::vector<Cell> old, const std::vector<Cell>& fresh) {
  for (const auto& cell : fresh) {
    const auto at = std::find_if(old.begin(), old.end(), [&](const Cell& c) { return c.name == cell.name; });
    if (at == old.end()) old.push_back(cell);
    else *at = cell;
  }
  return old;
}

Library make_library(const std::string& prefix, const Corner& corner, std::vector<Cell> cells) {
  Library l;
  l.name = prefix + "__" + corner.name;
  l.generator = "generated by vardo char (src/char/), do not edit";
  l.corner = corner;
  l.voltage_map = {{"VPWR", corner.voltage}, {"VPB", corner.voltage}, {"VGND", 0}, {"VNB", 0}};
  l.cells = std::move(cells);
  return l;
}

// Steps of two in slew and load, so that a table interpolates within a few percent between
// points; the last slew is the kit's 1.5 ns.
std::vector<double> default_slews() { return {0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.5}; }
std::vector<double> default_loads() { return {0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064}; }

}  // namespace vardo::liberty
