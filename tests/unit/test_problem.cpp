#include <catch2/catch_test_macros.hpp>

#include "vardo/cellgen.hpp"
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

TEST_CASE("problem: a device of one finger forms no run", "[problem]") {
  const auto sc = netlist::parse_subckt(".subckt one A VGND VNB VPB VPWR Y\n"
                                        "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15\n"
                                        "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n",
                                        "one");
  REQUIRE(cellgen::make_problem(sc).symmetric_runs.empty());
}
