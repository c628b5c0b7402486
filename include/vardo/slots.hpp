#pragma once

#include "vardo/rules.hpp"
#include "vardo/template.hpp"

namespace vardo::slots {

namespace R = vardo::rules;
namespace T = vardo::tmpl;
using rules::Coord;

constexpr Coord contact_off = R::licon_11_to_gate + R::licon_1_size / 2;                // gate edge to licon centre
constexpr Coord diff_end = R::licon_11_to_gate + R::licon_1_size + R::licon_5a_diff_encl;  // gate edge to diffusion end
constexpr Coord gap_contact = 2 * R::licon_11_to_gate + R::licon_1_size;                // shared, contacted
constexpr Coord gap_series = R::poly_2_spacing;                                          // shared, no contact
constexpr Coord gap_break = 2 * diff_end + R::difftap_3_spacing;                         // two contacts, difftap.3
constexpr Coord side = diff_end + T::diff_to_cell_side;                                  // gate edge to cell side

constexpr Coord li_half = R::li_1_width / 2;
constexpr Coord pad_poly_x = R::licon_1_size / 2 + R::licon_8_poly_encl;      // licon.8
constexpr Coord pad_poly_y = R::licon_1_size / 2 + R::licon_8a_poly_encl_dir;  // licon.8a
constexpr Coord pad_li_x = R::licon_1_size / 2 + R::li_5_encl_licon_dir;      // li.5, along the track
constexpr Coord stack_li_end = R::licon_1_size / 2 + R::li_5_encl_licon_dir;  // li.5, along the line

// met1 over an mcon: m1.4 all round, m1.5 along the track
constexpr Coord m1_pad_x = R::ct_1_size / 2 + R::m1_5_encl_mcon_dir;
constexpr Coord m1_pad_y = R::ct_1_size / 2 + R::m1_4_encl_mcon;
constexpr Coord m1_wire_half = R::m1_1_width / 2;

// Tracks of the middle band that hold pin access points
constexpr int access_lo = 3;
constexpr int access_hi = 8;

// Gate pads and poly jumpers
constexpr int pad_lo = 2;
constexpr int pad_hi = 9;

// Internal met1 trunks, an OBS in the LEF
constexpr int m1_low = T::first_signal_track;
constexpr int m1_high = T::last_signal_track;

}  // namespace vardo::slots
