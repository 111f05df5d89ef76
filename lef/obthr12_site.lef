# ==============================================================================
# obthr12_site.lef   core site of the 12-track row
# ==============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE obthr12_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 4.08 ;
END obthr12_site

END LIBRARY
