#pragma once

#include <string>
#include <vector>

#include "vardo/model.hpp"
#include "vardo/realise.hpp"

namespace vardo::cellgen {

struct LayoutOptions {
  bool prove = true;                 // run the whole query at one site less
  long long descent_rlimit = 0;      // 0: the model's own; else the rlimit of every query below the first width
  int first_width = 0;               // 0: from the lower bound; else the first width tried, in sites
};

struct LayoutResult {
  int sites = 0;
  bool proved = false;     // the whole query at sites - 1 answered unsat
  bool required = false;   // the schematic asks for the proof
  int placements = 0;      // placements sent to routing
  double z3_seconds = 0;
  std::vector<std::string> violations;
};

// The build of one cell from cells/NAME/NAME.spice under root. Routes the placement committed in
// the schematic's "* vardo place" lines at its width (flips and sharing as committed, the routing
// query choosing pads, jogs and routing only) and never searches. Where "* vardo proof" stands,
// the whole query at one site less must answer unsat. Fails, naming the cell, on a schematic with
// devices and no committed placement, on a committed placement that does not route, and on a
// required proof not met. Keeps build/smt/NAME.smt2 (the routing query) and
// build/smt/NAME.proof.smt2, writes build/smt/NAME.result, build/mag/NAME.mag and, if the
// realiser's own check finds a violation, build/mag/NAME.violations. On any error nothing is left
// at build/mag/NAME.mag. A cell with no device (a tap) is drawn without z3.
LayoutResult layout_cell(const std::string& root, const std::string& cell, const std::string& z3_path);

// Design time. Finds a first layout at a generous width and descends one site at a time (staged:
// placement, then routing on it, a counted number of placements a width). Where no layout is
// found, the whole query at that width decides: unsat proves the width above least, sat continues
// the descent, unknown stops it (not proved; an error where the proof is required). Writes the
// kept placement into the schematic as "* vardo place" lines, replacing the old ones, and then
// builds the cell from them as layout_cell does, less the proof query where the search has just
// answered it. If that build fails, the schematic is put back as it was. The result's z3 seconds
// count the search and the build.
LayoutResult place_cell(const std::string& root, const std::string& cell, const std::string& z3_path,
                        const LayoutOptions& opts);

}  // namespace vardo::cellgen
