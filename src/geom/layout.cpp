// vardo12 .mag writer: deterministic Magic output of a Layout.
#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "vardo/geom.hpp"

namespace vardo::geom {

bool Rect::operator<(const Rect& o) const {
  return std::tie(y0, x0, y1, x1) < std::tie(o.y0, o.x0, o.y1, o.x1);
}
bool Rect::operator==(const Rect& o) const {
  return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
}

void Layout::add(const std::string& layer, const Rect& r) {
  if (r.x0 >= r.x1 || r.y0 >= r.y1)
    throw std::invalid_argument("empty rectangle on " + layer + " in " + name);
  layers[layer].push_back(r);
}

void Layout::hint(const std::string& mask, const Rect& r) {
  if (r.x0 >= r.x1 || r.y0 >= r.y1)
    throw std::invalid_argument("empty mask hint " + mask + " in " + name);
  mask_hints[mask].push_back(r);
}

void Layout::label(const Label& l) { labels.push_back(l); }

namespace {

// Magic's sky130A layer order for writing; any layer not listed is an error.
const std::vector<std::string>& layer_order() {
  static const std::vector<std::string> order = {
      "nwell",     "pwell",        "scnfet",       "scpfet",   "ndiff",    "pdiff",
      "psubdiff",  "nsubdiff",     "ndiffc",       "pdiffc",   "psubdiffcont",
      "nsubdiffcont", "poly",      "polycont",     "locali",   "viali",    "metal1"};
  return order;
}

std::string rect_text(const Rect& r) {
  std::ostringstream s;
  s << r.x0 << ' ' << r.y0 << ' ' << r.x1 << ' ' << r.y1;
  return s.str();
}

}  // namespace

void write_mag(const Layout& layout, std::ostream& out) {
  const auto& order = layer_order();
  for (const auto& [layer, rects] : layout.layers) {
    if (std::find(order.begin(), order.end(), layer) == order.end())
      throw std::invalid_argument("write_mag: unknown Magic layer '" + layer + "' in " + layout.name);
    for (const auto& r : rects)
      if (r.x0 >= r.x1 || r.y0 >= r.y1)
        throw std::invalid_argument("write_mag: empty rectangle on " + layer + " in " + layout.name);
  }
  for (const auto& l : layout.labels)
    if (std::find(order.begin(), order.end(), l.layer) == order.end())
      throw std::invalid_argument("write_mag: label " + l.text + " on unknown Magic layer '" + l.layer + "' in " +
                                  layout.name);
  out << "magic\n";
  out << "tech sky130A\n";
  out << "magscale 1 2\n";
  out << "timestamp 0\n";
  for (const auto& layer : order) {
    auto it = layout.layers.find(layer);
    if (it == layout.layers.end() || it->second.empty()) continue;
    std::vector<Rect> rects = it->second;
    std::sort(rects.begin(), rects.end());
    rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
    out << "<< " << layer << " >>\n";
    for (const auto& r : rects) out << "rect " << rect_text(r) << '\n';
  }
  if (!layout.labels.empty()) {
    out << "<< labels >>\n";
    for (const auto& l : layout.labels) {
      // flabel LAYER STICKY x0 y0 x1 y1 ROTATION FONT SIZE ROT OFFX OFFY TEXT
      out << (l.port > 0 ? "flabel " : "flabel ") << l.layer << " s " << rect_text(l.rect)
          << " 0 FreeSans 200 0 0 0 " << l.text << '\n';
      if (l.port > 0) {
        out << "port " << l.port << " nsew " << l.use << ' ' << l.cls;
        if (l.abutment) out << " abutment";
        out << '\n';
      }
    }
  }
  out << "<< properties >>\n";
  out << "string FIXED_BBOX " << rect_text(layout.bbox) << '\n';
  out << "string LEFclass CORE\n";
  out << "string LEFsite vardo12_site\n";
  out << "string LEFsymmetry X Y\n";
  for (const auto& [mask, rects] : layout.mask_hints) {
    std::vector<Rect> sorted = rects;
    std::sort(sorted.begin(), sorted.end());
    out << "string MASKHINTS_" << mask;
    for (const auto& r : sorted) out << ' ' << rect_text(r);
    out << '\n';
  }
  out << "<< end >>\n";
}

}  // namespace vardo::geom
