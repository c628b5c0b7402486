#pragma once

#include <algorithm>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "vardo/geom.hpp"
#include "vardo/rules.hpp"

namespace vardo::access {

using geom::Rect;
using rules::Coord;
using rules::nm;

// VIA1 AND THE ACCESS PAD
constexpr Coord via_1_size = nm(150);         // via.1a
constexpr Coord via_2_spacing = nm(170);      // via.2
constexpr Coord via_4a_m1_encl = nm(55);      // via.4a
constexpr Coord via_5a_m1_encl_dir = nm(85);  // via.5a, taken in x

// The router's met1 pad must enclose both the via1 and the mcon below it.
constexpr Coord pad_width = std::max(via_1_size + 2 * via_5a_m1_encl_dir,
                                     rules::ct_1_size + 2 * rules::m1_5_encl_mcon_dir);  // via.5a, m1.5
constexpr Coord pad_height = std::max(via_1_size + 2 * via_4a_m1_encl,
                                      rules::ct_1_size + 2 * rules::m1_4_encl_mcon);     // via.4a, m1.4
static_assert(pad_width == nm(320) && pad_height == nm(260));

// Access points on one vertical track: the lower one leaves down on met2 and the upper one up.
constexpr int points_per_column = 2;

struct LefError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// LEF CONTENTS
struct Pin {
  std::string name;
  std::string direction;                            // INPUT OUTPUT INOUT
  std::string use;                                  // SIGNAL POWER GROUND
  std::map<std::string, std::vector<Rect>> layers;  // PORT shapes by LEF layer
};

struct Macro {
  std::string name;
  Coord width = 0, height = 0;
  std::vector<Pin> pins;
  std::map<std::string, std::vector<Rect>> obs;
};

// Reads the one MACRO of a cell LEF, in 5 nm units. Throws LefError, naming the file and line,
// on a missing file, a garbled SIZE or RECT, a value off the 5 nm grid, a DATABASE unit other
// than MICRONS, a non-zero ORIGIN, or a POLYGON, PATH, VIA or ITERATE shape.
Macro read_lef(const std::string& path);

bool is_signal(const Pin& pin);  // DIRECTION INPUT or OUTPUT, USE SIGNAL

// ACCESS POINTS
struct Point {
  int column = 0;  // vertical track i, x = 0.23 + 0.46 i
  int row = 0;     // horizontal track j, y = 0.17 + 0.34 j
  Coord x = 0, y = 0;
  bool operator==(const Point& o) const { return column == o.column && row == o.row && x == o.x && y == o.y; }
};

struct PinPoints {
  std::string pin;
  std::vector<Point> points;
};

// Crossings on tracks slots::access_lo to access_hi where the pin's li1 covers the whole mcon
// square, for every signal pin in LEF order. The cell's met1 is not looked at here.
std::vector<PinPoints> candidates(const Macro& macro);

// Rules broken between the mcons, via1s and met1 pads of two access points: "ct.2", "via.2", "m1.2".
std::vector<std::string> clashes(const Point& a, const Point& b);

struct Result {
  bool ok = false;
  std::vector<std::pair<std::string, Point>> chosen;  // by pin name
  std::vector<std::string> pins;                      // pins that fail, by name
  std::string reason;
};

// Chooses one point for every pin by exhaustive search. The outcome does not depend on the
// order of the pins or of their points. A failure names a least set of pins that cannot all be
// served, and the rules seen among their points.
Result assign(const std::vector<PinPoints>& pins);

// Candidates less those whose pad breaks m1.2 to met1 of the cell (OBS and other pins), then assign.
Result check(const Macro& macro);

}  // namespace vardo::access
