# Cut-down LEF for the kit reader tests, with made-up macros
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unitcase
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unitcase

# longer name first, so a prefix match would pick the wrong macro
MACRO nokit__inv_2x
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SITE unitcase ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.400 0.600 ;
    END
  END A
END nokit__inv_2x

MACRO nokit__inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  # SIZE 9.999 BY 9.999 ; is a comment and must be ignored
  SIZE 1.380 BY 2.720 ;
  SITE unitcase ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.400 0.600 ;
    END
  END A
END nokit__inv_2

MACRO nokit__nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unitcase ;
END nokit__nosize_1

END LIBRARY
