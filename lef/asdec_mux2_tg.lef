VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_mux2_tg
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_mux2_tg 0 0 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.400 1.780 3.380 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.400 3.220 1.580 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.400 0.820 3.380 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4043 ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 0.785 2.260 2.785 ;
        RECT 2.260 1.790 3.360 1.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.635 0.220 0.895 1.230 ;
      RECT 0.125 0.630 0.385 1.810 ;
      RECT 1.550 0.630 1.810 1.230 ;
      RECT 2.060 0.630 2.695 1.230 ;
      RECT 2.945 0.630 3.205 0.785 ;
      RECT 2.055 0.785 2.060 1.075 ;
      RECT 2.945 0.785 3.225 0.930 ;
      RECT 2.945 0.930 3.270 1.230 ;
      RECT 3.110 1.230 3.205 3.130 ;
      RECT 3.205 1.230 3.270 2.640 ;
      RECT 0.575 1.415 0.865 1.625 ;
      RECT 0.865 1.440 1.130 1.600 ;
      RECT 1.805 1.440 2.065 1.810 ;
      RECT 2.670 1.780 2.930 1.970 ;
      RECT 0.125 1.810 0.385 3.130 ;
      RECT 0.385 1.810 2.670 1.970 ;
      RECT 0.635 2.150 0.895 3.560 ;
      RECT 1.550 2.150 1.810 3.130 ;
      RECT 2.060 2.150 2.695 3.130 ;
      RECT 2.945 2.150 3.110 3.130 ;
      RECT 2.055 2.495 2.060 2.785 ;
  END
END asdec_mux2_tg

END LIBRARY
