#pragma once

#include <string>
#include <vector>

#include "vardo/model.hpp"
#include "vardo/realise.hpp"

namespace vardo::cellgen {

struct LayoutOptions {
  bool prove = true;                 // run the whole query at one site less
  long long descent_rlimit = 0;      // 0: the model's own; else the rlimit of every query below the first width
};

struct LayoutResult {
  int sites = 0;
  bool proved = false;     // the whole query at sites - 1 answered unsat
  bool required = false;   // the schematic asks for the proof
  int placements = 0;      // placements sent to routing
  double z3_seconds = 0;
  std::vector<std::string> violations;
};

// The whole path for one cell: reads cells/NAME/NAME.spice under root, finds a first layout at a
// generous width and descends one site at a time (staged: placement, then routing on it, a counted
// number of placements a width). Where no layout is found, the whole query at that width decides:
// unsat proves the width above least, sat continues the descent, unknown stops it (not proved; an
// error where the proof is required). Keeps build/smt/NAME.smt2 (the query of the drawn layout)
// and build/smt/NAME.proof.smt2, writes build/smt/NAME.result, build/mag/NAME.mag and, if the
// realiser's own check finds a violation, build/mag/NAME.violations. On any error nothing is left
// at build/mag/NAME.mag.
LayoutResult layout_cell(const std::string& root, const std::string& cell, const std::string& z3_path,
                         const LayoutOptions& opts);

}  // namespace vardo::cellgen
