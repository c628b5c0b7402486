#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace vardo::liberty {

struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// UNITS
// Every figure in the model is in the written library's units: ns, pF, V, mA, nW, and pJ for
// internal power (pF x V^2, which Liberty implies from the capacitance and voltage units).

// TABLES
// values[i][j] sits at index_1[i], index_2[j]. A 1-D table (no variable_2) has one row of
// index_1.size() values; a scalar has no variables and one value.
struct Table {
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;
};

inline const char* const kInputSlew = "input_net_transition";
inline const char* const kOutputLoad = "total_output_net_capacitance";
inline const char* const kRelatedSlew = "related_pin_transition";
inline const char* const kConstrainedSlew = "constrained_pin_transition";
inline const char* const kPowerSlew = "input_transition_time";

// TIMING
enum class TimingType {
  combinational,
  rising_edge,
  falling_edge,
  clear,
  preset,
  setup_rising,
  hold_rising,
  recovery_rising,
  removal_rising,
  min_pulse_width,
};

enum class Sense { none, positive_unate, negative_unate, non_unate };

// One timing group on the pin it constrains or drives. Delay arcs fill cell_* and *_transition
// (a clear arc holds only its fall tables); constraints and pulse widths fill *_constraint.
struct Timing {
  TimingType type = TimingType::combinational;
  Sense sense = Sense::none;
  std::string related_pin;
  std::string related_output_pin;  // min_pulse_width: the pin that shows the pulse took
  std::string when;                // empty: the arc holds in every side state
  std::string sdf_cond;            // written with when, if set
  std::optional<Table> cell_rise, cell_fall, rise_transition, fall_transition;
  std::optional<Table> rise_constraint, fall_constraint;
};

// Energy an edge of the output (related_pin set) or of an input pin itself (related_pin empty).
struct InternalPower {
  std::string related_pin;
  std::string when;
  std::optional<Table> rise_power, fall_power;
};

// CELLS
enum class Direction { input, output, inout, internal };

struct Pin {
  std::string name;
  Direction direction = Direction::input;
  std::string function;               // outputs, in Liberty's syntax
  std::optional<double> capacitance;  // pF; inputs and three-state outputs
  std::optional<double> rise_capacitance, fall_capacitance;
  bool clock = false;
  std::optional<double> max_transition;   // ns
  std::optional<double> max_capacitance;  // pF, outputs
  std::string related_power_pin = "VPWR";
  std::string related_ground_pin = "VGND";
  std::vector<Timing> timing;
  std::vector<InternalPower> internal_power;
};

struct PgPin {
  std::string name;
  std::string pg_type;  // primary_power, primary_ground, nwell, pwell
  std::string voltage_name;
  std::string related_bias_pin;  // empty: none
  bool device_layer = false;     // physical_connection : device_layer (wells)
};

struct Leakage {
  double value = 0;  // nW
  std::string when;  // empty: the cell's one state
};

// ff ("IQ", "IQ_N") { clocked_on next_state clear preset }; empty members are left out.
struct FlipFlop {
  std::string state = "IQ", state_n = "IQ_N";
  std::string clocked_on, next_state, clear, preset;
  std::string clear_preset_var1, clear_preset_var2;
};

struct Cell {
  std::string name;
  double area = 0;  // um^2
  std::string footprint;
  std::vector<PgPin> pg_pins;
  std::vector<Leakage> leakage;
  std::optional<double> cell_leakage_power;  // nW; unset: the mean of leakage
  std::optional<FlipFlop> ff;
  std::vector<Pin> pins;
  std::vector<std::string> notes;  // written as comments inside the cell group
};

// LIBRARY
struct Corner {
  std::string name;     // tt_025C_1v80
  std::string process;  // tt, ss, ... (the kit's process section)
  double voltage = 0;   // V
  double temperature = 0;  // degC
  double process_factor = 1;
};

struct Thresholds {
  double input_rise = 50, input_fall = 50, output_rise = 50, output_fall = 50;  // % of swing
  double slew_lower_rise = 20, slew_lower_fall = 20, slew_upper_rise = 80, slew_upper_fall = 80;
  double slew_derate = 1;
};

struct Library {
  std::string name;       // vardo12__tt_025C_1v80
  std::string generator;  // the first line, a comment naming what wrote the file
  Corner corner;
  Thresholds thresholds;
  std::vector<std::pair<std::string, double>> voltage_map;  // VPWR 1.8, VGND 0, ...
  double default_max_transition = 1.5;  // ns
  std::vector<Cell> cells;
};

// The whole library in Liberty syntax: header, operating conditions, one lu_table_template for
// each shape of table used, and the cells in the order given. Throws LibertyError on a table
// whose values do not fit its indices, an index that does not rise, a cell or pin without a
// name, two cells or pins of one name, or a figure that is not finite.
std::string write(const Library& library);

// The model of a Liberty text, everything that write() writes (Corner::process stays empty). Throws
// LibertyError naming the line on a text that does not parse, a table whose values do not fit its
// indices, an unknown group, attribute, timing_type or timing_sense, or another unit.
Library read_library(const std::string& text);

// read_library of a file; its errors name the path.
Library read_library_file(const std::string& path);

// The mean of a cell's leakage states (cell_leakage_power when it is unset).
double mean_leakage(const Cell& cell);

// CHARACTERISATION
// What every characteriser of src/char/ is given for one cell at one corner.
struct Setup {
  std::string root = ".";   // the project's root
  std::string cell;
  Corner corner;
  std::string pdk_root;     // from $PDK_ROOT
  std::string netlist;      // the extracted cell, as `signoff extract` writes it
  std::string bias_netlist; // the extracted vardo12_bias_1, for cells on VBP; empty otherwise
  std::string fixture;      // SPICE lines around the cell, e.g. the bias cell on a supply of its own
  std::string dir;          // run folder of the deck and its log
  std::string ngspice = "ngspice";
  std::vector<double> slews;  // ns, 20-80%, of the straight input ramp
  std::vector<double> loads;  // pF on the output
};

// The kit's combined models at the corner's process section, and .temp.
std::string model_header(const Setup& setup);

// Sources of VGND, VNB, VPWR and VPB (on VPWR) at vdd, for a cell's supply ports.
std::string supply_sources(double vdd);

// Writes deck to setup.dir/NAME.sp, runs one ngspice process with one thread on it and returns
// its stdout. Throws LibertyError when ngspice fails or prints an error.
std::string run_ngspice(const Setup& setup, const std::string& name, const std::string& deck);

// One "vardo-KEY v1 v2 ..." line of a deck's stdout.
struct Measure {
  std::string key;
  std::vector<double> values;
};

// Every vardo- line of a log, in order; counts gives the number of values of each key. Throws
// LibertyError on an unknown key, a line with another count, a value that is not a finite number,
// an error line, or a log without "vardo-done".
std::vector<Measure> read_measures(const std::string& log, const std::map<std::string, size_t>& counts);

// The index of the greatest value; the first of equals. Throws on an empty list.
size_t slowest(const std::vector<double>& delays);

// Bisection with a fixed step count on an interval [pass, fail] whose ends must judge so. judge
// returns true where the cell works. Returns the last passing point. Throws LibertyError when the
// bracket does not hold.
template <class Judge>
double bisect(double pass, double fail, int steps, Judge judge) {
  if (!judge(pass) || judge(fail)) throw LibertyError("bisection: the bracket does not hold");
  for (int i = 0; i < steps; ++i) {
    const double mid = (pass + fail) / 2;
    (judge(mid) ? pass : fail) = mid;
  }
  return pass;
}

// LIBRARY ASSEMBLY
// The [[corner]] of that name in a signoff limits file (name, process, vdd, temp). Throws on a
// missing file or corner.
Corner read_corner(const std::string& limits_toml, const std::string& name);

// Width x height from the SIZE line of a cell's LEF, in um^2.
double lef_area(const std::string& lef);

// VGND, VNB, VPB and VPWR as the kit's cells have them.
std::vector<PgPin> supply_pg_pins();

// The well tie: area and its two rails, no signal pin.
Cell tap_cell(const std::string& root, const std::string& name);

// The bias cell: area, supplies, VBP as an output with no function, since its bench stands in for
// logic and arcs, and its supply current at the DC operating point as leakage.
Cell bias_cell(const Setup& setup);

// The cells of old with each cell of fresh in place of the one of its name, and fresh cells that
// old lacks at the end.
std::vector<Cell> replace_cells(std::vector<Cell> old, const std::vector<Cell>& fresh);

// The library of a corner: header, the kit's thresholds and voltage map, and the cells.
Library make_library(const std::string& prefix, const Corner& corner, std::vector<Cell> cells);

// Index grids of the characterised tables: ns of input slew and pF of output load.
std::vector<double> default_slews();
std::vector<double> default_loads();

// Throws unless delays[picked] is the greatest of delays (the deck's own choice, checked again).
void check_pick(const std::vector<double>& delays, size_t picked, const std::string& what);

// The cell's Liberty view by its kind: the tap, the bias cell, or a threshold or aggregate cell.
// A sequential cell throws until its characteriser is linked in.
Cell characterise(const Setup& setup);

// A combinational cell of the project (a threshold or aggregate cell), whole: pins, arcs,
// capacitance, leakage states and energies.
Cell characterise_combinational(const Setup& setup);

}  // namespace vardo::liberty
