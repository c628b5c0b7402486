#pragma once

#include <map>
#include <string>
#include <vector>

#include "vardo/liberty.hpp"

namespace vardo::char_seq {

// The toggle flop vardo12_tfrtp_1: CLK, RESET_B (clear, active low) and Q.
inline const char* const kCell = "vardo12_tfrtp_1";

struct Options {
  std::vector<double> constraint_slews;  // ns; empty: the first, middle and last of the setup's slews
  double constraint_load = 0.005;        // pF on Q while constraints are bisected
  int steps = 14;                        // bisection steps of every constraint
  bool delays = true;                    // CLK to Q and RESET_B to Q tables, energies
  bool constraints = true;               // recovery, removal and pulse widths
};

// The constraints in the order that the deck bisects them. Each CLK pulse is run from both Q
// states, named by Q's edge at the CLK rise that the pulse decides.
enum class Constraint {
  recovery,
  removal,
  clk_high_q_rise,
  clk_high_q_fall,
  clk_low_q_rise,
  clk_low_q_fall,
  reset_low_clk_high,
  reset_low_clk_low
};

const char* name(Constraint kind);

// Raw figures of one corner, in ns, pF, pJ and nW. Tables are [slew][load].
struct Figures {
  double vdd = 0;
  std::vector<double> slews, loads, constraint_slews;
  std::vector<std::vector<double>> clk_q_rise, clk_q_fall, q_rise_slew, q_fall_slew;
  std::vector<std::vector<double>> energy_q_rise, energy_q_fall;  // less leakage and, on the rise, C V^2
  std::vector<double> energy_clk_fall;                            // by slew, at the first load
  std::vector<std::vector<double>> reset_q, reset_q_slew;         // the slower of the two CLK phases
  std::vector<std::vector<double>> energy_reset;                  // RESET_B fall with CLK high
  double clk_rise_cap = 0, clk_fall_cap = 0, reset_rise_cap = 0, reset_fall_cap = 0;
  std::map<std::string, double> leakage;                          // nW by Liberty when string
  // [CLK slew][RESET_B slew] for recovery and removal; [slew][0] for the pulse widths
  std::map<Constraint, std::vector<std::vector<double>>> constraint;
};

// One corner's deck: every run of the cell in one ngspice process.
std::string deck(const liberty::Setup& setup, const Options& options);

// The figures from the deck's stdout. Throws liberty::LibertyError on a missing, repeated or
// garbled line, a bisection whose bracket does not hold, a step count other than the deck's, a
// toggle that did not happen or an unknown key.
Figures read_log(const std::string& log, const liberty::Setup& setup, const Options& options);

// A Liberty pulse width: the greater of two runs of the same pulse, slew by slew.
std::vector<std::vector<double>> greater(const Figures& figures, Constraint first, Constraint second);

// The Liberty cell from one corner's figures; area from the cell's LEF under setup.root.
liberty::Cell make_cell(const Figures& figures, const liberty::Setup& setup);

// Runs the deck at setup.corner and returns the cell. Throws liberty::LibertyError on a missing
// netlist, model or LEF, an empty grid, or any fault of read_log.
liberty::Cell characterise_toggle_flop(const liberty::Setup& setup, const Options& options = {});

// Same, returning the raw figures (no LEF needed).
Figures measure(const liberty::Setup& setup, const Options& options = {});

// One deck that runs each constraint at the value given and reports whether the flop worked:
// key "vardo-judge KIND VALUE OK". The CLK and RESET_B slew is slew, the load constraint_load.
struct Trial {
  Constraint kind;
  double value_ns;
};
std::vector<bool> judge(const liberty::Setup& setup, const Options& options, double slew, const std::vector<Trial>& trials);

// LIBRARY CHECK
// At the constraint slew of index `slew`, each constraint at its Liberty value must leave the flop
// working, and 30% short of it must disturb it. A pulse width is the greater of two runs (CLK
// pulses from both Q states, the RESET_B pulse in both CLK phases), so it must work in both and,
// 30% short, fail in at least one.
struct Verdict {
  std::string what;
  double value_ns = 0;
  bool works = false, disturbed = false;
};

// The constraint values of the Liberty cell at one slew: recovery, removal, CLK high and low
// pulses, RESET_B pulse. Throws LibertyError on a missing group or table, or tables whose slews
// differ.
struct LibraryConstraints {
  double slew = 0;
  double recovery = 0, removal = 0, clk_high = 0, clk_low = 0, reset_pulse = 0;
};
LibraryConstraints library_constraints(const liberty::Cell& cell, size_t slew);

std::vector<Verdict> check_library(const liberty::Setup& setup, const Options& options, const LibraryConstraints& values);

}  // namespace vardo::char_seq
