# vardo12_tap_1

Well tie of vardo12, one site wide (0.46 um by 4.08 um).
A p+ tap (psubdiff, one licon) joins the substrate to VGND; an n+ tap (nsubdiff, one licon) joins nwell to VPWR.
No devices; ports VGND (1) and VPWR (2) on the met1 rails.
Drawn by `draw_tap` in src/geom/tap.cpp from include/vardo/template.hpp and include/vardo/rules.hpp.
Rows hold one tap every `tmpl::tap_pitch_sites` sites (LU.2, LU.3); it also fills gaps until vardo12_fill_1 exists.
