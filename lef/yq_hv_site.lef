# written by cells/lef.py from cells/template.py; do not edit
VERSION 5.8 ;

SITE yq_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END yq_hv_site

END LIBRARY
