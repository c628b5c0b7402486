// vardo12: one cell from schematic to .mag (architecture section 3, "vardo layout").
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "vardo/cellgen.hpp"
#include "vardo/tap.hpp"
#include "vardo/template.hpp"
#include "vardo/z3run.hpp"

namespace fs = std::filesystem;

namespace vardo::cellgen {

namespace {

// The number of widths tried above the lower bound before the search gives up (a count, not a time).
constexpr int kMaxWidthSteps = 12;

void write_text(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path, std::ios::binary);
  if (!out) throw CellgenError("cannot write " + path.string());
  out << text;
  if (!out) throw CellgenError("cannot write " + path.string());
}

std::string solve(const Problem& p, int sites, const fs::path& file, const std::string& z3, smt::Z3Answer* answer) {
  ModelOptions o;
  o.sites = sites;
  write_text(file, build_model(p, o));
  *answer = smt::run_z3(z3, file.string(), true);
  return answer->verdicts.at(0);
}

}  // namespace

LayoutResult layout_cell(const std::string& root, const std::string& cell, const std::string& z3_path, bool prove) {
  const fs::path base(root);
  const fs::path mag = base / "build" / "mag" / (cell + ".mag");
  const fs::path viol = base / "build" / "mag" / (cell + ".violations");
  std::error_code ec;
  fs::remove(mag, ec);
  fs::remove(viol, ec);
  LayoutResult res;
  geom::Layout layout;
  try {
    const auto sc = netlist::read_subckt((base / "cells" / cell / (cell + ".spice")).string());
    if (sc.name != cell) throw CellgenError("schematic names .subckt " + sc.name + ", not " + cell);
    if (sc.devices.empty()) {
      if (cell.rfind("vardo12_tap_", 0) != 0) throw CellgenError(cell + ": a schematic with no device is drawn only for tap cells");
      layout = geom::draw_tap(cell);
      res.sites = static_cast<int>(layout.bbox.x1 / tmpl::site_width);
    } else {
      const Problem p = make_problem(sc);
      const fs::path smt = base / "build" / "smt";
      auto file = [&](int w) { return smt / (cell + ".w" + std::to_string(w) + ".smt2"); };
      const int lb = lower_bound_sites(p);
      int best = 0;
      smt::Z3Answer ans, sat;
      for (int s = lb; s < lb + kMaxWidthSteps && !best; ++s)
        if (solve(p, s, file(s), z3_path, &ans) == "sat") {
          best = s;
          sat = ans;
        }
      if (!best)
        throw CellgenError(cell + ": no layout within " + std::to_string(kMaxWidthSteps) + " widths from " +
                           std::to_string(lb) + " sites");
      res.sites = best;
      fs::copy_file(file(best), smt / (cell + ".smt2"), fs::copy_options::overwrite_existing);
      if (prove) {
        // The run at one site less: already made by the search unless the least width is the bound.
        if (best == lb && solve(p, best - 1, file(best - 1), z3_path, &ans) != "unsat")
          throw CellgenError(cell + ": the run at " + std::to_string(best - 1) + " sites answered " + ans.verdicts.at(0));
        fs::copy_file(file(best - 1), smt / (cell + ".proof.smt2"), fs::copy_options::overwrite_existing);
        res.proved_unsat_at = best - 1;
      }
      Solution sol;
      sol.sites = best;
      sol.v = smt::parse_values(sat.values);
      layout = realise(p, sol);
    }
    res.violations = check_layout(layout);
    std::ostringstream text;
    geom::write_mag(layout, text);
    const fs::path tmp = mag.string() + ".tmp";
    write_text(tmp, text.str());
    fs::rename(tmp, mag);
    if (!res.violations.empty()) {
      std::string v;
      for (const auto& line : res.violations) v += line + "\n";
      write_text(viol, v);
    }
  } catch (...) {
    fs::remove(mag, ec);
    fs::remove(mag.string() + ".tmp", ec);
    throw;
  }
  return res;
}

}  // namespace vardo::cellgen
