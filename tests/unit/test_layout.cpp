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
#include "vardo/z3run.hpp"

namespace fs = std::filesystem;
using namespace vardo;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCell = "vardo12_th8m2_1";
const std::string kZ3 = kRoot + "/.venv/bin/z3";
const fs::path kLadder = fs::path(kRoot) / "tests" / "cases" / "layout" / "ladder";

// A temporary project root that holds one cell's schematic; removed at the end.
struct TmpRoot {
  fs::path dir;
  std::string cell;
  explicit TmpRoot(const std::string& name, const fs::path& source) : cell(name) {
    std::string pattern = (fs::temp_directory_path() / "vardo_layout_XXXXXX").string();
    REQUIRE(::mkdtemp(pattern.data()) != nullptr);
    dir = pattern;
    fs::create_directories(dir / "cells" / cell);
    fs::copy_file(source, schematic());
  }
  TmpRoot() : TmpRoot(kCell, fs::path(kRoot) / "cells" / kCell / (kCell + ".spice")) {}
  ~TmpRoot() {
    std::error_code ec;
    fs::remove_all(dir, ec);
  }
  fs::path schematic() const { return dir / "cells" / cell / (cell + ".spice"); }
  fs::path mag() const { return dir / "build" / "mag" / (cell + ".mag"); }
  fs::path smt(const std::string& name) const { return dir / "build" / "smt" / name; }
  void use_case(const std::string& name) const {
    fs::copy_file(fs::path(kRoot) / "tests" / "cases" / "layout" / name, schematic(), fs::copy_options::overwrite_existing);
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

cellgen::LayoutResult run(const TmpRoot& t, long long rlimit = 0) {
  require_z3();
  cellgen::LayoutOptions o;
  o.descent_rlimit = rlimit;
  return cellgen::layout_cell(t.dir.string(), t.cell, kZ3, o);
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

std::string layout_error(const TmpRoot& t, const std::string& z3, long long rlimit = 0) {
  try {
    cellgen::LayoutOptions o;
    o.descent_rlimit = rlimit;
    cellgen::layout_cell(t.dir.string(), t.cell, z3, o);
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

// Every pin label sits on a track crossing, over li1 and with the schematic's port number.
int check_pins(const Mag& m, const netlist::Subckt& sc, int sites) {
  std::vector<Box> li1;
  for (const char* k : {"locali", "polycont", "ndiffc", "pdiffc", "viali"})
    if (m.layers.count(k)) li1.insert(li1.end(), m.layers.at(k).begin(), m.layers.at(k).end());
  int pins = 0;
  for (const auto& l : m.labels) {
    if (l.layer != "locali") continue;
    ++pins;
    INFO("pin " << l.text << " at " << l.r.x0 << " " << l.r.y0 << " " << l.r.x1 << " " << l.r.y1);
    const long long cx2 = l.r.x0 + l.r.x1, cy2 = l.r.y0 + l.r.y1;
    CHECK(cx2 % 2 == 0);
    CHECK(cy2 % 2 == 0);
    const long long cx = cx2 / 2, cy = cy2 / 2;
    CHECK((cx - tmpl::column_x(0)) % tmpl::site_width == 0);
    CHECK((cy - tmpl::track_y(0)) % tmpl::track_pitch == 0);
    const long long i = (cx - tmpl::column_x(0)) / tmpl::site_width, j = (cy - tmpl::track_y(0)) / tmpl::track_pitch;
    CHECK(i >= 0);
    CHECK(i < sites);
    CHECK(j >= 3);  // the middle band: the router's met1 pad keeps m1.2 to met1 on tracks 1 and 10
    CHECK(j <= 8);
    // the crossing's 0.17 um square lies inside li1, every 5 nm point of it
    const long long h = 17;
    bool covered = true;
    for (long long x = cx - h; x <= cx + h; ++x)
      for (long long y = cy - h; y <= cy + h; ++y) {
        bool in = false;
        for (const auto& b : li1) in = in || (b.x0 <= x && x <= b.x1 && b.y0 <= y && y <= b.y1);
        covered = covered && in;
      }
    CHECK(covered);
    const auto at = std::find(sc.ports.begin(), sc.ports.end(), l.text);
    REQUIRE(at != sc.ports.end());
    CHECK(l.port == at - sc.ports.begin() + 1);
  }
  return pins;
}

}  // namespace

TEST_CASE("layout: th8m2 proved least by the whole query, clean, pins on track crossings", "[z3]") {
  TmpRoot t;
  const auto r = run(t);
  std::cout << kCell << ": " << r.sites << " sites, " << (r.proved ? "proved" : "not proved") << ", z3 " << r.z3_seconds
            << " s, " << r.placements << " placements\n";
  CHECK(r.sites > 0);
  CHECK(r.required);
  CHECK(r.proved);
  for (const auto& v : r.violations) UNSCOPED_INFO(v);
  CHECK(r.violations.empty());
  CHECK(fs::exists(t.mag()));
  CHECK_FALSE(fs::exists(t.dir / "build" / "mag" / (kCell + ".violations")));

  // R16: the proof holds placement and routing; the placement query alone is sat at that width
  const std::string proof = slurp(t.smt(kCell + ".proof.smt2"));
  CHECK(has(proof, "width <= " + std::to_string(r.sites - 1) + " sites, stage whole"));
  CHECK(has(proof, "(declare-fun col0 () Int)"));
  CHECK(has(proof, "(declare-fun dr0_1 () Bool)"));
  CHECK(has(proof, "; li.3: a gate line and the contact line beside it"));
  CHECK(has(proof, "; the pin's trunk covers a track crossing"));
  const auto placement = t.smt(kCell + ".w" + std::to_string(r.sites - 1) + ".place.smt2");
  REQUIRE(fs::exists(placement));
  CHECK(smt::run_z3(kZ3, placement.string()).verdicts.at(0) == "sat");
  CHECK(smt::run_z3(kZ3, t.smt(kCell + ".proof.smt2").string()).verdicts.at(0) == "unsat");

  // R17: eight gates drift against the tracks; every pin still sits on a crossing
  const Mag m = parse_mag(slurp(t.mag()));
  const auto sc = netlist::read_subckt(t.schematic().string());
  CHECK(check_pins(m, sc, r.sites) == 9);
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
  const std::string result = slurp(t.smt(kCell + ".result"));
  CHECK(has(result, "sites " + std::to_string(r.sites) + "\n"));
  CHECK(has(result, "proof proved\n"));
}

TEST_CASE("layout: the same schematic gives the same .mag byte for byte", "[z3]") {
  TmpRoot a("ladder_nand2", kLadder / "nand2.spice"), b("ladder_nand2", kLadder / "nand2.spice");
  const auto ra = run(a), rb = run(b);
  CHECK(ra.sites == rb.sites);
  const std::string first = slurp(a.mag()), second = slurp(b.mag());
  CHECK(!first.empty());
  CHECK(first == second);
  CHECK(check_pins(parse_mag(first), netlist::read_subckt(a.schematic().string()), ra.sites) == 3);
}

TEST_CASE("layout: inputs relabelled on the devices give the same width (R9)", "[z3]") {
  TmpRoot a("ladder_th4m2", kLadder / "th4m2.spice"), b("ladder_th4m2", kLadder / "th4m2.spice");
  b.use_case("th4m2_relabelled.spice");
  const auto ra = run(a), rb = run(b);
  CHECK(slurp(a.smt("ladder_th4m2.smt2")) != slurp(b.smt("ladder_th4m2.smt2")));
  CHECK(ra.proved);
  CHECK(rb.proved);
  CHECK(ra.sites == rb.sites);
}

TEST_CASE("layout: a required proof that meets an unknown fails, names the width and leaves no .mag", "[z3]") {
  TmpRoot t("ladder_th4m2", kLadder / "th4m2.spice");
  write_stale_mag(t);
  const std::string m = layout_error(t, kZ3, 1000);
  INFO(m);
  CHECK(has(m, "ladder_th4m2: the least width is not proved"));
  const auto at = m.rfind(" at ");
  REQUIRE(at != std::string::npos);
  CHECK(std::atoi(m.c_str() + at + 4) > 0);
  CHECK(has(m.substr(at), " sites"));
  CHECK_FALSE(fs::exists(t.mag()));
}

// A listed miss: the core finds no layout for the 26-device ladder flop within its counts, so
// there is no best width to keep (doc/solver.md).
TEST_CASE("layout: a flop that meets an unknown below its best width keeps it, not proved", "[z3][!mayfail]") {
  TmpRoot t("ladder_dfrtp", kLadder / "dfrtp.spice");
  const auto r = run(t, 1000);
  CHECK_FALSE(r.required);
  CHECK_FALSE(r.proved);
  CHECK(r.sites > 0);
  CHECK(fs::exists(t.mag()));
  CHECK(has(slurp(t.smt("ladder_dfrtp.result")), "proof not-proved\n"));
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
  TmpRoot t;
  fs::remove(t.schematic());
  write_stale_mag(t);
  const std::string m = layout_error(t, kZ3);
  INFO(m);
  CHECK(has(m, "vardo12_th8m2_1.spice"));
  CHECK_FALSE(fs::exists(t.mag()));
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
