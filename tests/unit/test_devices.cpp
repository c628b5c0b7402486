// Tests of the device map (src/spice/devices.cpp; architecture section 1; design-review R3).
// Drives: devices::device_name(kit, type, W, L) and devices::device_type(model).
// Holds: nfet W >= 0.42 um -> sky130_fd_pr__nfet_01v8; nfet 0.36 <= W < 0.42 um at L 0.15 to
// 0.18 um -> sky130_fd_pr__special_nfet_01v8; pfet W >= 0.42 um -> sky130_fd_pr__pfet_01v8;
// every other pair, one 5 nm step past each limit, and a kit other than sky130 throw DeviceError.
#include <catch2/catch_test_macros.hpp>

#include <string>

#include "vardo/devices.hpp"
#include "vardo/rules.hpp"

using namespace vardo;
using devices::device_name;
using devices::DeviceError;
using rules::nm;

namespace {

const std::string kNfet = "sky130_fd_pr__nfet_01v8";
const std::string kSpecial = "sky130_fd_pr__special_nfet_01v8";
const std::string kPfet = "sky130_fd_pr__pfet_01v8";

std::string name(char type, long long w_nm, long long l_nm) { return device_name("sky130", type, nm(w_nm), nm(l_nm)); }

}  // namespace

TEST_CASE("devices: the named sizes") {
  CHECK(name('n', 360, 150) == kSpecial);
  CHECK_THROWS_AS(name('n', 360, 250), DeviceError);  // R3: no model at L 0.25 um
  CHECK(name('n', 420, 250) == kNfet);
  CHECK_THROWS_AS(name('p', 360, 150), DeviceError);
  CHECK(name('p', 420, 150) == kPfet);
  CHECK_THROWS_AS(device_name("nokit", 'n', nm(420), nm(150)), DeviceError);
}

TEST_CASE("devices: one step past each limit") {
  CHECK_THROWS_AS(name('n', 355, 150), DeviceError);  // W below 0.36 um
  CHECK_THROWS_AS(name('n', 360, 185), DeviceError);  // special nfet past L 0.18 um
  CHECK(name('n', 360, 180) == kSpecial);             // L 0.18 um, the last special L
  CHECK(name('n', 415, 150) == kSpecial);             // below 0.42 um: still special
  CHECK(name('n', 420, 150) == kNfet);                // 0.42 um: nfet_01v8
  CHECK_THROWS_AS(name('p', 415, 150), DeviceError);  // pfet below 0.42 um
  CHECK_THROWS_AS(name('n', 420, 145), DeviceError);  // L below poly.1a
  CHECK_THROWS_AS(name('p', 420, 145), DeviceError);
  CHECK_THROWS_AS(name('n', 360, 145), DeviceError);
}

TEST_CASE("devices: the refusal names the size") {
  try {
    name('n', 360, 250);
    FAIL("0.36 x 0.25 um nfet accepted");
  } catch (const DeviceError& e) {
    const std::string m = e.what();
    INFO(m);
    CHECK(m.find("W 0.36 um, L 0.25 um") != std::string::npos);
  }
  try {
    device_name("nokit", 'n', nm(420), nm(150));
    FAIL("kit nokit accepted");
  } catch (const DeviceError& e) {
    CHECK(std::string(e.what()).find("nokit") != std::string::npos);
  }
}

TEST_CASE("devices: a device type other than n or p is refused") {
  CHECK_THROWS_AS(device_name("sky130", 'x', nm(420), nm(150)), DeviceError);
}

TEST_CASE("devices: model name to type") {
  CHECK(devices::device_type(kNfet) == 'n');
  CHECK(devices::device_type(kSpecial) == 'n');
  CHECK(devices::device_type(kPfet) == 'p');
  CHECK(devices::device_type("sky130_fd_pr__nfet_g5v0d10v5") == 0);
  CHECK(devices::device_type("nokit_nfet") == 0);
}
