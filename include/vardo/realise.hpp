#pragma once

#include <string>
#include <vector>

#include "vardo/geom.hpp"
#include "vardo/problem.hpp"

namespace vardo::cellgen {

// Draws the solution. Throws CellgenError on an inconsistent solution.
geom::Layout realise(const Problem& p, const Solution& s);

// Checks the drawn shapes with Boost.Polygon (widths and spacings of li1, met1, poly, diffusion;
// li1 and met1 areas). Returns one line per violation; empty when clean.
std::vector<std::string> check_layout(const geom::Layout& l);

}  // namespace vardo::cellgen
