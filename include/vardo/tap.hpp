// vardo12_tap_1: the library's well tie, one site wide (architecture section 1, taps).
#pragma once

#include <string>

#include "vardo/geom.hpp"

namespace vardo::geom {

// Draws the tap cell: VGND and VPWR rails on met1 with li1 and one mcon (viali) each,
// a p+ tap (psubdiff, psubdiffcont) tied by li1 to VGND, an n+ tap (nsubdiff,
// nsubdiffcont) in nwell tied by li1 to VPWR, psdm and nsdm mask hints, and port labels
// VGND (port 1) and VPWR (port 2) on metal1. Every number comes from template.hpp and rules.hpp.
Layout draw_tap(const std::string& name);

}  // namespace vardo::geom
