// vardo12 cell generator: schematic -> SMT-LIB2 model -> z3 -> solution -> shapes -> .mag
// (architecture sections 3 and 5).
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "vardo/geom.hpp"
#include "vardo/netlist.hpp"
#include "vardo/rules.hpp"

namespace vardo::cellgen {

using rules::Coord;

struct CellgenError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One finger of a folded device. Fingers of one device share its nets; W inside a finger does not
// enter the model beyond the row's diffusion height.
struct Finger {
  int id = 0;
  char row = 'n';  // 'n' or 'p'
  std::string device;
  Coord w = 0, l = 0;
  std::string s, g, d;
};

struct Problem {
  std::string cell;
  std::vector<Finger> fingers;
  std::vector<std::string> nets;                  // every net of the fingers, sorted; ids are indices
  std::vector<std::string> ports;                 // the schematic's port order (Magic port numbers)
  std::map<std::string, std::string> pins;        // signal port -> "input" or "output"
  std::vector<std::vector<int>> symmetric_runs;   // interchangeable fingers, in the order they are kept
  int net_id(const std::string& n) const;
  bool is_supply(const std::string& n) const { return n == "VGND" || n == "VPWR"; }
};

// Folding rule (stated once): a device wider than its row's tallest diffusion
// (tmpl::max_ndiff_w, tmpl::max_pdiff_w) is split into the least number of equal fingers that fit,
// each on the 5 nm grid; a W that cannot be split so is an error.
Problem make_problem(const netlist::Subckt& sc);

// A finger's diffusion and its licon stack (licons centred on tracks 1, 2, .. for nfets and 10, 9, ..
// for pfets, with licon.5a and licon.5c enclosure). Shared by the model and the realiser.
struct Stack {
  Coord dlo = 0, dhi = 0;  // diffusion y range
  Coord clo = 0, chi = 0;  // licon stack y range
  int count = 0;
};
Stack contact_stack(char row, Coord w);

// The model's answer, read back from z3's values.
struct Solution {
  int sites = 0;
  std::map<std::string, long long> v;  // every model variable by name
  long long at(const std::string& name) const;
};

struct ModelOptions {
  int sites = 0;            // the width bound: sites <= this
  long long rlimit = 400000000;
  int seed = 1;
};

// Writes the SMT-LIB2 model of the cell with width <= opts.sites. Every rule constraint carries a
// comment naming its kit rule. The text is a pure function of (problem, opts).
std::string build_model(const Problem& p, const ModelOptions& opts);

// A lower bound on the width in sites implied by each row's least pitch sum: where the search
// starts. It is not asserted in the model, so each unsat answer is z3's own.
int lower_bound_sites(const Problem& p);

// Draws the solution. Throws CellgenError on an inconsistent solution.
geom::Layout realise(const Problem& p, const Solution& s);

// Checks the drawn shapes with Boost.Polygon (widths and spacings of li1, met1, poly, diffusion;
// li1 and met1 areas). Returns one line per violation; empty when clean.
std::vector<std::string> check_layout(const geom::Layout& l);

struct LayoutResult {
  int sites = 0;           // least width found
  int proved_unsat_at = 0; // the width for which z3 answered unsat (sites - 1), 0 if not run
  std::vector<std::string> violations;
};

// The whole path for one cell: reads cells/NAME/NAME.spice under root and solves the model at
// widths from lower_bound_sites() up, a counted number of widths, one z3 run each
// (build/smt/NAME.wS.smt2); the first sat width is the least. It keeps build/smt/NAME.smt2 (the
// model at the least width, whose model z3 printed) and build/smt/NAME.proof.smt2 (the same
// model at one site less, answered unsat), then writes build/mag/NAME.mag and, if the realiser's
// own check finds a violation, build/mag/NAME.violations. On any error nothing is left at
// build/mag/NAME.mag.
LayoutResult layout_cell(const std::string& root, const std::string& cell, const std::string& z3_path,
                         bool prove);

}  // namespace vardo::cellgen
