// vardo12 device map: one function from (kit, type, W, L) to the kit's device name (architecture section 1,
// design-review R3). Any other pair is refused.
#pragma once

#include <stdexcept>
#include <string>

#include "vardo/rules.hpp"

namespace vardo::devices {

struct DeviceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// type: 'n' or 'p'. w, l in 5 nm units. Under areaid.standardc (every vardo12 cell):
//   nfet W >= 0.42, L >= 0.15                 -> sky130_fd_pr__nfet_01v8
//   nfet 0.36 <= W < 0.42, 0.15 <= L <= 0.18  -> sky130_fd_pr__special_nfet_01v8 (the combined
//                                                models have no nfet_01v8 bin below 0.42 um)
//   pfet W >= 0.42, L >= 0.15                 -> sky130_fd_pr__pfet_01v8
// Anything else, and any kit but "sky130", throws DeviceError.
std::string device_name(const std::string& kit, char type, rules::Coord w, rules::Coord l);

// The inverse used by the schematic reader: the type of a kit device name, or 0 if it is not one
// that vardo12 draws.
char device_type(const std::string& model);

}  // namespace vardo::devices
