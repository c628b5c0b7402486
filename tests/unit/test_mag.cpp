// Tests of the .mag writer (geom::write_mag, Layout::add, Layout::hint; src/geom/layout.cpp).
// Drives: write_mag on small Layouts built here; for [magic], Magic 8.3 (magic -dnull -noconsole
// with the kit's sky130A.magicrc) loading one written .mag from a temporary folder.
// Holds: the same Layout gives the same bytes; rectangles and mask hints in two orders give the
// same text; the header is magic, tech sky130A, magscale 1 2, timestamp 0; the properties carry
// FIXED_BBOX, LEFclass CORE, LEFsite vardo12_site, LEFsymmetry X Y and MASKHINTS_ with their
// rectangles; a port label is an flabel line then "port N nsew USE CLASS" (and "abutment");
// an unknown Magic layer and an empty rectangle given to add or hint fail; Magic reads back the
// label name, port number, paint box and FIXED_BBOX; an inverted rectangle put straight into
// Layout::layers and a label on an unknown layer throw. A missing magic binary or magicrc fails
// the [magic] test.
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "vardo/geom.hpp"

namespace fs = std::filesystem;
using namespace vardo;
using geom::Rect;

namespace {

std::string mag_text(const geom::Layout& l) {
  std::ostringstream s;
  geom::write_mag(l, s);
  return s.str();
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> v;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) v.push_back(line);
  return v;
}

// The lines after "<< SECTION >>" up to the next "<<" line.
std::vector<std::string> section(const std::string& text, const std::string& name) {
  std::vector<std::string> out;
  bool in = false;
  for (const auto& line : lines_of(text)) {
    if (line.rfind("<<", 0) == 0) {
      in = line == "<< " + name + " >>";
      continue;
    }
    if (in) out.push_back(line);
  }
  return out;
}

bool has_line(const std::vector<std::string>& v, const std::string& line) {
  for (const auto& x : v)
    if (x == line) return true;
  return false;
}

geom::Label port_label(const std::string& layer, const Rect& r, const std::string& text, int port,
                       const std::string& cls, const std::string& use, bool abutment) {
  geom::Label l;
  l.layer = layer;
  l.rect = r;
  l.text = text;
  l.port = port;
  l.cls = cls;
  l.use = use;
  l.abutment = abutment;
  return l;
}

// A small cell: li1 and met1 rectangles, two mask hints, a signal port and a power rail port.
geom::Layout small(bool reverse) {
  geom::Layout l;
  l.name = "vardo_magtest";
  l.bbox = {0, 0, 92, 816};
  std::vector<std::pair<std::string, Rect>> shapes = {
      {"locali", {46, 34, 80, 134}}, {"locali", {0, 0, 92, 34}}, {"metal1", {0, -48, 92, 48}},
      {"ndiff", {20, 100, 70, 200}},  {"poly", {30, 80, 60, 220}},
  };
  std::vector<std::pair<std::string, Rect>> hints = {
      {"NSDM", {0, 60, 92, 240}}, {"NSDM", {0, 0, 40, 50}}, {"PSDM", {0, 500, 92, 700}},
  };
  if (reverse) {
    shapes = std::vector<std::pair<std::string, Rect>>(shapes.rbegin(), shapes.rend());
    hints = std::vector<std::pair<std::string, Rect>>(hints.rbegin(), hints.rend());
  }
  for (const auto& [layer, r] : shapes) l.add(layer, r);
  for (const auto& [mask, r] : hints) l.hint(mask, r);
  l.label(port_label("locali", {46, 68, 80, 102}, "A", 1, "input", "signal", false));
  l.label(port_label("metal1", {0, -24, 92, 24}, "VGND", 2, "bidirectional", "ground", true));
  return l;
}

}  // namespace

TEST_CASE("mag: the same Layout gives the same bytes") {
  const geom::Layout l = small(false);
  const std::string a = mag_text(l), b = mag_text(l);
  CHECK(!a.empty());
  CHECK(a == b);
}

TEST_CASE("mag: rectangles and mask hints in two orders give the same text") {
  CHECK(mag_text(small(false)) == mag_text(small(true)));
  CHECK(section(mag_text(small(false)), "locali") == std::vector<std::string>{"rect 0 0 92 34", "rect 46 34 80 134"});
}

TEST_CASE("mag: header lines") {
  const auto v = lines_of(mag_text(small(false)));
  REQUIRE(v.size() > 4);
  CHECK(v[0] == "magic");
  CHECK(v[1] == "tech sky130A");
  CHECK(v[2] == "magscale 1 2");
  CHECK(v[3] == "timestamp 0");
  CHECK(v.back() == "<< end >>");
}

TEST_CASE("mag: properties FIXED_BBOX, LEFclass, LEFsite, LEFsymmetry, MASKHINTS_") {
  const auto p = section(mag_text(small(false)), "properties");
  CHECK(has_line(p, "string FIXED_BBOX 0 0 92 816"));
  CHECK(has_line(p, "string LEFclass CORE"));
  CHECK(has_line(p, "string LEFsite vardo12_site"));
  CHECK(has_line(p, "string LEFsymmetry X Y"));
  CHECK(has_line(p, "string MASKHINTS_NSDM 0 0 40 50 0 60 92 240"));
  CHECK(has_line(p, "string MASKHINTS_PSDM 0 500 92 700"));
}

TEST_CASE("mag: a port label is an flabel line then its port line") {
  geom::Layout l = small(false);
  l.label(port_label("locali", {0, 0, 34, 34}, "note", 0, "", "", false));  // not a port
  const auto v = section(mag_text(l), "labels");
  const std::vector<std::string> want = {
      "flabel locali s 46 68 80 102 0 FreeSans 200 0 0 0 A",
      "port 1 nsew signal input",
      "flabel metal1 s 0 -24 92 24 0 FreeSans 200 0 0 0 VGND",
      "port 2 nsew ground bidirectional abutment",
      "flabel locali s 0 0 34 34 0 FreeSans 200 0 0 0 note",
  };
  CHECK(v == want);
}

TEST_CASE("mag: an unknown Magic layer name throws") {
  geom::Layout l = small(false);
  l.add("localli", {0, 0, 34, 34});  // misspelt locali
  CHECK_THROWS_AS(mag_text(l), std::invalid_argument);
}

TEST_CASE("mag: Layout::add and Layout::hint refuse an empty rectangle") {
  geom::Layout l;
  l.name = "vardo_magtest";
  CHECK_THROWS_AS(l.add("locali", {0, 0, 0, 34}), std::invalid_argument);
  CHECK_THROWS_AS(l.add("locali", {0, 0, 34, 0}), std::invalid_argument);
  CHECK_THROWS_AS(l.add("locali", {34, 0, 0, 34}), std::invalid_argument);
  CHECK_THROWS_AS(l.hint("NSDM", {0, 0, 0, 34}), std::invalid_argument);
  CHECK_THROWS_AS(l.hint("NSDM", {0, 34, 34, 0}), std::invalid_argument);
  CHECK(l.layers.empty());
  CHECK(l.mask_hints.empty());
  CHECK_NOTHROW(l.add("locali", {0, 0, 1, 1}));
  CHECK_NOTHROW(l.hint("NSDM", {0, 0, 1, 1}));
}

TEST_CASE("mag: an empty rectangle put straight into layers throws") {
  geom::Layout l = small(false);
  l.layers["locali"].push_back({34, 0, 0, 34});
  CHECK_THROWS_AS(mag_text(l), std::invalid_argument);
}

TEST_CASE("mag: a label on an unknown Magic layer throws") {
  geom::Layout l = small(false);
  l.label(port_label("localli", {0, 0, 34, 34}, "B", 3, "input", "signal", false));
  CHECK_THROWS_AS(mag_text(l), std::invalid_argument);
}

TEST_CASE("mag: Magic reads back the label, port, box and FIXED_BBOX", "[magic]") {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk || !*pdk) FAIL("PDK_ROOT is not set: Magic needs the kit's sky130A.magicrc under it");
  const fs::path rc = fs::path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc";
  REQUIRE(fs::is_regular_file(rc));
  std::string tmpl = (fs::temp_directory_path() / "vardo_mag_XXXXXX").string();
  REQUIRE(::mkdtemp(tmpl.data()) != nullptr);
  const fs::path dir = tmpl;

  geom::Layout l;
  l.name = "vardo_magtest";
  l.bbox = {0, 0, 92, 816};
  l.add("locali", {46, 34, 80, 134});
  l.label(port_label("locali", {46, 68, 80, 102}, "A", 1, "input", "signal", false));
  std::ofstream(dir / "vardo_magtest.mag") << mag_text(l);
  std::ofstream(dir / "read.tcl")
      << "if {[catch {\n"
         "  drc off\n"
         "  load " << (dir / "vardo_magtest").string() << "\n"
         "  units internal\n"
         "  select top cell\n"
         "  set f [open " << (dir / "out.txt").string() << " w]\n"
         "  puts $f \"cell [cellname list self]\"\n"
         "  puts $f \"box [box values]\"\n"
         "  select area\n"
         "  foreach x [lindex [what -list] 1] { puts $f \"label [lindex $x 0] [lindex $x 1]\" }\n"
         "  puts $f \"port [port first] [port 1 name] [port 1 use] [port 1 class]\"\n"
         "  puts $f \"fixed [property FIXED_BBOX]\"\n"
         "  close $f\n"
         "} err]} { puts stderr \"read.tcl: $err\"; exit 1 }\n"
         "quit -noprompt\n";
  const std::string cmd = "cd '" + dir.string() + "' && magic -dnull -noconsole -rcfile '" + rc.string() +
                          "' read.tcl < /dev/null > magic.log 2>&1";
  const int rc_sys = std::system(cmd.c_str());
  std::ifstream log_in(dir / "magic.log"), out_in(dir / "out.txt");
  std::stringstream log, out;
  log << log_in.rdbuf();
  out << out_in.rdbuf();
  INFO("magic log:\n" << log.str() << "\nout.txt:\n" << out.str());
  std::error_code ec;
  fs::remove_all(dir, ec);
  REQUIRE(rc_sys != -1);
  REQUIRE(WIFEXITED(rc_sys));
  REQUIRE(WEXITSTATUS(rc_sys) == 0);  // 127: no magic on PATH
  CHECK(lines_of(out.str()) == std::vector<std::string>{"cell vardo_magtest", "box 46 34 80 134", "label A locali",
                                                        "port 1 A signal input", "fixed 0 0 92 816"});
}
