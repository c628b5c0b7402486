// vardo12 geometry: shapes by Magic sky130A layer name, in 5 nm units, and the .mag writer.
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "vardo/rules.hpp"

namespace vardo::geom {

using rules::Coord;

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // x0 < x1, y0 < y1
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool operator<(const Rect& o) const;
  bool operator==(const Rect& o) const;
};

// A port label: drawn on a layer over rect, with Magic's port index (1-based, the schematic's
// port order), class (input, output, inout) and use (signal, power, ground).
struct Label {
  std::string layer;  // Magic layer name: locali, metal1, nwell, pwell
  Rect rect;
  std::string text;
  int port = 0;       // 0: not a port
  std::string cls;    // "input" "output" "bidirectional"
  std::string use;    // "signal" "power" "ground"
  bool abutment = false;  // rail labels that span the cell (Magic "abutment" flag)
};

// One cell's layout. Layers hold rectangles in Magic's sky130A layer names:
// ndiff pdiff scnfet scpfet ndiffc pdiffc poly polycont locali viali metal1 nwell pwell
// psubdiff nsubdiff psubdiffcont nsubdiffcont. Mask hints (nsdm, psdm) are written as
// MASKHINTS_ properties.
struct Layout {
  std::string name;
  Rect bbox;  // FIXED_BBOX: 0 0 width height
  std::map<std::string, std::vector<Rect>> layers;
  std::map<std::string, std::vector<Rect>> mask_hints;  // "NSDM", "PSDM"
  std::vector<Label> labels;

  void add(const std::string& layer, const Rect& r);
  void hint(const std::string& mask, const Rect& r);
  void label(const Label& l);
};

// Writes the layout as a Magic .mag file (magscale 1 2: one unit is 5 nm). Deterministic:
// layers in a fixed order, rectangles sorted, no timestamp (timestamp 0), so the same layout
// gives the same bytes. LEF properties: LEFclass CORE, LEFsite vardo12_site, LEFsymmetry X Y.
void write_mag(const Layout& layout, std::ostream& out);

}  // namespace vardo::geom
