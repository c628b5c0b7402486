// vardo12 device map (see devices.hpp).
#include "vardo/devices.hpp"

#include <sstream>

namespace vardo::devices {

namespace {
std::string um(rules::Coord v) {
  std::ostringstream s;
  s << static_cast<double>(v) / rules::kDbuPerUm;
  return s.str();
}
}  // namespace

std::string device_name(const std::string& kit, char type, rules::Coord w, rules::Coord l) {
  if (kit != "sky130") throw DeviceError("device map: unknown kit '" + kit + "' (vardo12 draws sky130 only)");
  const std::string size = "W " + um(w) + " um, L " + um(l) + " um";
  if (l < rules::poly_1a_width) throw DeviceError("device map: L below poly.1a: " + size);
  if (type == 'n') {
    if (w >= rules::fet_min_w) return "sky130_fd_pr__nfet_01v8";
    if (w >= rules::special_nfet_min_w && l <= rules::special_nfet_max_l)
      return "sky130_fd_pr__special_nfet_01v8";
    throw DeviceError("device map: no nfet model for " + size +
                      " (below 0.42 um only sky130_fd_pr__special_nfet_01v8, W >= 0.36 um, L <= 0.18 um)");
  }
  if (type == 'p') {
    if (w >= rules::fet_min_w) return "sky130_fd_pr__pfet_01v8";
    throw DeviceError("device map: no pfet model for " + size + " (W >= 0.42 um)");
  }
  throw DeviceError(std::string("device map: unknown device type '") + type + "'");
}

char device_type(const std::string& model) {
  if (model == "sky130_fd_pr__nfet_01v8" || model == "sky130_fd_pr__special_nfet_01v8") return 'n';
  if (model == "sky130_fd_pr__pfet_01v8") return 'p';
  return 0;
}

}  // namespace vardo::devices
