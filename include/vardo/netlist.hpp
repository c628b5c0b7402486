#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "vardo/rules.hpp"

namespace vardo::netlist {

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Device {
  std::string name;   // instance name, e.g. XMN0
  char type = 0;      // 'n' or 'p'
  std::string model;  // the kit's device name
  std::string d, g, s, b;
  rules::Coord w = 0, l = 0;  // 5 nm units
  int line = 0;
};

// One "* vardo place" line, its words after "place" as written; src/cellgen/ reads them.
struct PlaceLine {
  std::string where;  // file:line
  std::vector<std::string> words;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::vector<std::vector<std::string>> symmetric;  // "* vardo symmetric A B ..."
  bool proof = false;                               // "* vardo proof": least width must be proved
  int threshold_m = 0;                              // "* vardo threshold m=M load=DEVICE"
  std::string load;                                 // the pfet load whose W sets the threshold
  bool sense_high = false;                          // sense=high: Y high from m, else Y low from m
  std::vector<std::pair<std::string, int>> weights;  // INPUT=WEIGHT: inputs of several unit fingers
  std::vector<std::pair<std::string, int>> aggregate;  // "* vardo aggregate LOAD=V ...": loads and weights
  std::string bias;                                 // "* vardo bias CELL": the cell that drives port VBP
  std::map<std::string, int> fingers;              // "* vardo fingers DEVICE=COUNT": more fingers than W needs
  std::vector<std::vector<std::string>> groups;    // "* vardo group NAME DEVICE ...": placed left to right
  std::vector<PlaceLine> place;                    // "* vardo place width|n|p ...": the committed placement
};

// The supply ports every vardo12 cell has, in the kit's names.
const std::vector<std::string>& supply_ports();

// The blank-separated words of a line.
std::vector<std::string> words(const std::string& s);

// Reads the one .subckt in the file. Throws NetlistError, naming the file and line, on: a missing
// or unreadable file; a garbled line; a device whose model is not one that vardo12 draws; a size
// off the 5 nm grid or refused by the device map (devices.hpp); a missing supply port (a cell with
// no device, a tap or fill, has VGND and VPWR only); a signal
// port that no device touches; a second .subckt; a missing .ends; a "* vardo place" line that is
// not width, n or p with words after it, or a second one of a kind.
Subckt read_subckt(const std::string& path);
Subckt parse_subckt(const std::string& text, const std::string& origin);

}  // namespace vardo::netlist
