#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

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
  std::vector<std::vector<int>> groups;           // placement groups, left to right ("* vardo group")
  bool proof_required = false;                    // "* vardo proof" in the schematic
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

// The net on the left or right diffusion of a finger; unflipped, the source is on the left.
const std::string& side_net(const Finger& f, bool right, bool flip);

// Discrete placement: the gate column and flip of every finger, and for each junction j (between
// columns j-1 and j) and row (0 n, 1 p) whether the diffusion is shared and, if so, left without a
// contact. The x of every column follows in the model from these and the slot widths.
struct Placement {
  int columns = 0;
  std::vector<int> column;
  std::vector<bool> flip;
  std::vector<std::array<bool, 2>> shared, uncontacted;  // columns + 1 junctions
};

// The model's answer: the placement and every other variable by name.
struct Solution {
  int sites = 0;
  Placement place;
  std::map<std::string, long long> v;
  long long at(const std::string& name) const;
};

// The most columns in which an nfet and a pfet can share a gate net.
int max_pairs(const Problem& p);

// The count of junctions where a row has a finger on both sides and no shared diffusion.
int count_breaks(const Problem& p, const Placement& q);

// The total column span of the signal nets that touch two or more fingers.
int total_span(const Problem& p, const Placement& q);

// A lower bound on the width in sites from each row's least slot sum; not asserted in the model.
int lower_bound_sites(const Problem& p);

}  // namespace vardo::cellgen
