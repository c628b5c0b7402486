#include <catch2/catch_test_macros.hpp>

#include "vardo/model.hpp"
#include "vardo/netlist.hpp"

using namespace vardo;

TEST_CASE("problem: the fingers of a folded device are interchangeable", "[problem]") {
  const auto sc = netlist::parse_subckt(".subckt fold A VGND VNB VPB VPWR Y\n"
                                        "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=4.5 L=0.15\n"
                                        "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n",
                                        "fold");
  const auto p = cellgen::make_problem(sc);
  REQUIRE(p.fingers.size() == 4);
  REQUIRE(p.symmetric_runs.size() == 1);
  REQUIRE(p.symmetric_runs[0] == std::vector<int>{0, 1, 2});
  for (int f : p.symmetric_runs[0]) REQUIRE(p.fingers[f].w == p.fingers[0].w);
}

TEST_CASE("problem: a finger count asked for, and one the row or grid refuses", "[problem]") {
  const std::string body = ".subckt fold A VGND VNB VPB VPWR Y\n"
                           "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=4.5 L=0.15\n"
                           "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
  const auto p = cellgen::make_problem(netlist::parse_subckt("* vardo fingers XP=5\n" + body, "fold"));
  REQUIRE(p.fingers.size() == 6);
  REQUIRE(p.symmetric_runs[0].size() == 5);
  REQUIRE(p.fingers[0].w == 180);  // 0.9 um
  // two fingers of 2.25 um do not fit the p row; seven of 0.643 um are off the grid
  REQUIRE_THROWS_AS(cellgen::make_problem(netlist::parse_subckt("* vardo fingers XP=2\n" + body, "fold")), cellgen::CellgenError);
  REQUIRE_THROWS_AS(cellgen::make_problem(netlist::parse_subckt("* vardo fingers XP=7\n" + body, "fold")), cellgen::CellgenError);
}

TEST_CASE("problem: a device of one finger forms no run", "[problem]") {
  const auto sc = netlist::parse_subckt(".subckt one A VGND VNB VPB VPWR Y\n"
                                        "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15\n"
                                        "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n",
                                        "one");
  REQUIRE(cellgen::make_problem(sc).symmetric_runs.empty());
}

TEST_CASE("problem: placement groups hold every finger of their devices, in order", "[problem]") {
  const std::string body = ".subckt two A B VGND VNB VPB VPWR Y\n"
                           "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=3.0 L=0.15\n"
                           "XN1 Y A M VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                           "XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                           "XN2 M B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
  const auto p = cellgen::make_problem(netlist::parse_subckt("* vardo group a XP1 XN1\n* vardo group b XP2 XN2\n" + body, "two"));
  REQUIRE(p.groups.size() == 2);
  REQUIRE(p.groups[0] == std::vector<int>{0, 1, 2});  // XP1 in two fingers, then XN1
  REQUIRE(p.groups[1] == std::vector<int>{3, 4});
  const auto model = cellgen::build_model(p, {});
  REQUIRE(model.find("(assert (< col0 col3)) ; placement groups left to right") != std::string::npos);
  REQUIRE(model.find("(< col3 col0)") == std::string::npos);

  REQUIRE_THROWS_AS(cellgen::make_problem(netlist::parse_subckt("* vardo group a XP1 XQ\n" + body, "two")), cellgen::CellgenError);
  REQUIRE_THROWS_AS(cellgen::make_problem(netlist::parse_subckt("* vardo group a XP1\n* vardo group b XP1 XN2\n" + body, "two")),
                    cellgen::CellgenError);
  REQUIRE_THROWS_AS(netlist::parse_subckt("* vardo group a\n" + body, "two"), netlist::NetlistError);
}
