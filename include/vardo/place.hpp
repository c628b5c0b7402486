#pragma once

#include <string>

#include "vardo/netlist.hpp"
#include "vardo/problem.hpp"

namespace vardo::cellgen {

// A placement committed in the schematic and the width that it is routed at.
struct Committed {
  int sites = 0;
  Placement place;
};

// Reads the "* vardo place" lines of the schematic:
//   * vardo place width 12
//   * vardo place n XN0 = XN1 | XT2/f ~ XIN
//   * vardo place p XP | - | XT1 = XIP
// A row lists its columns left to right, each a finger (with /f when flipped) or - for none, and
// between two columns a junction mark: | not shared, = shared and contacted, ~ shared with no
// contact. Throws CellgenError naming the file and line on a garbled or inconsistent line: a
// missing line, a width that is not a whole number of sites, an unknown finger or mark, a finger
// on the wrong row, missing or given twice, rows of unequal column counts, an empty column, a
// shared mark beside an empty slot, or placement groups out of their order.
Committed read_committed(const Problem& p, const netlist::Subckt& sc);

// The "* vardo place" lines of a placement, each ending in a newline.
std::string place_lines(const Problem& p, const Placement& q, int sites);

// The schematic's text with its "* vardo place" lines replaced by lines. Every other line is kept
// as it is. New lines go where the first old one stood, else after the last "* vardo" line before
// .subckt, else just before .subckt.
std::string replace_place_lines(const std::string& text, const std::string& lines);

}  // namespace vardo::cellgen
