#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace vardo::window {

struct WindowError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One deciding input word; high: Y must settle within 10% of VPWR, else within 10% of VGND.
// rises: the word passes above its edge of the load's W (it needs F high), so it sets W_lo.
struct Vector {
  std::vector<bool> on;
  bool high = false;
  bool rises = false;
};

// The words of an m-ones threshold cell with k inputs: every word of m-1 ones (Y high), then
// every word of m ones (Y low), each in lexicographic order of its input set.
std::vector<Vector> threshold_vectors(int inputs, int m);

// The words of a threshold cell whose input i drives weight[i] unit fingers: every word of
// weighted sum m-1, then every word of m, each in lexicographic order of its input set. Y is
// high from m with sense_high, else below m. Unit weights with sense low give threshold_vectors.
std::vector<Vector> weighted_vectors(const std::vector<int>& weight, int m, bool sense_high);

// The words of an aggregate cell: for each setting of the load gates that are inputs, with AW
// the weight of the loads whose gate is low, every word of AW-1 data ones (Y low) and of AW data
// ones (Y high). weight[i] is input i's load weight, 0 for a data input; fixed is the weight of
// the loads tied on.
std::vector<Vector> aggregate_vectors(const std::vector<int>& weight, int fixed);

// Throws unless VBP lies at least 50 mV from both rails (a bias loop that settled).
void check_vbp(double vbp, double vdd, const std::string& bias);

// 100 * min(W - W_lo, W_hi - W) / W; negative outside the window, or everywhere when W_lo > W_hi.
double margin_pct(double drawn, double lo, double hi);

struct Options {
  std::string root = ".";
  std::string cell;
  std::string netlist;  // the extracted cell, e.g. signoff's $SIGNOFF_NETLIST
  std::string header;   // models, corner and temperature, e.g. $SIGNOFF_HEADER
  std::string dir;      // where the deck and its log are written
  std::string ngspice = "ngspice";
  double vdd = 0;
  double from = 0.5;   // sweep of the load W, as factors of the drawn W
  double to = 2.5;
  int scan = 24;        // points of the geometric scan, both ends included
  double tolerance_um = 0.001;
  double drawn_um = 0;  // 0: the load W in the netlist
  bool joint_only = false;  // several loads: only the sweep of all of them together (centring)
};

struct Result {
  double drawn_um = 0, lo_um = 0, hi_um = 0, margin = 0;
  double f_at_lo = 0;   // V(F) nearest the rail that reads high, over the words that set W_lo, at W_lo
  double f_at_hi = 0;   // the same at W_hi
  int high_words = 0, low_words = 0;
};

// One window for each load of the cell, in the schematic's order; margin is the least.
struct CellResult {
  std::vector<std::string> loads;
  std::vector<Result> windows;
  double margin = 0;
  bool has_joint = false;  // several loads: the window of one scale on all of them, in um of their sum
  Result joint;
  bool biased = false;     // loads on VBP, from the cell of the schematic's "* vardo bias CELL" line
  double vbp = 0;          // V, with every input low
};

// A ratioed cell's windows at one corner: reads the schematic for its loads and ports, rewrites
// each load's W in a copy of the netlist, and runs one ngspice process with a geometric scan and
// a bisection for each edge of each load, the other loads kept as drawn. A load's window is
// judged on the words in which it conducts. Biased loads take VBP from the bias cell, which the
// netlist must hold too. Throws WindowError on a missing or garbled input, a missing load, an
// ngspice error, a word that is not monotonic in W, an edge outside the sweep, or VBP within
// 50 mV of a rail.
CellResult measure_cell(const Options& opts, const std::vector<Vector>& words);

// The cell's own words (weighted_vectors or aggregate_vectors).
CellResult measure_cell(const Options& opts);

// A threshold cell's one window.
Result measure(const Options& opts, const std::vector<Vector>& words);
Result measure(const Options& opts);

// Reads one load's part of the deck's stdout (lines without the load index), for a drawn W in um.
Result judge_log(const std::string& log, const Options& opts, const std::vector<Vector>& words, double drawn);

// CENTRING
struct Edges {
  double lo = 0, hi = 0;
};

// The edges from the line that `signoff sim` prints for a bench at a corner
// ("BENCH CORNER: margin_pct=.., w_drawn_um=.., w_lo_um=.., w_hi_um=.., ..."). Exactly one such line.
Edges read_edges(const std::string& text, const std::string& bench, const std::string& corner,
                 const std::string& lo_key = "w_lo_um", const std::string& hi_key = "w_hi_um");

// The middle of the common window (greatest W_lo, least W_hi), rounded by fold_round. With no
// common window the middle of the gap comes back, so that both corners miss by the same amount.
double centre(const std::vector<Edges>& corners, int fingers = 0);

// The middle of the common window of one scale, unrounded (the loads of an aggregate cell).
double centre_scale(const std::vector<Edges>& corners);

// w_um on the 5 nm grid of each finger: the least count that the row holds, or the count asked for.
double fold_round(double w_um, int fingers = 0);

// The schematic text with the load's W set to w_um; every other byte unchanged.
std::string set_load(const std::string& schematic, const std::string& load, double w_um);

}  // namespace vardo::window
