// vardo12: the SKY130 rule values that the generator uses, each named after its kit rule.
// Units: database units of 5 nm (the manufacturing grid), so 0.17 um is 34.
// Source of the values: the SkyWater SKY130 design rules as encoded in the kit's Magic
// technology file (sky130A.tech, DRC section) and KLayout deck; each constant names its rule.
#pragma once

namespace vardo::rules {

using Coord = long long;  // 5 nm units

constexpr Coord kDbuPerUm = 200;  // 1 um = 200 x 5 nm

// Converts whole nanometres to database units; the value must lie on the 5 nm grid.
constexpr Coord nm(long long v) { return v / 5; }

// poly
constexpr Coord poly_1a_width = nm(150);         // poly.1a: poly width, and least channel length
constexpr Coord poly_2_spacing = nm(210);        // poly.2: poly to poly spacing
constexpr Coord poly_4_to_diff = nm(75);         // poly.4: poly (not a gate) to diffusion spacing
constexpr Coord poly_7_diff_ext = nm(250);       // poly.7: diffusion extension beyond a gate
constexpr Coord poly_8_endcap = nm(130);         // poly.8: poly extension beyond diffusion (end cap)

// diffusion and tap
constexpr Coord difftap_1_width = nm(150);       // difftap.1: diffusion width
constexpr Coord difftap_3_spacing = nm(270);     // difftap.3: diffusion to diffusion spacing
constexpr Coord difftap_8_nwell_encl_pdiff = nm(180);  // difftap.8: nwell enclosure of p+ diffusion
constexpr Coord difftap_9_ndiff_to_nwell = nm(340);    // difftap.9: n+ diffusion to nwell spacing
constexpr Coord difftap_10_nwell_encl_ntap = nm(180);  // difftap.10: nwell enclosure of n+ tap
constexpr Coord difftap_11_ptap_to_nwell = nm(130);    // difftap.11: p+ tap to nwell spacing
// Least tap area (nsd.10b, psd.10b: 0.07011 um2), in (5 nm)^2 units, rounded up.
constexpr Coord nsd_psd_10b_tap_area = (70110 + 24) / 25;

// implants
constexpr Coord nsd_2_psd_2_spacing = nm(380);   // nsd.2, psd.2: nsdm and psdm spacing (KLayout deck: nsdm.1, psdm.1)
constexpr Coord nsd_5a_psd_5a_encl = nm(125);    // nsd.5a, psd.5a: nsdm and psdm enclosure of diffusion and tap

// local interconnect contact (licon)
constexpr Coord licon_1_size = nm(170);          // licon.1: licon is 0.17 x 0.17
constexpr Coord licon_2_spacing = nm(170);       // licon.2: licon to licon spacing
constexpr Coord licon_5a_diff_encl = nm(40);     // licon.5a: diffusion enclosure of licon
constexpr Coord licon_5c_diff_encl_dir = nm(60); // licon.5c: diffusion enclosure of licon on both sides in one direction
constexpr Coord licon_7_tap_encl_dir = nm(120);  // licon.7: tap enclosure of licon on both sides in one direction
constexpr Coord licon_8_poly_encl = nm(50);      // licon.8: poly enclosure of poly licon
constexpr Coord licon_8a_poly_encl_dir = nm(80); // licon.8a: poly enclosure of poly licon on both sides in one direction
constexpr Coord licon_11_to_gate = nm(55);       // licon.11: diffusion licon to gate spacing
constexpr Coord licon_14_poly_licon_to_diff = nm(190);  // licon.14: poly licon to diffusion spacing
constexpr Coord licon_9_poly_licon_to_pdiff = nm(235);  // licon.9 + psdm.5a: poly licon to p+ diffusion spacing

// nitride poly cut (npc): Magic draws it around each poly licon
constexpr Coord npc_2_spacing = nm(270);         // npc.2: npc spacing (not merged across cells)
constexpr Coord npc_5_encl_licon = nm(100);      // npc.5: npc enclosure of poly licon

// li1
constexpr Coord li_1_width = nm(170);            // li.1: li1 width
constexpr Coord li_3_spacing = nm(170);          // li.3: li1 spacing
constexpr Coord li_5_encl_licon_dir = nm(80);    // li.5: li1 enclosure of licon on both sides in one direction
constexpr long long li_6_area = 2244;             // li.6: least li1 area 0.0561 um2, in 5 nm x 5 nm units

// mcon (Magic: viali) and met1
constexpr Coord ct_1_size = nm(170);             // ct.1: mcon is 0.17 x 0.17
constexpr Coord ct_2_spacing = nm(190);          // ct.2: mcon spacing
constexpr Coord m1_1_width = nm(140);            // m1.1: met1 width
constexpr Coord m1_2_spacing = nm(140);          // m1.2: met1 spacing
constexpr Coord m1_4_encl_mcon = nm(30);         // m1.4: met1 enclosure of mcon
constexpr Coord m1_5_encl_mcon_dir = nm(60);     // m1.5: met1 enclosure of mcon on both sides in one direction
constexpr long long m1_6_area = 3320;             // m1.6: least met1 area 0.083 um2, in 5 nm x 5 nm units

// nwell
constexpr Coord nwell_1_width = nm(840);         // nwell.1: nwell width
constexpr Coord nwell_2a_spacing = nm(1270);     // nwell.2a: nwell spacing

// latch-up (periphery rules LU.2, LU.3): every diffusion lies within 15 um of a tap of its well.
constexpr Coord lu_2_3_tap_distance = nm(15000);

// Device rules of the kit's models (see devices.hpp): least W of sky130_fd_pr__nfet_01v8 and
// sky130_fd_pr__pfet_01v8 bins, and the W and L range of sky130_fd_pr__special_nfet_01v8.
constexpr Coord fet_min_w = nm(420);
constexpr Coord special_nfet_min_w = nm(360);
constexpr Coord special_nfet_max_l = nm(180);

}  // namespace vardo::rules
