# vardo12_site: the library's one site (VARDO architecture, section 1). Written as text, not generated;
# SIZE is tmpl::site_width by tmpl::cell_height of include/vardo/template.hpp (0.46 um by 4.08 um).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE vardo12_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END vardo12_site

END LIBRARY
