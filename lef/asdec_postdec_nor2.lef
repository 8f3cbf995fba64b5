VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_postdec_nor2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_postdec_nor2 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.400 0.820 3.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.400 1.300 3.380 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 1.535 0.785 1.735 1.790 ;
        RECT 2.045 1.745 2.245 2.785 ;
        RECT 1.535 1.790 2.045 1.990 ;
        RECT 2.245 1.790 2.400 1.990 ;
        RECT 1.535 1.990 1.735 2.035 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.995 0.220 1.255 1.230 ;
      RECT 2.015 0.220 2.275 1.230 ;
      RECT 1.505 0.630 1.765 1.230 ;
      RECT 1.055 1.415 1.345 1.625 ;
      RECT 0.920 1.440 1.055 1.600 ;
      RECT 1.345 1.440 1.510 1.600 ;
      RECT 0.575 1.780 0.865 1.810 ;
      RECT 1.760 1.780 2.020 1.970 ;
      RECT 0.575 1.810 0.865 1.990 ;
      RECT 0.865 1.810 1.760 1.970 ;
      RECT 0.995 2.150 1.255 3.560 ;
      RECT 1.505 2.150 1.765 3.130 ;
      RECT 2.015 2.150 2.275 3.130 ;
  END
END asdec_postdec_nor2

END LIBRARY
