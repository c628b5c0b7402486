#pragma once

#include <string>

#include "vardo/liberty.hpp"

namespace vardo::liberty {

// The cell's Verilog model with a specify block before its endmodule: one path a delay arc of the
// Liberty, (PIN -=> OUT) for a negative unate arc, (PIN +=> OUT) for a positive one and
// (PIN => OUT) otherwise, each rise and fall as min:typ:max with min and typ from the typical
// corner's cell and max from the slow corner's, at the middle point of each table. A pulse
// width becomes $width and a recovery and removal pair $recrem. Throws LibertyError on a model
// without one endmodule, a model that has a specify block already, or an arc of the typical cell
// that the slow cell lacks.
std::string with_specify(const std::string& model, const Cell& typical, const Cell& slow);

}  // namespace vardo::liberty
