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
#include "vardo/place.hpp"
#include "vardo/template.hpp"
#include "vardo/z3run.hpp"

namespace fs = std::filesystem;
using namespace vardo;

namespace {

const std::string kRoot = VARDO_ROOT;
const std::string kCell = "vardo12_th8m2_1";
const std::string kZ3 = kRoot + "/.venv/bin/z3";
const fs::path kLadder = fs::path(kRoot) / "tests" / "cases" / "layout" / "ladder";
const fs::path kPlaced = fs::path(kRoot) / "tests" / "cases" / "layout" / "place";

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

// The search: vardo place.
cellgen::LayoutResult place(const TmpRoot& t, long long rlimit = 0) {
  require_z3();
  cellgen::LayoutOptions o;
  o.descent_rlimit = rlimit;
  return cellgen::place_cell(t.dir.string(), t.cell, kZ3, o);
}

// The build: vardo layout.
cellgen::LayoutResult build(const TmpRoot& t) {
  require_z3();
  return cellgen::layout_cell(t.dir.string(), t.cell, kZ3);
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

std::string place_error(const TmpRoot& t, long long rlimit) {
  require_z3();
  try {
    cellgen::LayoutOptions o;
    o.descent_rlimit = rlimit;
    cellgen::place_cell(t.dir.string(), t.cell, kZ3, o);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

std::string build_error(const TmpRoot& t, const std::string& z3 = kZ3) {
  try {
    cellgen::layout_cell(t.dir.string(), t.cell, z3);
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
    CHECK(j >= 3);  // access points of the middle band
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

// The th8m2 checks that the search and the build share: proved, clean, the proof query holding
// placement and routing, and every pin on a track crossing.
void check_th8m2(const TmpRoot& t, const cellgen::LayoutResult& r) {
  CHECK(r.sites > 0);
  CHECK(r.required);
  CHECK(r.proved);
  for (const auto& v : r.violations) UNSCOPED_INFO(v);
  CHECK(r.violations.empty());
  CHECK(fs::exists(t.mag()));
  CHECK_FALSE(fs::exists(t.dir / "build" / "mag" / (kCell + ".violations")));

  // R16: the proof holds placement and routing
  const std::string proof = slurp(t.smt(kCell + ".proof.smt2"));
  CHECK(has(proof, "width <= " + std::to_string(r.sites - 1) + " sites, stage whole"));
  CHECK(has(proof, "(declare-fun col0 () Int)"));
  CHECK(has(proof, "(declare-fun dr0_1 () Bool)"));
  CHECK(has(proof, "; li.3: a gate line and the contact line beside it"));
  CHECK(has(proof, "; the pin's trunk covers a track crossing"));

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

// The schematic with its place lines taken out.
std::string without_place_lines(const std::string& text) { return cellgen::replace_place_lines(text, ""); }

}  // namespace

// SEARCH
// Design time only: these run the layout search, and make test leaves them out (ctest -LE search).

TEST_CASE("place: th8m2 proved least by the whole query, clean, pins on track crossings", "[z3][search]") {
  TmpRoot t;
  const auto r = place(t);
  std::cout << kCell << ": " << r.sites << " sites, " << (r.proved ? "proved" : "not proved") << ", z3 " << r.z3_seconds
            << " s, " << r.placements << " placements\n";
  check_th8m2(t, r);
  CHECK(smt::run_z3(kZ3, t.smt(kCell + ".proof.smt2").string()).verdicts.at(0) == "unsat");
  CHECK(netlist::read_subckt(t.schematic().string()).place.size() == 3);
}

TEST_CASE("place: the same schematic gives the same .mag byte for byte", "[z3][search]") {
  TmpRoot a("ladder_nand2", kLadder / "nand2.spice"), b("ladder_nand2", kLadder / "nand2.spice");
  const auto ra = place(a), rb = place(b);
  CHECK(ra.sites == rb.sites);
  const std::string first = slurp(a.mag()), second = slurp(b.mag());
  CHECK(!first.empty());
  CHECK(first == second);
  CHECK(slurp(a.schematic()) == slurp(b.schematic()));
  CHECK(check_pins(parse_mag(first), netlist::read_subckt(a.schematic().string()), ra.sites) == 3);
}

TEST_CASE("place: a committed placement builds the same .mag byte for byte as the search's own layout", "[z3][search]") {
  TmpRoot t("ladder_nand2", kLadder / "nand2.spice");
  const auto searched = place(t);
  const std::string kept = slurp(t.mag());
  CHECK(!kept.empty());

  // only the place lines were added to the schematic
  const std::string schematic = slurp(t.schematic());
  CHECK(without_place_lines(schematic) == slurp(kLadder / "nand2.spice"));
  const auto sc = netlist::read_subckt(t.schematic().string());
  REQUIRE(sc.place.size() == 3);
  CHECK(sc.place[0].words == std::vector<std::string>{"width", std::to_string(searched.sites)});

  const auto built = build(t);
  CHECK(built.sites == searched.sites);
  CHECK(built.placements == 1);
  CHECK(slurp(t.mag()) == kept);
  CHECK(slurp(t.schematic()) == schematic);
}

TEST_CASE("place: inputs relabelled on the devices give the same width (R9)", "[z3][search]") {
  TmpRoot a("ladder_th4m2", kLadder / "th4m2.spice"), b("ladder_th4m2", kLadder / "th4m2.spice");
  b.use_case("th4m2_relabelled.spice");
  const auto ra = place(a), rb = place(b);
  CHECK(slurp(a.smt("ladder_th4m2.smt2")) != slurp(b.smt("ladder_th4m2.smt2")));
  CHECK(ra.proved);
  CHECK(rb.proved);
  CHECK(ra.sites == rb.sites);
}

TEST_CASE("place: a required proof that meets an unknown fails, names the width and leaves no .mag", "[z3][search]") {
  TmpRoot t("ladder_th4m2", kLadder / "th4m2.spice");
  write_stale_mag(t);
  const std::string before = slurp(t.schematic());
  const std::string m = place_error(t, 1000);
  INFO(m);
  CHECK(has(m, "ladder_th4m2: the least width is not proved"));
  const auto at = m.rfind(" at ");
  REQUIRE(at != std::string::npos);
  CHECK(std::atoi(m.c_str() + at + 4) > 0);
  CHECK(has(m.substr(at), " sites"));
  CHECK_FALSE(fs::exists(t.mag()));
  CHECK(slurp(t.schematic()) == before);
}

// The ladder D flop's first layout is kept when every query below it meets the small rlimit.
TEST_CASE("place: a flop that meets an unknown below its best width keeps it, not proved", "[z3][search]") {
  TmpRoot t("ladder_dfrtp", kLadder / "dfrtp.spice");
  const auto r = place(t, 1000);
  CHECK_FALSE(r.required);
  CHECK_FALSE(r.proved);
  CHECK(r.sites > 0);
  CHECK(fs::exists(t.mag()));
  CHECK(has(slurp(t.smt("ladder_dfrtp.result")), "proof not-proved\n"));
}

// BUILD

// A listed miss (R16): the staged search cannot prove a width because a placement can be sat
// where no routing is. Under the routing rules of issue 14 th8m2's least width of 11 sites is set
// by placement alone, so this cell no longer shows it (doc/solver.md).
TEST_CASE("layout: th8m2's placement query alone is sat one site below its committed width", "[z3][!mayfail]") {
  require_z3();
  TmpRoot t;
  const auto sc = netlist::read_subckt(t.schematic().string());
  REQUIRE(!sc.place.empty());
  auto p = cellgen::make_problem(sc);
  const auto committed = cellgen::read_committed(p, sc);
  cellgen::ModelOptions po;
  po.sites = committed.sites - 1;
  po.stage = cellgen::Stage::placement;
  po.search_order = false;
  const auto placement = t.smt(kCell + ".below.place.smt2");
  fs::create_directories(placement.parent_path());
  std::ofstream(placement) << cellgen::build_model(p, po);
  CHECK(smt::run_z3(kZ3, placement.string()).verdicts.at(0) == "sat");
}


// Fails, never skips, until cells/vardo12_th8m2_1 carries its place lines.
TEST_CASE("layout: th8m2 from its committed placement is proved least, clean, pins on track crossings", "[z3]") {
  TmpRoot t;
  if (netlist::read_subckt(t.schematic().string()).place.empty())
    FAIL("cells/" << kCell << "/" << kCell << ".spice has no * vardo place lines: run make place CELL=" << kCell);
  const auto r = build(t);
  std::cout << kCell << ": built at " << r.sites << " sites, " << (r.proved ? "proved" : "not proved") << ", z3 "
            << r.z3_seconds << " s\n";
  check_th8m2(t, r);
  CHECK(r.placements == 1);
  CHECK(has(slurp(t.smt(kCell + ".smt2")), "sites, stage routing"));
}

TEST_CASE("layout: a committed placement gives the same .mag twice, byte for byte", "[z3]") {
  TmpRoot a("ladder_nand2", kPlaced / "nand2.spice"), b("ladder_nand2", kPlaced / "nand2.spice");
  const auto ra = build(a), rb = build(b);
  CHECK(ra.sites == 3);
  CHECK(rb.sites == 3);
  CHECK_FALSE(ra.proved);
  const std::string first = slurp(a.mag()), second = slurp(b.mag());
  CHECK(!first.empty());
  CHECK(first == second);
  CHECK(check_pins(parse_mag(first), netlist::read_subckt(a.schematic().string()), ra.sites) == 3);
  CHECK(slurp(a.schematic()) == slurp(kPlaced / "nand2.spice"));

  // the search left no file behind
  for (const auto& f : fs::directory_iterator(a.dir / "build" / "smt")) {
    INFO(f.path().string());
    CHECK(f.path().filename().string().find(".place") == std::string::npos);
  }
}

TEST_CASE("layout: a committed placement that no longer fits fails, naming the cell, and leaves no .mag", "[z3]") {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"narrow.spice", "ladder_nand2: the committed placement does not route at 2 sites (z3 answered unsat)"},
      {"bad_mark.spice", "ladder_nand2: the committed placement does not route at 3 sites (z3 answered unsat)"},
  };
  for (const auto& [file, expect] : cases) {
    INFO(file);
    TmpRoot t("ladder_nand2", kPlaced / file);
    write_stale_mag(t);
    require_z3();
    const std::string m = build_error(t);
    INFO(m);
    CHECK(has(m, expect));
    CHECK(has(m, "run make place CELL=ladder_nand2"));
    CHECK_FALSE(fs::exists(t.mag()));
  }
}

TEST_CASE("layout: a cell with devices and no committed placement fails, naming the cell, and leaves no .mag") {
  TmpRoot t("ladder_nand2", kLadder / "nand2.spice");
  write_stale_mag(t);
  const std::string m = build_error(t);
  INFO(m);
  CHECK(has(m, "ladder_nand2: no committed placement"));
  CHECK(has(m, "run make place CELL=ladder_nand2"));
  CHECK_FALSE(fs::exists(t.mag()));
  CHECK_FALSE(fs::exists(t.smt("ladder_nand2.smt2")));
}

TEST_CASE("layout: a garbled or inconsistent * vardo place line fails, naming the file and line") {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"missing_finger.spice", "ladder_nand2.spice:5: XNB is not placed"},
      {"finger_twice.spice", "ladder_nand2.spice:6: XPA is placed twice"},
      {"unknown_mark.spice", "ladder_nand2.spice:5: unknown junction mark ':'"},
      {"width_not_number.spice", "ladder_nand2.spice:4: width '2.5' is not a whole number of sites"},
      {"width_zero.spice", "ladder_nand2.spice:4: width '0' is not a whole number of sites"},
      {"width_two_words.spice", "ladder_nand2.spice:4: garbled place line"},
      {"unknown_row.spice", "ladder_nand2.spice:6: unknown vardo directive"},
      {"unequal_columns.spice", "ladder_nand2.spice:6: row p has 2 columns, row n has 3"},
      {"wrong_row.spice", "ladder_nand2.spice:5: XPA is a finger of row p, not of row n"},
      {"unknown_finger.spice", "ladder_nand2.spice:5: column 1 'XNC' names no finger of ladder_nand2"},
      {"empty_column.spice", "ladder_nand2.spice:5: column 2 holds no finger in either row"},
      {"mark_beside_empty.spice", "ladder_nand2.spice:5: the mark '=' between columns 1 and 2 has no finger on one side"},
      {"ends_on_mark.spice", "ladder_nand2.spice:5: the row ends on the junction mark '='"},
      {"missing_row.spice", "ladder_nand2.spice:4: no * vardo place p line"},
      {"second_width.spice", "ladder_nand2.spice:7: a second vardo place width line"},
      {"group_order.spice", "ladder_nand2.spice:5: XNA of placement group 2 is not right of XNB of group 1"},
  };
  for (const auto& [file, expect] : cases) {
    INFO(file);
    TmpRoot t("ladder_nand2", kPlaced / file);
    write_stale_mag(t);
    const std::string m = build_error(t);
    INFO(m);
    CHECK(has(m, expect));
    CHECK_FALSE(fs::exists(t.mag()));
    CHECK_FALSE(fs::exists(t.smt("ladder_nand2.smt2")));
  }
}

TEST_CASE("place lines: written from a placement and read back, old ones replaced, every other line kept") {
  const auto sc = netlist::read_subckt((kPlaced / "nand2.spice").string());
  const auto p = cellgen::make_problem(sc);
  const auto committed = cellgen::read_committed(p, sc);
  CHECK(committed.sites == 3);
  CHECK(committed.place.columns == 2);
  const std::string lines = cellgen::place_lines(p, committed.place, committed.sites);
  CHECK(lines ==
        "* vardo place width 3\n"
        "* vardo place n XNA/f = XNB/f\n"
        "* vardo place p XPA/f = XPB\n");

  // where the old lines stood, a continuation of theirs going with them
  const std::string old_lines = "* vardo place width 9\n* vardo place n XNA | XNB\n+ | -\n* vardo place p XPA | XPB | -\n";
  const std::string head = "* a cell\r\n* vardo proof\n", tail = ".subckt c A VGND VNB VPB VPWR\n.ends";
  CHECK(cellgen::replace_place_lines(head + old_lines + "* note\n" + tail, lines) == head + lines + "* note\n" + tail);
  // none before: after the last vardo line above .subckt, else just above .subckt
  CHECK(cellgen::replace_place_lines(head + "* note\n" + tail, lines) == head + lines + "* note\n" + tail);
  CHECK(cellgen::replace_place_lines("* a cell\n" + tail, lines) == "* a cell\n" + lines + tail);
  CHECK(cellgen::replace_place_lines(head + "*  vardo place n XNA\n" + tail, "") == head + tail);
  CHECK_THROWS_AS(cellgen::replace_place_lines("* a cell\n", lines), cellgen::CellgenError);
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
    const std::string m = build_error(t);
    INFO(m);
    CHECK(has(m, expect));
    CHECK_FALSE(fs::exists(t.mag()));
  }
  TmpRoot t;
  fs::remove(t.schematic());
  write_stale_mag(t);
  const std::string m = build_error(t);
  INFO(m);
  CHECK(has(m, "vardo12_th8m2_1.spice"));
  CHECK_FALSE(fs::exists(t.mag()));
}

TEST_CASE("layout: a missing z3 fails and leaves no .mag") {
  TmpRoot t("ladder_nand2", kPlaced / "nand2.spice");
  write_stale_mag(t);
  const std::string missing = (t.dir / "no_z3").string();
  const std::string m = build_error(t, missing);
  INFO(m);
  CHECK(has(m, missing));
  CHECK_FALSE(fs::exists(t.mag()));
}
