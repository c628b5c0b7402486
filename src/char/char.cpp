#include "vardo/liberty.hpp"

#include <algorithm>

#include "vardo/netlist.hpp"

// The toggle flop's characteriser joins once its header is in the tree.
#if __has_include("vardo/char_seq.hpp")
#include "vardo/char_seq.hpp"
#define VARDO_CHAR_SEQ 1
#endif

namespace vardo::liberty {

Cell characterise(const Setup& s) {
  const auto sc = netlist::read_subckt(s.root + "/cells/" + s.cell + "/" + s.cell + ".spice");
  if (sc.devices.empty()) return tap_cell(s.root, s.cell);
  if (sc.threshold_m) return characterise_combinational(s);
  if (std::find(sc.ports.begin(), sc.ports.end(), "VBP") != sc.ports.end()) return bias_cell(s);
#ifdef VARDO_CHAR_SEQ
  if (s.cell == char_seq::kCell) return char_seq::characterise_toggle_flop(s);
#endif
  throw LibertyError(s.cell + ": no characteriser for this cell in vardo char");
}

}  // namespace vardo::liberty
