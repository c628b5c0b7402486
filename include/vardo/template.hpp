// vardo12 cell template: every number of the template table (architecture section 1).
// Units: 5 nm (rules::Coord). Derived values are computed from rules.hpp, not typed.
#pragma once

#include "vardo/rules.hpp"

namespace vardo::tmpl {

using rules::Coord;
using rules::nm;

constexpr int kTracks = 12;
constexpr Coord track_pitch = nm(340);             // li1 and met1 horizontal pitch
constexpr Coord cell_height = kTracks * track_pitch;  // 4.08 um
constexpr Coord site_width = nm(460);              // vardo12_site: 0.46 x 4.08 um, CLASS CORE, SYMMETRY Y

// Rails: VGND and VPWR on met1, 0.48 um wide, centred on y = 0 and y = cell_height.
constexpr Coord rail_width = nm(480);
constexpr Coord rail_li_width = nm(170);           // li1 under each rail, same centre
constexpr Coord vgnd_y = 0;
constexpr Coord vpwr_y = cell_height;

// Horizontal tracks: y = 0.17 + 0.34 j, j = 0..11; j = 0 and 11 lie under the rails.
constexpr Coord track_y(int j) { return nm(170) + j * track_pitch; }
constexpr int first_signal_track = 1;
constexpr int last_signal_track = 10;

// Vertical li1 tracks: x = 0.23 + 0.46 i (site centres).
constexpr Coord column_x(int i) { return site_width / 2 + i * site_width; }

// The one well and implant edge of every cell: nwell and psdm above, nsdm below.
// Stated once here; changing it redraws every cell.
constexpr Coord Y_WELL = nm(1700);
// nwell runs past both cell sides and past the top edge so that abutted and flipped rows merge it.
constexpr Coord nwell_overhang = nm(190);
// Implants (nsdm below Y_WELL, psdm above) stop half of nsd.2 / psd.2 short of the rail centre
// lines, so that a row flipped across a rail, whose tap may carry the other implant there, keeps
// nsd.2 and psd.2.
constexpr Coord implant_to_rail = rules::nsd_2_psd_2_spacing / 2;

// Device rows. n diffusion starts at y_ndiff_bottom and grows up; p diffusion ends at
// y_pdiff_top and grows down. Both are placed so that a diffusion licon row is centred on
// track 1 (n) and track 10 (p).
constexpr Coord y_ndiff_bottom = track_y(1) - rules::licon_1_size / 2 - rules::licon_5c_diff_encl_dir;
constexpr Coord y_pdiff_top = track_y(10) + rules::licon_1_size / 2 + rules::licon_5c_diff_encl_dir;
// Tallest diffusion each row can hold under the well rules difftap.9 and difftap.8.
constexpr Coord max_ndiff_w = Y_WELL - rules::difftap_9_ndiff_to_nwell - y_ndiff_bottom;
constexpr Coord max_pdiff_w = y_pdiff_top - (Y_WELL + rules::difftap_8_nwell_encl_pdiff);

// Diffusion keeps half of difftap.3 from each cell side, so abutted cells hold difftap.3.
constexpr Coord diff_to_cell_side = rules::difftap_3_spacing / 2;

// Tap pitch, derived from LU.2 and LU.3: with vardo12_tap_1 cells at a pitch of P sites, the
// farthest diffusion of a cell between two taps lies half way, (P x site - tap_diff_w) / 2 from
// the nearer tap's diffusion; that must not exceed the LU distance. tap_diff_w is the width of
// the tap cell's diffusion (one site less difftap.3).
constexpr Coord tap_diff_w = site_width - rules::difftap_3_spacing;
constexpr bool tap_pitch_ok(int sites) {
  return sites * site_width - tap_diff_w <= 2 * rules::lu_2_3_tap_distance;
}
constexpr int derive_tap_pitch_sites() {
  int p = 1;
  while (tap_pitch_ok(p + 1)) ++p;
  return p;
}
constexpr int tap_pitch_sites = derive_tap_pitch_sites();

}  // namespace vardo::tmpl
