MACRO probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN probe 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hc_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.345 0.81 1.555 ;
      LAYER Metal2 ;
        RECT 0.38 5.0 0.58 5.4 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.335 3.25 ;
    LAYER Metal2 ;
      RECT 0.155 2.635 0.355 3.395 ;
      RECT 0.655 4.165 0.855 4.925 ;
    LAYER Via1 ;
      RECT 0.16 2.685 0.35 2.875 ;
  END
END probe
