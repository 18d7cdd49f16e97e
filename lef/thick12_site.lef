# thick12 site, written by thickcell from template/thick12.toml; do not edit
VERSION 5.7 ;
SITE thick12
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.440 ;
END thick12
END LIBRARY
