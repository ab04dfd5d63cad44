# The small block of lef_good.lef, changed: see the test that reads it
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lef_case
  CLASS BLOCK ;
  ORIGIN 1 0.5 ;
  FOREIGN lef_case 0 0 ;
  SIZE 6 BY 4 ;
  SYMMETRY X Y ;
  PIN WBL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 0 1.06 1.5 ;
    END
  END WBL0
  PIN RBL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 1.5 2.62 ;
    END
  END RBL0
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0 0.32 6 0.52 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 2 1 5 3 ;
  END
END lef_case

END LIBRARY
