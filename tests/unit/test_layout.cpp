// Tests of `vardo layout` (cellgen::layout_cell; architecture section 5; design-review R8, R9).
// Drives: layout_cell(TMP, "vardo12_th8m2_1", VARDO_ROOT/.venv/bin/z3, true) on a temporary root
// that holds a copy of cells/vardo12_th8m2_1, with the cell's schematic or one of
// tests/cases/layout/th8m2_*.spice in its place. Each run solves with z3 (under a minute here).
// Holds: the cell gets a width in sites and z3 answers unsat at one site less; the realiser's
// check lists no violation; two runs write the same .mag byte for byte; a schematic with A0/A5
// and A2/A7 swapped on the devices gets the same width; each pin label lies on a track crossing
// (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j, j = 1..10) over li1, with the schematic's port number;
// a garbled line, an unknown device, a missing port and a missing z3 fail with a message naming
// the fault and leave no build/mag/vardo12_th8m2_1.mag (a stale one is written first).
// A missing .venv/bin/z3 fails the tests; it is never a skip.
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "vardo/cellgen.hpp"
#include "vardo/netlist.hpp"
#include "vardo/template.hpp"

namespace fs = std::filesystem;
using namespace vardo;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCell = "vardo12_th8m2_1";
const std::string kZ3 = kRoot + "/.venv/bin/z3";

// A temporary project root holding a copy of cells/vardo12_th8m2_1; removed at the end.
struct TmpRoot {
  fs::path dir;
  TmpRoot() {
    std::string tmpl = (fs::temp_directory_path() / "vardo_layout_XXXXXX").string();
    REQUIRE(::mkdtemp(tmpl.data()) != nullptr);
    dir = tmpl;
    fs::create_directories(dir / "cells");
    fs::copy(fs::path(kRoot) / "cells" / kCell, dir / "cells" / kCell, fs::copy_options::recursive);
  }
  ~TmpRoot() {
    std::error_code ec;
    fs::remove_all(dir, ec);
  }
  fs::path schematic() const { return dir / "cells" / kCell / (kCell + ".spice"); }
  fs::path mag() const { return dir / "build" / "mag" / (kCell + ".mag"); }
  // Puts tests/cases/layout/NAME in place of the cell's schematic.
  void use_case(const std::string& name) const {
    fs::copy_file(fs::path(kRoot) / "tests" / "cases" / "layout" / name, schematic(),
                  fs::copy_options::overwrite_existing);
  }
};

void require_z3() {
  if (::access(kZ3.c_str(), X_OK) != 0) FAIL("z3 not found or not executable at " << kZ3 << ": run `make venv`");
}

std::string slurp(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  INFO(p.string());
  REQUIRE(in.good());
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

cellgen::LayoutResult run(const TmpRoot& t) {
  require_z3();
  return cellgen::layout_cell(t.dir.string(), kCell, kZ3, true);
}

struct Box {
  long long x0, y0, x1, y1;
};
struct MagLabel {
  std::string layer, text;
  Box r;
  int port = 0;
};
struct Mag {
  std::map<std::string, std::vector<Box>> layers;
  std::vector<MagLabel> labels;
};

// Reads the rect, flabel and port lines of a .mag; any other line inside a layer section fails.
Mag parse_mag(const std::string& text) {
  Mag m;
  std::istringstream in(text);
  std::string line, section;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    std::string w;
    s >> w;
    if (w == "<<") {
      s >> section;
    } else if (w == "rect") {
      Box b{};
      REQUIRE((s >> b.x0 >> b.y0 >> b.x1 >> b.y1));
      m.layers[section].push_back(b);
    } else if (w == "flabel") {
      MagLabel l;
      std::string sticky, skip;
      REQUIRE((s >> l.layer >> sticky >> l.r.x0 >> l.r.y0 >> l.r.x1 >> l.r.y1));
      for (int k = 0; k < 6; ++k) REQUIRE((s >> skip));  // rotation, font, size, rot, offx, offy
      REQUIRE((s >> l.text));
      m.labels.push_back(l);
    } else if (w == "port") {
      REQUIRE(!m.labels.empty());
      REQUIRE((s >> m.labels.back().port));
    } else if (section != "properties" && section != "end" && !w.empty() && w != "magic" && w != "tech" &&
               w != "magscale" && w != "timestamp") {
      FAIL("unparsed .mag line: " << line);
    }
  }
  return m;
}

// The message of layout_cell's exception, or "" when it returns.
std::string layout_error(const TmpRoot& t, const std::string& z3) {
  try {
    cellgen::layout_cell(t.dir.string(), kCell, z3, true);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

void write_stale_mag(const TmpRoot& t) {
  fs::create_directories(t.mag().parent_path());
  std::ofstream(t.mag()) << "stale\n";
  REQUIRE(fs::exists(t.mag()));
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// One test case for the two runs that the width, proof, identity and pin checks share: each run
// of th8m2 takes up to a minute of z3.
TEST_CASE("layout: th8m2 width, proof at one site less, no violations, same .mag twice, pins on crossings", "[z3]") {
  TmpRoot t;
  const auto r = run(t);
  WARN(kCell << ": " << r.sites << " sites, unsat at " << r.proved_unsat_at);
  std::cout << kCell << ": " << r.sites << " sites, unsat at " << r.proved_unsat_at << "\n";
  CHECK(r.sites > 0);
  CHECK(r.proved_unsat_at == r.sites - 1);
  for (const auto& v : r.violations) UNSCOPED_INFO(v);
  CHECK(r.violations.empty());
  CHECK(fs::exists(t.mag()));
  CHECK_FALSE(fs::exists(t.dir / "build" / "mag" / (kCell + ".violations")));
  const std::string first = slurp(t.mag());
  run(t);
  const std::string second = slurp(t.mag());
  CHECK(first.size() > 0);
  CHECK(first == second);
  const Mag m = parse_mag(slurp(t.mag()));
  const auto sc = netlist::read_subckt(t.schematic().string());
  // Magic units of 5 nm: x = 46 + 92 i, y = 34 + 68 j.
  std::vector<Box> li1;
  for (const char* k : {"locali", "polycont", "ndiffc", "pdiffc", "viali"})
    if (m.layers.count(k)) li1.insert(li1.end(), m.layers.at(k).begin(), m.layers.at(k).end());
  int pins = 0;
  for (const auto& l : m.labels) {
    if (l.layer != "locali") continue;
    ++pins;
    INFO("pin " << l.text << " at " << l.r.x0 << " " << l.r.y0 << " " << l.r.x1 << " " << l.r.y1);
    const long long cx2 = l.r.x0 + l.r.x1, cy2 = l.r.y0 + l.r.y1;  // twice the centre
    CHECK(cx2 % 2 == 0);
    CHECK(cy2 % 2 == 0);
    const long long cx = cx2 / 2, cy = cy2 / 2;
    CHECK((cx - tmpl::column_x(0)) % tmpl::site_width == 0);
    CHECK((cy - tmpl::track_y(0)) % tmpl::track_pitch == 0);
    const long long i = (cx - tmpl::column_x(0)) / tmpl::site_width, j = (cy - tmpl::track_y(0)) / tmpl::track_pitch;
    CHECK(i >= 0);
    CHECK(i < r.sites);
    CHECK(j >= tmpl::first_signal_track);
    CHECK(j <= tmpl::last_signal_track);
    bool covered = false;
    for (const auto& b : li1) covered = covered || (b.x0 <= cx && cx <= b.x1 && b.y0 <= cy && cy <= b.y1);
    CHECK(covered);
    // Magic's port index is the schematic's port order.
    const auto at = std::find(sc.ports.begin(), sc.ports.end(), l.text);
    REQUIRE(at != sc.ports.end());
    CHECK(l.port == at - sc.ports.begin() + 1);
  }
  CHECK(pins == 9);  // A0..A7, Y
  // The rail labels span the cell on met1, 0.48 um, centred on y = 0 and y = 4.08 um.
  const long long w = r.sites * tmpl::site_width, h = tmpl::rail_width / 2;
  int rails = 0;
  for (const auto& l : m.labels)
    if (l.text == "VGND" || l.text == "VPWR") {
      ++rails;
      const long long y = l.text == "VGND" ? tmpl::vgnd_y : tmpl::vpwr_y;
      CHECK(l.layer == "metal1");
      CHECK((l.r.x0 == 0 && l.r.x1 == w && l.r.y0 == y - h && l.r.y1 == y + h));
    }
  CHECK(rails == 2);
}

TEST_CASE("layout: inputs relabelled on the devices give the same width (R9)", "[z3]") {
  TmpRoot t;
  const auto a = run(t);
  const std::string model_a = slurp(t.dir / "build" / "smt" / (kCell + ".smt2"));
  t.use_case("th8m2_relabelled.spice");
  const auto b = run(t);
  const std::string model_b = slurp(t.dir / "build" / "smt" / (kCell + ".smt2"));
  std::cout << kCell << " relabelled: " << b.sites << " sites, unsat at " << b.proved_unsat_at << "\n";
  CHECK(model_a != model_b);  // the relabelling reaches the model
  CHECK(b.sites == a.sites);
  CHECK(b.proved_unsat_at == b.sites - 1);
}

TEST_CASE("layout: a broken schematic fails, names the fault and leaves no .mag") {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"th8m2_garbled.spice", "vardo12_th8m2_1.spice:8: garbled"},
      {"th8m2_unknown_device.spice", "unknown device 'sky130_fd_pr__nfet_g5v0d10v5'"},
      {"th8m2_missing_vpwr.spice", "missing port VPWR"},
  };
  for (const auto& [file, expect] : cases) {
    INFO(file);
    TmpRoot t;
    t.use_case(file);
    write_stale_mag(t);
    const std::string m = layout_error(t, kZ3);
    INFO(m);
    CHECK(has(m, expect));
    CHECK_FALSE(fs::exists(t.mag()));
  }
}

TEST_CASE("layout: a missing z3 fails and leaves no .mag") {
  TmpRoot t;
  write_stale_mag(t);
  const std::string missing = (t.dir / "no_z3").string();
  const std::string m = layout_error(t, missing);
  INFO(m);
  CHECK(has(m, missing));
  CHECK_FALSE(fs::exists(t.mag()));
}
