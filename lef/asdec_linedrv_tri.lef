VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_linedrv_tri
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_linedrv_tri 0 0 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 1.285 2.260 3.070 ;
    END
  END A
  PIN OE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.285 1.300 3.070 ;
    END
  END OE
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 ;
    PORT
      LAYER Metal2 ;
        RECT 4.465 0.785 4.665 2.785 ;
        RECT 4.665 1.790 5.280 1.990 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.100 0.220 1.360 1.230 ;
      RECT 2.810 0.220 3.070 1.230 ;
      RECT 3.830 0.220 4.090 1.230 ;
      RECT 4.850 0.220 5.110 1.230 ;
      RECT 0.590 0.630 0.850 1.230 ;
      RECT 1.610 0.630 1.870 1.230 ;
      RECT 2.120 0.630 2.380 1.230 ;
      RECT 3.320 0.630 3.580 1.410 ;
      RECT 4.340 0.630 4.600 1.230 ;
      RECT 4.600 0.785 4.670 1.075 ;
      RECT 2.810 1.410 4.595 1.570 ;
      RECT 4.595 1.410 4.855 1.600 ;
      RECT 1.055 1.415 1.345 1.625 ;
      RECT 2.015 1.415 2.305 1.625 ;
      RECT 0.820 1.440 1.055 1.600 ;
      RECT 1.780 1.440 2.015 1.600 ;
      RECT 2.810 1.570 3.070 3.130 ;
      RECT 3.455 1.760 3.745 1.970 ;
      RECT 3.935 1.760 4.225 1.970 ;
      RECT 4.225 1.780 4.345 1.970 ;
      RECT 3.250 1.810 3.455 1.970 ;
      RECT 4.345 1.810 4.465 1.970 ;
      RECT 0.590 2.150 0.850 3.130 ;
      RECT 1.100 2.150 1.360 3.560 ;
      RECT 1.610 2.150 1.870 3.130 ;
      RECT 2.120 2.150 2.380 3.560 ;
      RECT 3.320 2.150 3.580 3.130 ;
      RECT 3.830 2.150 4.090 3.560 ;
      RECT 4.340 2.150 4.600 3.130 ;
      RECT 4.850 2.150 5.110 3.560 ;
      RECT 1.575 2.495 1.610 2.785 ;
      RECT 4.600 2.495 4.670 2.785 ;
    LAYER Metal2 ;
      RECT 0.620 0.300 3.500 0.500 ;
      RECT 3.500 0.300 3.700 2.010 ;
      RECT 0.620 0.500 0.820 2.785 ;
      RECT 1.580 0.785 1.780 0.830 ;
      RECT 2.150 0.785 2.350 1.075 ;
      RECT 1.580 0.830 2.150 1.030 ;
      RECT 1.580 1.030 1.780 3.280 ;
      RECT 3.980 1.720 4.180 3.480 ;
      RECT 1.580 3.280 3.980 3.480 ;
  END
END asdec_linedrv_tri

END LIBRARY
