VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_wm_lh33
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ls_wm_lh33 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
END ls_wm_lh33

END LIBRARY
