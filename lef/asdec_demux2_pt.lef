VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_demux2_pt
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_demux2_pt 0 0 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5032 ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.400 1.780 7.160 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4342 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.400 0.820 7.160 ;
    END
  END S
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2812 ;
    PORT
      LAYER Metal2 ;
        RECT 2.015 0.785 2.215 2.035 ;
        RECT 2.215 1.790 2.880 1.990 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2812 ;
    PORT
      LAYER Metal2 ;
        RECT 2.015 5.525 2.215 6.775 ;
        RECT 2.215 5.570 2.880 5.770 ;
    END
  END Y1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.635 0.220 0.895 1.230 ;
      RECT 2.495 0.220 2.755 1.230 ;
      RECT 0.125 0.630 0.385 1.810 ;
      RECT 1.475 0.630 1.735 1.230 ;
      RECT 1.985 0.630 2.245 1.230 ;
      RECT 1.735 0.785 1.785 1.075 ;
      RECT 0.575 1.415 0.865 1.625 ;
      RECT 0.865 1.440 2.500 1.600 ;
      RECT 1.730 1.780 1.990 1.810 ;
      RECT 0.125 1.810 2.770 1.970 ;
      RECT 0.125 1.970 0.385 3.130 ;
      RECT 2.535 1.970 2.745 2.785 ;
      RECT 0.635 2.150 0.895 3.560 ;
      RECT 2.535 4.775 2.745 5.590 ;
      RECT 2.240 5.590 2.500 5.780 ;
      RECT 2.500 5.590 2.770 5.750 ;
      RECT 0.575 5.935 0.865 6.145 ;
      RECT 0.865 5.960 1.990 6.120 ;
      RECT 1.475 6.330 1.735 6.930 ;
      RECT 1.985 6.330 2.245 6.930 ;
      RECT 2.495 6.330 2.755 7.340 ;
      RECT 1.735 6.485 1.785 6.775 ;
    LAYER Metal2 ;
      RECT 2.540 2.495 2.740 5.065 ;
  END
END asdec_demux2_pt

END LIBRARY
