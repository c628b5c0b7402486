// Tests of the schematic reader (src/spice/netlist.cpp).
// Drives: netlist::read_subckt on the schematics in tests/cases/spice/ and on a missing file.
// Holds: a clean inverter reads with its ports in order and its devices, nets and sizes in 5 nm
// units; each broken schematic throws NetlistError whose message names the file, the line where
// the fault is (the device line, or the .subckt line for a missing port) and the fault:
// a garbled line, an unknown device, a missing VPWR port, a size off the 5 nm grid, a 0.36 x
// 0.25 um nfet (design-review R3), a missing .ends, a missing file.
#include <catch2/catch_test_macros.hpp>

#include <regex>
#include <string>
#include <vector>

#include "vardo/netlist.hpp"
#include "vardo/rules.hpp"

using namespace vardo;
using rules::nm;

namespace {

const std::string cases = std::string(VARDO_ROOT) + "/tests/cases/spice/";

// The NetlistError message of reading the case, or "" when it reads.
std::string error_of(const std::string& path) {
  try {
    netlist::read_subckt(path);
  } catch (const netlist::NetlistError& e) {
    return e.what();
  }
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("netlist: a clean inverter") {
  const auto sc = netlist::read_subckt(cases + "inv_clean.spice");
  CHECK(sc.name == "inv_clean");
  CHECK(sc.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  REQUIRE(sc.devices.size() == 2);
  const auto& n = sc.devices[0];
  CHECK(n.name == "XN");
  CHECK(n.type == 'n');
  CHECK(n.model == "sky130_fd_pr__nfet_01v8");
  CHECK((n.d == "Y" && n.g == "A" && n.s == "VGND" && n.b == "VNB"));
  CHECK(n.w == 84);
  CHECK(n.w == nm(420));
  CHECK(n.l == 30);
  CHECK(n.line == 4);
  const auto& p = sc.devices[1];
  CHECK(p.type == 'p');
  CHECK(p.model == "sky130_fd_pr__pfet_01v8");
  CHECK((p.d == "Y" && p.g == "A" && p.s == "VPWR" && p.b == "VPB"));
  CHECK(p.w == 126);
  CHECK(p.l == 30);
  CHECK(p.line == 5);
}

TEST_CASE("netlist: a garbled line fails, naming its line") {
  const std::string m = error_of(cases + "garbled_line.spice");
  INFO(m);
  CHECK(has(m, "garbled_line.spice:5:"));
  CHECK(has(m, "garbled"));
}

TEST_CASE("netlist: an unknown device fails, naming its line and the device") {
  const std::string m = error_of(cases + "unknown_model.spice");
  INFO(m);
  CHECK(has(m, "unknown_model.spice:5:"));
  CHECK(has(m, "unknown device 'sky130_fd_pr__nfet_g5v0d10v5'"));
}

TEST_CASE("netlist: a missing VPWR port fails, naming the port and the .subckt line") {
  const std::string m = error_of(cases + "missing_vpwr.spice");
  INFO(m);
  CHECK(has(m, "missing_vpwr.spice"));
  CHECK(has(m, "missing port VPWR"));
  CHECK(has(m, "missing_vpwr.spice:3:"));
}

TEST_CASE("netlist: a size off the 5 nm grid fails, naming its line") {
  const std::string m = error_of(cases + "off_grid.spice");
  INFO(m);
  CHECK(has(m, "off_grid.spice:5:"));
  CHECK(has(m, "'0.422'"));
  CHECK(has(m, "off the 5 nm grid"));
}

TEST_CASE("netlist: a 0.36 x 0.25 um nfet fails, naming its line (R3)") {
  const std::string m = error_of(cases + "nfet_036_025.spice");
  INFO(m);
  CHECK(has(m, "nfet_036_025.spice:5:"));
  CHECK(has(m, "W 0.36 um, L 0.25 um"));
}

TEST_CASE("netlist: a missing .ends fails, naming a line") {
  const std::string m = error_of(cases + "missing_ends.spice");
  INFO(m);
  CHECK(has(m, "missing_ends.spice"));
  CHECK(has(m, "no .ends"));
  CHECK(std::regex_search(m, std::regex("missing_ends\\.spice:[0-9]+:")));
}

TEST_CASE("netlist: a missing file fails, naming it") {
  const std::string path = cases + "no_such_schematic.spice";
  const std::string m = error_of(path);
  INFO(m);
  CHECK(has(m, path));
  CHECK(has(m, "cannot read"));
}
