# Invented test LEF for lagwear.kit; every number in it is made up.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE tinysite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.500 BY 3.000 ;
END tinysite
MACRO tiny_dff
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.500 BY 3.000 ;
  SITE tinysite ;
  PIN D
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.000 0.450 1.600 ;
    END
  END D
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 6.500 3.000 ;
  END
END tiny_dff
MACRO tiny_xor2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 2.900 ;
  SITE tinysite ;
  PIN X
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 2.000 0.300 2.300 2.600 ;
    END
  END X
END tiny_xor2
END LIBRARY
