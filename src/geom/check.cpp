#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <cmath>
#include <set>
#include <sstream>

#include "vardo/realise.hpp"

namespace vardo::cellgen {

namespace gtl = boost::polygon;
using PolySet = gtl::polygon_90_set_data<Coord>;
using Poly = gtl::polygon_90_with_holes_data<Coord>;
using RectD = gtl::rectangle_data<Coord>;

namespace {

struct LayerRule {
  std::string name;
  std::vector<std::string> magic;  // Magic types drawn on this mask
  Coord width, space;
  long long area;                  // 0: not checked
  std::string wrule, srule, arule;
};

std::string um(double v) {
  std::ostringstream s;
  s << v / rules::kDbuPerUm;
  return s.str();
}

}  // namespace

std::vector<std::string> check_layout(const geom::Layout& l) {
  namespace R = rules;
  const std::vector<LayerRule> table = {
      {"li1", {"locali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"}, R::li_1_width, R::li_3_spacing, R::li_6_area, "li.1", "li.3", "li.6"},
      {"met1", {"metal1", "viali"}, R::m1_1_width, R::m1_2_spacing, R::m1_6_area, "m1.1", "m1.2", "m1.6"},
      {"poly", {"poly", "polycont", "scnfet", "scpfet"}, R::poly_1a_width, R::poly_2_spacing, 0, "poly.1a", "poly.2", ""},
      {"diff", {"ndiff", "pdiff", "ndiffc", "pdiffc", "scnfet", "scpfet", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont"}, R::difftap_1_width, R::difftap_3_spacing, 0, "difftap.1", "difftap.3", ""},
  };
  std::vector<std::string> out;
  // Every layer must be one that this check or Magic knows, and every rectangle well formed.
  static const std::set<std::string> known = {"nwell", "pwell", "scnfet", "scpfet", "ndiff", "pdiff", "psubdiff",
                                              "nsubdiff", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly",
                                              "polycont", "locali", "viali", "metal1"};
  for (const auto& [layer, rects] : l.layers) {
    if (!known.count(layer)) out.push_back("layout: unknown Magic layer '" + layer + "'");
    for (const auto& r : rects)
      if (r.x0 >= r.x1 || r.y0 >= r.y1) out.push_back("layout: empty or inverted rectangle on " + layer);
  }
  for (const auto& rule : table) {
    PolySet set;
    for (const auto& m : rule.magic) {
      auto it = l.layers.find(m);
      if (it == l.layers.end()) continue;
      for (const auto& r : it->second) set.insert(RectD(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1));  // doubled grid
    }
    std::vector<Poly> polys;
    set.get(polys);
    // width: an opening by just under half the width removes every part narrower than it
    {
      using namespace gtl::operators;
      PolySet open = set;
      open.shrink2(rule.width - 1, rule.width - 1, rule.width - 1, rule.width - 1);
      open.bloat2(rule.width - 1, rule.width - 1, rule.width - 1, rule.width - 1);
      PolySet thin = set - open;
      std::vector<RectD> bad;
      thin.get_rectangles(bad);
      for (const auto& b : bad) {
        std::ostringstream s;
        s << rule.wrule << ": " << rule.name << " narrower than " << um(rule.width) << " um near (" << um(gtl::xl(b) / 2.0)
          << ", " << um(gtl::yl(b) / 2.0) << ")";
        out.push_back(s.str());
      }
    }
    // spacing between separate shapes (Euclidean at corners) and area
    std::vector<std::vector<RectD>> rects(polys.size());
    for (size_t i = 0; i < polys.size(); ++i) {
      PolySet one;
      one.insert(polys[i]);
      one.get_rectangles(rects[i]);
      if (rule.area) {
        const double a = static_cast<double>(gtl::area(polys[i])) / 4.0;
        if (a < rule.area) {
          std::ostringstream s;
          s << rule.arule << ": " << rule.name << " area " << a / (rules::kDbuPerUm * rules::kDbuPerUm) << " um2 near ("
            << um(gtl::xl(rects[i][0]) / 2.0) << ", " << um(gtl::yl(rects[i][0]) / 2.0) << ")";
          out.push_back(s.str());
        }
      }
    }
    // notches and holes inside one shape: a closing by just under half the spacing fills them
    for (size_t i = 0; i < polys.size(); ++i) {
      using namespace gtl::operators;
      PolySet one;
      one.insert(polys[i]);
      PolySet closed = one;
      closed.bloat2(rule.space - 1, rule.space - 1, rule.space - 1, rule.space - 1);
      closed.shrink2(rule.space - 1, rule.space - 1, rule.space - 1, rule.space - 1);
      PolySet gaps = closed - one;
      std::vector<RectD> slot;
      gaps.get_rectangles(slot);
      if (slot.empty()) continue;
      std::ostringstream s;
      s << rule.srule << ": " << rule.name << " notch or hole narrower than " << um(rule.space) << " um near ("
        << um(gtl::xl(slot[0]) / 2.0) << ", " << um(gtl::yl(slot[0]) / 2.0) << ")";
      out.push_back(s.str());
    }
    const double need = 2.0 * rule.space;
    for (size_t i = 0; i < polys.size(); ++i)
      for (size_t j = i + 1; j < polys.size(); ++j) {
        double best = 1e18;
        RectD at;
        for (const auto& a : rects[i])
          for (const auto& b : rects[j]) {
            const double dx = std::max<double>({0, static_cast<double>(gtl::xl(b) - gtl::xh(a)), static_cast<double>(gtl::xl(a) - gtl::xh(b))});
            const double dy = std::max<double>({0, static_cast<double>(gtl::yl(b) - gtl::yh(a)), static_cast<double>(gtl::yl(a) - gtl::yh(b))});
            const double d = std::sqrt(dx * dx + dy * dy);
            if (d < best) {
              best = d;
              at = a;
            }
          }
        if (best < need) {
          std::ostringstream s;
          s << rule.srule << ": " << rule.name << " spacing " << um(best / 2.0) << " um < " << um(rule.space) << " um near ("
            << um(gtl::xl(at) / 2.0) << ", " << um(gtl::yl(at) / 2.0) << ")";
          out.push_back(s.str());
        }
      }
  }
  std::sort(out.begin(), out.end());
  return out;
}

}  // namespace vardo::cellgen
