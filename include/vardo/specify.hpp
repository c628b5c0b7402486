#pragma once

#include <map>
#include <string>
#include <vector>

#include "vardo/liberty.hpp"

namespace vardo::liberty {

// The cell's Verilog model with a specify block before its endmodule: one path a delay arc of the
// Liberty, (PIN -=> OUT) for a negative unate arc, (PIN +=> OUT) for a positive one and
// (PIN => OUT) otherwise, each rise and fall as min:typ:max with min and typ from the typical
// corner's cell and max from the slow corner's, at the middle point of each table. A pulse
// width becomes $width and a recovery and removal pair $recrem. Throws LibertyError on a model
// without one endmodule, a model that has a specify block already, or an arc of the typical cell
// that the slow cell lacks. A cell with no path and no check gets its model back unchanged.
std::string with_specify(const std::string& model, const Cell& typical, const Cell& slow);

// The generated model of each cell of the typical library, by cell name: cells/CELL/CELL.v under
// root with its specify block, after a first line that names vardo specify and the two libraries.
// The libraries are paths under root. Throws LibertyError on a library that cannot be read, a cell
// in one library only, a cell without cells/CELL/CELL.v unless without_model names it, and a name
// of without_model that the library lacks or that has a model.
std::map<std::string, std::string> specify_models(const std::string& root, const std::string& typical, const std::string& slow,
                                                  const std::vector<std::string>& without_model);

}  // namespace vardo::liberty
