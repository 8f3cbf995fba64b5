VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_demux2_cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_demux2_cmos 0 0 ;
  SIZE 3.360 BY 7.560 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 0.400 2.260 7.160 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.400 0.820 7.160 ;
    END
  END S
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal2 ;
        RECT 2.765 0.785 2.965 2.785 ;
        RECT 2.965 1.790 3.360 1.990 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal2 ;
        RECT 2.765 4.775 2.965 6.775 ;
        RECT 2.965 5.570 3.360 5.770 ;
    END
  END Y1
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
        RECT 0.000 7.340 3.360 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.635 0.220 0.895 1.230 ;
      RECT 2.225 0.220 2.485 1.230 ;
      RECT 0.125 0.630 0.385 1.810 ;
      RECT 1.205 0.630 1.465 1.230 ;
      RECT 1.715 0.630 1.975 1.230 ;
      RECT 2.735 0.630 2.995 1.230 ;
      RECT 0.575 1.415 0.865 1.625 ;
      RECT 2.015 1.415 2.305 1.625 ;
      RECT 0.865 1.440 1.130 1.600 ;
      RECT 1.730 1.440 2.015 1.600 ;
      RECT 1.270 1.780 1.530 1.970 ;
      RECT 2.480 1.780 2.740 1.970 ;
      RECT 0.125 1.810 1.270 1.970 ;
      RECT 1.715 1.810 2.480 1.970 ;
      RECT 0.125 1.970 0.385 3.130 ;
      RECT 1.715 1.970 1.975 3.130 ;
      RECT 0.635 2.150 0.895 3.560 ;
      RECT 1.205 2.150 1.465 3.560 ;
      RECT 2.225 2.150 2.485 3.560 ;
      RECT 2.735 2.150 2.995 3.130 ;
      RECT 1.645 2.495 1.715 2.785 ;
      RECT 1.205 4.000 1.465 5.410 ;
      RECT 2.225 4.000 2.485 5.410 ;
      RECT 1.715 4.430 1.975 5.590 ;
      RECT 2.735 4.430 2.995 5.410 ;
      RECT 1.645 4.775 1.715 5.065 ;
      RECT 0.575 5.570 0.865 5.750 ;
      RECT 0.865 5.590 1.270 5.750 ;
      RECT 1.270 5.590 1.530 5.780 ;
      RECT 1.715 5.590 2.480 5.750 ;
      RECT 2.480 5.590 2.740 5.780 ;
      RECT 0.575 5.750 0.865 5.780 ;
      RECT 2.015 5.935 2.305 6.145 ;
      RECT 1.730 5.960 2.015 6.120 ;
      RECT 1.205 6.330 1.465 6.930 ;
      RECT 1.715 6.330 1.975 6.930 ;
      RECT 2.225 6.330 2.485 7.340 ;
      RECT 2.735 6.330 2.995 6.930 ;
    LAYER Metal2 ;
      RECT 1.235 0.785 1.435 2.540 ;
      RECT 1.650 2.495 1.850 2.785 ;
      RECT 1.235 2.540 1.650 2.740 ;
      RECT 1.235 2.740 1.435 2.785 ;
      RECT 1.235 4.775 1.435 4.820 ;
      RECT 1.650 4.775 1.850 5.065 ;
      RECT 1.235 4.820 1.650 5.020 ;
      RECT 1.235 5.020 1.435 6.775 ;
  END
END asdec_demux2_cmos

END LIBRARY
