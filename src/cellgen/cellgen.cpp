#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "vardo/cellgen.hpp"
#include "vardo/place.hpp"
#include "vardo/slots.hpp"
#include "vardo/tap.hpp"
#include "vardo/template.hpp"
#include "vardo/z3run.hpp"

namespace fs = std::filesystem;

namespace vardo::cellgen {

namespace {

// COUNTS
constexpr int kPlacementsPerWidth = 8;  // placements sent to routing at one width
constexpr int kTriesPerSpan = 3;        // refusals before the span bound grows by one
constexpr long long kOrderRlimit = 50000000;  // each query that tightens the search order
constexpr int kFirstWidths = 4;         // generous widths tried for the first layout
constexpr int kSpanSteps = 24;          // tightenings of the total net span
// Routing one placement of a flop on middle-track met1 and jumpers needs about ten times the
// model's default; a 26-finger routing query was sat in 143 s at this limit and unknown at 2e8.
constexpr long long kRouteRlimit = 2000000000;  // each routing query, the build's too
constexpr long long kWholeRlimit = 4000000000;  // a required proof refutes every placement; z3's largest rlimit

void write_text(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path, std::ios::binary);
  if (!out) throw CellgenError("cannot write " + path.string());
  out << text;
  if (!out) throw CellgenError("cannot write " + path.string());
}

enum class Verdict { sat, unsat, unknown };

struct Run {
  const Problem& p;
  const std::string& z3;
  fs::path dir;
  std::string cell;
  double seconds = 0;
  int placements = 0;
  bool count_spent = false;  // the last staged search refused every placement it could send

  Verdict solve(const ModelOptions& o, const fs::path& file, std::map<std::string, long long>* values) {
    write_text(file, build_model(p, o));
    const auto t0 = std::chrono::steady_clock::now();
    try {
      const auto ans = smt::run_z3(z3, file.string(), true);
      seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      if (ans.verdicts.at(0) == "unsat") return Verdict::unsat;
      *values = smt::parse_values(ans.values);
      return Verdict::sat;
    } catch (const smt::Z3Unknown&) {
      seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      return Verdict::unknown;
    }
  }

  fs::path file(int w, const std::string& what) const { return dir / (cell + ".w" + std::to_string(w) + "." + what + ".smt2"); }

  // Placement, then routing on it; a refused placement goes back to the placement query. The
  // placement query first tightens the total net span, then loosens it one column a refusal.
  Verdict staged(int w, long long rlimit, Solution* sol) {
    count_spent = false;
    ModelOptions po;
    po.sites = w;
    po.stage = Stage::placement;
    po.rlimit = rlimit ? rlimit : kOrderRlimit;
    std::map<std::string, long long> v;
    // most shared poly lines first, then least span; an undecided bound counts as missed
    Verdict pv = Verdict::unsat;
    const int most = max_pairs(p);
    for (const int bound : {most, most * 2 / 3, 0}) {
      po.pair_bound = bound;
      pv = solve(po, file(w, "place"), &v);
      if (pv == Verdict::sat) break;
    }
    if (pv != Verdict::sat) {
      po.search_order = false;
      po.rlimit = rlimit ? rlimit : ModelOptions().rlimit;
      pv = solve(po, file(w, "place"), &v);
    }
    if (pv != Verdict::sat) return pv;
    Placement place = read_placement(p, v);
    int span = total_span(p, place);
    for (int i = 0; i < kSpanSteps; ++i) {
      po.span_bound = span - 1;
      if (solve(po, file(w, "span"), &v) != Verdict::sat) break;
      place = read_placement(p, v);
      span = total_span(p, place);
    }
    po.span_bound = span;
    int breaks = count_breaks(p, place);
    for (int i = 0; i < kSpanSteps && breaks > 0; ++i) {
      po.break_bound = breaks - 1;
      if (solve(po, file(w, "breaks"), &v) != Verdict::sat) break;
      place = read_placement(p, v);
      breaks = count_breaks(p, place);
    }
    po.rlimit = rlimit ? rlimit : ModelOptions().rlimit;
    for (int attempt = 0; attempt < kPlacementsPerWidth; ++attempt) {
      if (attempt > 0) {
        po.span_bound = span + attempt / kTriesPerSpan;
        po.break_bound = breaks + attempt / (2 * kTriesPerSpan);
        pv = solve(po, file(w, "place" + std::to_string(attempt)), &v);
        if (pv == Verdict::unsat) {
          po.span_bound = -1;
          po.break_bound = -1;
          pv = solve(po, file(w, "place" + std::to_string(attempt)), &v);
        }
        if (pv == Verdict::unsat && po.search_order) {
          po.search_order = false;
          pv = solve(po, file(w, "place" + std::to_string(attempt)), &v);
        }
        if (pv != Verdict::sat) return pv == Verdict::unsat ? Verdict::unknown : pv;
        place = read_placement(p, v);
      }
      ModelOptions ro = po;
      ro.stage = Stage::routing;
      ro.fixed = &place;
      ro.free_flips = true;
      ro.refused.clear();
      ro.span_bound = -1;
      ro.rlimit = rlimit ? rlimit : kRouteRlimit;
      ++placements;
      const fs::path rf = file(w, "route" + std::to_string(attempt));
      const Verdict rv = solve(ro, rf, &v);
      if (rv == Verdict::unknown) return rv;
      if (rv == Verdict::sat) {
        sol->sites = w;
        sol->place = read_placement(p, v, &place);
        sol->v = v;
        return Verdict::sat;
      }
      po.refused.push_back(place);
    }
    count_spent = true;
    return Verdict::unknown;  // count spent: not found, never unsat
  }

  Verdict whole(int w, long long rlimit, Solution* sol, const fs::path& f) {
    ModelOptions o;
    o.sites = w;
    o.stage = Stage::whole;
    o.rlimit = rlimit ? rlimit : p.proof_required ? kWholeRlimit : ModelOptions().rlimit;
    std::map<std::string, long long> v;
    const Verdict r = solve(o, f, &v);
    if (r == Verdict::sat) {
      sol->sites = w;
      sol->place = read_placement(p, v);
      sol->v = v;
    }
    return r;
  }
};

// The least whole number of sites that holds the drawn columns.
int used_sites(const Problem& p, const Solution& s) {
  Coord right = 0;
  for (int k = 0; k < s.place.columns; ++k) {
    Coord h = 0;
    for (size_t f = 0; f < p.fingers.size(); ++f)
      if (s.place.column[f] == k) h = std::max(h, p.fingers[f].l / 2);
    right = std::max(right, s.at("x" + std::to_string(k)) + h + slots::side);
  }
  return static_cast<int>((right + tmpl::site_width - 1) / tmpl::site_width);
}

const char* verdict_name(Verdict v) { return v == Verdict::sat ? "sat" : v == Verdict::unsat ? "unsat" : "unknown"; }

struct Paths {
  fs::path schematic, mag, violations, smt, result;
  Paths(const std::string& root, const std::string& cell) {
    const fs::path base(root);
    schematic = base / "cells" / cell / (cell + ".spice");
    mag = base / "build" / "mag" / (cell + ".mag");
    violations = base / "build" / "mag" / (cell + ".violations");
    smt = base / "build" / "smt";
    result = smt / (cell + ".result");
  }
  void clear() const {
    std::error_code ec;
    for (const auto& f : {mag, violations, result}) fs::remove(f, ec);
  }
};

void write_result(const fs::path& file, const LayoutResult& res) {
  std::ostringstream r;
  r << "sites " << res.sites << "\nproof " << (res.proved ? "proved" : "not-proved") << "\nz3_seconds " << std::fixed
    << std::setprecision(1) << res.z3_seconds << "\nplacements " << res.placements << "\n";
  write_text(file, r.str());
}

// Written beside and renamed, so that a failed write never leaves half a schematic.
void write_schematic(const fs::path& path, const std::string& text) {
  const fs::path tmp = path.string() + ".tmp";
  write_text(tmp, text);
  fs::rename(tmp, path);
}

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw CellgenError("cannot read " + path.string());
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

netlist::Subckt read_cell(const Paths& at, const std::string& cell) {
  auto sc = netlist::read_subckt(at.schematic.string());
  if (sc.name != cell) throw CellgenError("schematic names .subckt " + sc.name + ", not " + cell);
  return sc;
}

// The build. proved_by_search: the search has refuted this very width less one in the same whole
// query, so the build does not run it again.
LayoutResult build_cell(const std::string& root, const std::string& cell, const std::string& z3_path, bool proved_by_search) {
  const Paths at(root, cell);
  at.clear();
  const std::string again = ": run make place CELL=" + cell;
  LayoutResult res;
  geom::Layout layout;
  try {
    const auto sc = read_cell(at, cell);
    if (sc.devices.empty()) {
      if (cell.rfind("vardo12_tap_", 0) != 0) throw CellgenError(cell + ": a schematic with no device is drawn only for tap cells");
      layout = geom::draw_tap(cell);
      res.sites = static_cast<int>(layout.bbox.x1 / tmpl::site_width);
      res.proved = true;
    } else {
      Problem p = make_problem(sc);
      p.proof_required = sc.proof;
      res.required = sc.proof;
      if (sc.place.empty())
        throw CellgenError(cell + ": no committed placement (no * vardo place lines in " + at.schematic.string() + ")" + again);
      const Committed committed = read_committed(p, sc);
      Run run{p, z3_path, at.smt, cell};

      // COMMITTED ROUTING
      ModelOptions ro;
      ro.sites = committed.sites;
      ro.stage = Stage::routing;
      ro.fixed = &committed.place;
      ro.free_flips = false;
      ro.rlimit = kRouteRlimit;
      Solution sol;
      const Verdict rv = run.solve(ro, at.smt / (cell + ".smt2"), &sol.v);
      res.placements = 1;
      if (rv != Verdict::sat)
        throw CellgenError(cell + ": the committed placement does not route at " + std::to_string(committed.sites) +
                           " sites (z3 answered " + verdict_name(rv) + ")" + again);
      sol.sites = committed.sites;
      sol.place = committed.place;

      // PROOF
      if (p.proof_required && proved_by_search) {
        res.proved = true;
      } else if (p.proof_required) {
        const int below = committed.sites - 1;
        const fs::path f = run.file(below, "whole");
        Solution narrower;
        const Verdict pv = run.whole(below, 0, &narrower, f);
        if (pv != Verdict::unsat)
          throw CellgenError(cell + ": the least width is not proved: the whole query at " + std::to_string(below) +
                             " sites answered " + verdict_name(pv) + again);
        fs::copy_file(f, at.smt / (cell + ".proof.smt2"), fs::copy_options::overwrite_existing);
        res.proved = true;
      }
      res.sites = committed.sites;
      res.z3_seconds = run.seconds;
      layout = realise(p, sol);
    }
    res.violations = check_layout(layout);
    std::ostringstream text;
    geom::write_mag(layout, text);
    const fs::path tmp = at.mag.string() + ".tmp";
    write_text(tmp, text.str());
    fs::rename(tmp, at.mag);
    if (!res.violations.empty()) {
      std::string v;
      for (const auto& line : res.violations) v += line + "\n";
      write_text(at.violations, v);
    }
    write_result(at.result, res);
  } catch (...) {
    std::error_code ec;
    fs::remove(at.mag, ec);
    fs::remove(at.mag.string() + ".tmp", ec);
    throw;
  }
  return res;
}

}  // namespace

LayoutResult layout_cell(const std::string& root, const std::string& cell, const std::string& z3_path) {
  return build_cell(root, cell, z3_path, false);
}

LayoutResult place_cell(const std::string& root, const std::string& cell, const std::string& z3_path,
                        const LayoutOptions& opts) {
  const Paths at(root, cell);
  at.clear();
  const auto sc = read_cell(at, cell);
  if (sc.devices.empty()) return layout_cell(root, cell, z3_path);
  Problem p = make_problem(sc);
  p.proof_required = sc.proof;
  Run run{p, z3_path, at.smt, cell};
  bool proved = false;

  // FIRST LAYOUT
  const int lb = lower_bound_sites(p);
  Solution best;
  const int step = (lb + 1) / 2 + 2;
  if (opts.first_width && opts.first_width < lb)
    throw CellgenError(cell + ": first width " + std::to_string(opts.first_width) + " lies below the lower bound of " +
                       std::to_string(lb) + " sites");
  int w = opts.first_width ? opts.first_width : lb + step, tried = 0;
  bool found = false;
  bool staged_missed = false;  // the best layout so far came from the whole query
  for (int i = 0; i < kFirstWidths && !found; ++i, w += step) {
    tried = w;
    found = run.staged(w, 0, &best) == Verdict::sat;
    // Refused placements say nothing of the others, so where every placement sent was refused
    // the whole query gets its turn. Where a placement query ended unknown, so would it.
    if (!found && run.count_spent) {
      found = run.whole(w, 0, &best, run.file(w, "whole")) == Verdict::sat;
      staged_missed = found;
    }
  }
  if (!found)
    throw CellgenError(cell + ": no layout found up to " + std::to_string(tried) + " sites (" +
                       std::to_string(run.placements) + " placements routed)");
  best.sites = used_sites(p, best);

  // DESCENT
  const long long rl = opts.descent_rlimit;
  while (best.sites > 1) {
    const int below = best.sites - 1;
    Solution next;
    // Once the staged search has missed a width, a narrower one goes to the whole query.
    Verdict v = staged_missed ? Verdict::unknown : run.staged(below, rl, &next);
    staged_missed = staged_missed || v != Verdict::sat;
    if (v != Verdict::sat && opts.prove) {
      const fs::path f = run.file(below, "whole");
      v = run.whole(below, rl, &next, f);
      if (v == Verdict::unsat) {
        fs::copy_file(f, at.smt / (cell + ".proof.smt2"), fs::copy_options::overwrite_existing);
        proved = true;
      }
    }
    if (v != Verdict::sat) break;
    best = next;
    best.sites = used_sites(p, best);
  }
  if (sc.proof && !proved)
    throw CellgenError(cell + ": the least width is not proved: z3 answered unknown or ran out of placements at " +
                       std::to_string(best.sites - 1) + " sites");

  // COMMIT AND BUILD
  const std::string before = read_text(at.schematic);
  write_schematic(at.schematic, replace_place_lines(before, place_lines(p, best.place, best.sites)));
  LayoutResult res;
  try {
    res = build_cell(root, cell, z3_path, proved);
  } catch (const std::exception& e) {
    write_schematic(at.schematic, before);
    throw CellgenError(cell + ": the build from the written place lines failed, and the schematic is put back as it was: " +
                       e.what());
  }
  res.proved = res.proved || proved;
  res.placements = run.placements;
  res.z3_seconds += run.seconds;
  write_result(at.result, res);
  return res;
}

}  // namespace vardo::cellgen
