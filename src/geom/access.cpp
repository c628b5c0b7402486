#include "vardo/access.hpp"

#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

#include "vardo/slots.hpp"
#include "vardo/template.hpp"

namespace vardo::access {

namespace {

// LEF NUMBERS

// Microns to 5 nm units, digit by digit so that no value is rounded onto the grid.
Coord to_units(const std::string& text, const std::string& where) {
  const bool negative = !text.empty() && text[0] == '-';
  std::size_t k = negative || (!text.empty() && text[0] == '+') ? 1 : 0;
  long long nanometres = 0;
  int whole = 0, fraction = 0;
  bool dot = false, finer = false, bad = text.size() == k;
  for (; k < text.size(); ++k) {
    const char c = text[k];
    if (c == '.' && !dot) {
      dot = true;
    } else if (c < '0' || c > '9') {
      bad = true;
      break;
    } else if (!dot) {
      if (++whole > 9) {
        bad = true;
        break;
      }
      nanometres = nanometres * 10 + (c - '0');
    } else if (fraction < 3) {
      nanometres = nanometres * 10 + (c - '0');
      ++fraction;
    } else if (c != '0') {
      finer = true;
    }
  }
  if (bad || (whole == 0 && fraction == 0 && !finer)) throw LefError(where + ": '" + text + "' is not a number");
  for (; fraction < 3; ++fraction) nanometres *= 10;
  if (finer || nanometres % 5 != 0) throw LefError(where + ": " + text + " um is off the 5 nm grid");
  return negative ? -nanometres / 5 : nanometres / 5;
}

std::vector<std::string> tokens_of(std::string line) {
  line = line.substr(0, line.find('#'));
  std::istringstream in(line);
  std::vector<std::string> tokens;
  for (std::string t; in >> t;) tokens.push_back(t);
  return tokens;
}

// GEOMETRY

Rect box(const Point& p, Coord width, Coord height) {
  return {p.x - width / 2, p.y - height / 2, p.x + width / 2, p.y + height / 2};
}

Rect pad(const Point& p) { return box(p, pad_width, pad_height); }

// Edge to edge and Euclidean at corners. Shapes that touch or overlap are 0 apart.
bool spaced(const Rect& a, const Rect& b, Coord rule) {
  const Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  const Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return dx * dx + dy * dy >= rule * rule;
}

bool covers(const std::vector<Rect>& rects, const Rect& square) {
  std::vector<Coord> xs{square.x0, square.x1}, ys{square.y0, square.y1};
  for (const auto& r : rects) {
    for (Coord x : {r.x0, r.x1})
      if (x > square.x0 && x < square.x1) xs.push_back(x);
    for (Coord y : {r.y0, r.y1})
      if (y > square.y0 && y < square.y1) ys.push_back(y);
  }
  std::sort(xs.begin(), xs.end());
  std::sort(ys.begin(), ys.end());
  xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());

  // No rectangle edge crosses a cell of this grid, so the cell's centre stands for all of it.
  for (std::size_t a = 0; a + 1 < xs.size(); ++a)
    for (std::size_t b = 0; b + 1 < ys.size(); ++b) {
      const Coord cx = xs[a] + xs[a + 1], cy = ys[b] + ys[b + 1];
      const bool inside = std::any_of(rects.begin(), rects.end(), [&](const Rect& r) {
        return 2 * r.x0 < cx && cx < 2 * r.x1 && 2 * r.y0 < cy && cy < 2 * r.y1;
      });
      if (!inside) return false;
    }
  return true;
}

std::string names(const std::vector<std::string>& list) {
  std::string text;
  for (const auto& n : list) text += (text.empty() ? "" : ", ") + n;
  return text;
}

// SEARCH
struct Search {
  std::vector<PinPoints> pins;         // fewest points first, then by name
  std::vector<std::vector<int>> ids;   // global index of each point
  std::vector<std::vector<bool>> fits;  // two points may both be chosen

  explicit Search(std::vector<PinPoints> list) : pins(std::move(list)) {
    for (auto& p : pins)
      std::sort(p.points.begin(), p.points.end(), [](const Point& a, const Point& b) {
        return std::tie(a.row, a.column, a.y, a.x) < std::tie(b.row, b.column, b.y, b.x);
      });
    std::sort(pins.begin(), pins.end(), [](const PinPoints& a, const PinPoints& b) {
      return std::make_pair(a.points.size(), a.pin) < std::make_pair(b.points.size(), b.pin);
    });
    std::vector<const Point*> all;
    for (const auto& p : pins) {
      ids.emplace_back();
      for (const auto& q : p.points) {
        ids.back().push_back(static_cast<int>(all.size()));
        all.push_back(&q);
      }
    }
    fits.assign(all.size(), std::vector<bool>(all.size(), true));
    for (std::size_t a = 0; a < all.size(); ++a)
      for (std::size_t b = a + 1; b < all.size(); ++b)
        fits[a][b] = fits[b][a] = clashes(*all[a], *all[b]).empty();
  }

  // Index into pins[k].points of each chosen point, for the pins in subset.
  bool solve(const std::vector<int>& subset, std::vector<int>& choice) const {
    choice.assign(pins.size(), -1);
    std::map<int, int> per_column;
    return descend(subset, 0, choice, per_column);
  }

  bool descend(const std::vector<int>& subset, std::size_t depth, std::vector<int>& choice,
               std::map<int, int>& per_column) const {
    if (depth == subset.size()) return true;
    const int k = subset[depth];
    for (std::size_t n = 0; n < pins[k].points.size(); ++n) {
      const Point& p = pins[k].points[n];
      if (per_column[p.column] == points_per_column) continue;
      bool free = true;
      for (std::size_t d = 0; d < depth && free; ++d) {
        const int other = subset[d];
        free = fits[ids[k][n]][ids[other][choice[other]]];
      }
      if (!free) continue;
      choice[k] = static_cast<int>(n);
      ++per_column[p.column];
      if (descend(subset, depth + 1, choice, per_column)) return true;
      --per_column[p.column];
    }
    choice[k] = -1;
    return false;
  }
};

}  // namespace

// LEF READER
Macro read_lef(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw LefError(path + ": cannot open the LEF file");

  Macro macro;
  bool in_units = false, in_properties = false, in_macro = false, in_port = false, in_obs = false, closed = false;
  Pin* pin = nullptr;
  std::string layer;
  std::set<std::string> seen;
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    const std::string where = path + ":" + std::to_string(number);
    const auto fail = [&](const std::string& what) { throw LefError(where + ": " + what); };
    const auto t = tokens_of(line);
    if (t.empty()) continue;
    const std::string& key = t[0];

    if (!in_macro) {
      if (in_properties) {
        in_properties = key != "END";
      } else if (in_units) {
        if (key == "DATABASE" && (t.size() < 2 || t[1] != "MICRONS"))
          fail("unknown DATABASE unit '" + (t.size() < 2 ? std::string() : t[1]) + "' (MICRONS expected)");
        if (key == "END") in_units = false;
      } else if (key == "UNITS") {
        in_units = true;
      } else if (key == "PROPERTYDEFINITIONS") {
        in_properties = true;
      } else if (key == "MACRO") {
        if (t.size() != 2) fail("MACRO needs one name");
        if (closed) fail("a second MACRO (" + t[1] + "): one cell per file");
        macro.name = t[1];
        in_macro = true;
      }
      continue;
    }

    if (in_port || in_obs) {
      if (key == "LAYER") {
        if (t.size() < 2) fail("LAYER needs a name");
        layer = t[1];
      } else if (key == "RECT") {
        if (t.size() != 6 || t[5] != ";") fail("RECT needs four numbers and ';'");
        if (layer.empty()) fail("RECT before any LAYER");
        const Rect r{to_units(t[1], where), to_units(t[2], where), to_units(t[3], where), to_units(t[4], where)};
        if (r.x0 >= r.x1 || r.y0 >= r.y1) fail("RECT is empty or inverted");
        (in_port ? pin->layers : macro.obs)[layer].push_back(r);
      } else if (key == "POLYGON" || key == "PATH" || key == "VIA" || key == "ITERATE") {
        // Skipping these would hide met1 from the check, so they are refused.
        fail(key + " is not read");
      } else if (key == "END") {
        in_port = in_obs = false;
        layer.clear();
      }
      continue;
    }

    if (pin) {
      if (key == "DIRECTION" && t.size() >= 2) pin->direction = t[1];
      if (key == "USE" && t.size() >= 2) pin->use = t[1];
      if (key == "PORT") in_port = true;
      if (key == "END") {
        if (t.size() != 2 || t[1] != pin->name) fail("END does not close PIN " + pin->name);
        pin = nullptr;
      }
      continue;
    }

    if (key == "SIZE") {
      if (t.size() != 5 || t[2] != "BY" || t[4] != ";") fail("SIZE needs 'w BY h ;'");
      macro.width = to_units(t[1], where);
      macro.height = to_units(t[3], where);
      if (macro.width <= 0 || macro.height <= 0) fail("SIZE is not positive");
    } else if (key == "ORIGIN") {
      if (t.size() != 4 || to_units(t[1], where) != 0 || to_units(t[2], where) != 0) fail("ORIGIN must be 0 0");
    } else if (key == "PIN") {
      if (t.size() != 2) fail("PIN needs one name");
      if (!seen.insert(t[1]).second) fail("PIN " + t[1] + " appears twice");
      macro.pins.push_back({t[1], "", "", {}});
      pin = &macro.pins.back();
    } else if (key == "OBS") {
      in_obs = true;
    } else if (key == "END") {
      if (t.size() != 2 || t[1] != macro.name) fail("END does not close MACRO " + macro.name);
      in_macro = false;
      closed = true;
    }
  }

  if (macro.name.empty()) throw LefError(path + ": no MACRO");
  if (in_macro) throw LefError(path + ": MACRO " + macro.name + " is not closed");
  if (macro.width == 0) throw LefError(path + ": MACRO " + macro.name + " has no SIZE");
  return macro;
}

bool is_signal(const Pin& pin) {
  return pin.use == "SIGNAL" && (pin.direction == "INPUT" || pin.direction == "OUTPUT");
}

// CANDIDATES AND RULES
std::vector<PinPoints> candidates(const Macro& macro) {
  std::vector<PinPoints> out;
  for (const auto& pin : macro.pins) {
    if (!is_signal(pin)) continue;
    out.push_back({pin.name, {}});
    const auto li1 = pin.layers.find("li1");
    if (li1 == pin.layers.end()) continue;
    for (int j = slots::access_lo; j <= slots::access_hi; ++j)
      for (int i = 0; tmpl::column_x(i) < macro.width; ++i) {
        const Point p{i, j, tmpl::column_x(i), tmpl::track_y(j)};
        if (covers(li1->second, box(p, rules::ct_1_size, rules::ct_1_size))) out.back().points.push_back(p);
      }
  }
  return out;
}

std::vector<std::string> clashes(const Point& a, const Point& b) {
  std::vector<std::string> broken;
  if (!spaced(box(a, rules::ct_1_size, rules::ct_1_size), box(b, rules::ct_1_size, rules::ct_1_size), rules::ct_2_spacing))
    broken.push_back("ct.2");
  if (!spaced(box(a, via_1_size, via_1_size), box(b, via_1_size, via_1_size), via_2_spacing)) broken.push_back("via.2");
  if (!spaced(pad(a), pad(b), rules::m1_2_spacing)) broken.push_back("m1.2");
  return broken;
}

// ASSIGNMENT
Result assign(const std::vector<PinPoints>& list) {
  Result result;
  for (const auto& p : list)
    if (p.points.empty()) result.pins.push_back(p.pin);
  if (!result.pins.empty()) {
    std::sort(result.pins.begin(), result.pins.end());
    result.reason = names(result.pins) + ": no access point";
    return result;
  }

  const Search search(list);
  std::vector<int> subset(search.pins.size()), choice;
  for (std::size_t k = 0; k < subset.size(); ++k) subset[k] = static_cast<int>(k);
  if (search.solve(subset, choice)) {
    result.ok = true;
    for (std::size_t k = 0; k < subset.size(); ++k)
      result.chosen.emplace_back(search.pins[k].pin, search.pins[k].points[choice[k]]);
    std::sort(result.chosen.begin(), result.chosen.end(),
              [](const auto& a, const auto& b) { return a.first < b.first; });
    return result;
  }

  // Drop each pin whose removal still leaves the rest unsolvable. The pins left form a least set.
  for (std::size_t n = 0; n < subset.size();) {
    auto fewer = subset;
    fewer.erase(fewer.begin() + static_cast<long>(n));
    if (!search.solve(fewer, choice))
      subset = fewer;
    else
      ++n;
  }

  std::set<std::string> rules_seen;
  std::map<int, std::set<int>> pins_on_column;
  for (int k : subset) {
    result.pins.push_back(search.pins[k].pin);
    for (const auto& p : search.pins[k].points) {
      pins_on_column[p.column].insert(k);
      for (int other : subset)
        if (other != k)
          for (const auto& q : search.pins[other].points)
            for (const auto& rule : clashes(p, q)) rules_seen.insert(rule);
    }
  }
  for (const auto& [column, on] : pins_on_column)
    if (static_cast<int>(on.size()) > points_per_column) rules_seen.insert("at most two points per vertical track");
  std::sort(result.pins.begin(), result.pins.end());
  result.reason = names(result.pins) + ": no choice of access points keeps " +
                  names(std::vector<std::string>(rules_seen.begin(), rules_seen.end()));
  return result;
}

Result check(const Macro& macro) {
  auto list = candidates(macro);
  std::vector<std::string> bare, blocked;
  for (auto& entry : list) {
    if (entry.points.empty()) {
      bare.push_back(entry.pin);
      continue;
    }
    std::vector<Rect> met1;
    for (const auto& pin : macro.pins)
      if (pin.name != entry.pin && pin.layers.count("met1"))
        met1.insert(met1.end(), pin.layers.at("met1").begin(), pin.layers.at("met1").end());
    if (macro.obs.count("met1")) met1.insert(met1.end(), macro.obs.at("met1").begin(), macro.obs.at("met1").end());

    auto& points = entry.points;
    points.erase(std::remove_if(points.begin(), points.end(),
                                [&](const Point& p) {
                                  return std::any_of(met1.begin(), met1.end(), [&](const Rect& r) {
                                    return !spaced(pad(p), r, rules::m1_2_spacing);
                                  });
                                }),
                 points.end());
    if (points.empty()) blocked.push_back(entry.pin);
  }

  if (bare.empty() && blocked.empty()) return assign(list);
  Result result;
  std::sort(bare.begin(), bare.end());
  std::sort(blocked.begin(), blocked.end());
  if (!bare.empty())
    result.reason = names(bare) + ": li1 covers no track crossing on tracks " + std::to_string(slots::access_lo) +
                    " to " + std::to_string(slots::access_hi);
  if (!blocked.empty())
    result.reason += (result.reason.empty() ? "" : "; ") + names(blocked) + ": every pad breaks m1.2 to the cell's met1";
  result.pins = bare;
  result.pins.insert(result.pins.end(), blocked.begin(), blocked.end());
  std::sort(result.pins.begin(), result.pins.end());
  return result;
}

}  // namespace vardo::access
