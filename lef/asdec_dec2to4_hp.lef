VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_dec2to4_hp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_dec2to4_hp 0 0 ;
  SIZE 3.840 BY 15.120 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8216 ;
    ANTENNADIFFAREA 0.3808 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.740 0.820 13.745 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    ANTENNADIFFAREA 1.2648 ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 1.375 2.740 14.335 ;
    END
  END B
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 0.785 3.270 1.790 ;
        RECT 3.485 1.745 3.685 2.785 ;
        RECT 3.070 1.790 3.485 1.990 ;
        RECT 3.685 1.790 3.840 1.990 ;
        RECT 3.070 1.990 3.270 2.035 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 4.775 3.270 6.775 ;
        RECT 3.270 5.570 3.840 5.770 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 8.345 3.270 10.345 ;
        RECT 3.270 9.350 3.840 9.550 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 12.335 3.270 14.335 ;
        RECT 3.270 13.130 3.840 13.330 ;
    END
  END D3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.000 11.120 3.840 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.000 7.340 3.840 7.780 ;
        RECT 0.000 14.900 3.840 15.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.435 0.220 2.695 1.230 ;
      RECT 3.455 0.220 3.715 1.230 ;
      RECT 2.945 0.630 3.205 1.230 ;
      RECT 3.205 0.785 3.275 1.075 ;
      RECT 2.495 1.415 2.785 1.625 ;
      RECT 2.260 1.440 2.495 1.600 ;
      RECT 0.575 1.780 0.865 1.810 ;
      RECT 3.200 1.780 3.460 1.970 ;
      RECT 0.575 1.810 0.865 1.990 ;
      RECT 0.865 1.810 3.200 1.970 ;
      RECT 2.435 2.150 2.695 3.560 ;
      RECT 2.945 2.150 3.205 3.130 ;
      RECT 3.455 2.150 3.715 3.130 ;
      RECT 1.040 4.000 1.300 5.410 ;
      RECT 1.550 4.430 1.810 5.410 ;
      RECT 2.435 4.430 2.695 5.410 ;
      RECT 2.945 4.430 3.205 5.410 ;
      RECT 2.695 4.775 2.745 5.065 ;
      RECT 3.205 4.775 3.275 5.065 ;
      RECT 0.575 5.570 0.865 5.750 ;
      RECT 0.865 5.590 1.295 5.750 ;
      RECT 1.295 5.590 1.555 5.780 ;
      RECT 0.575 5.750 0.865 5.780 ;
      RECT 1.550 5.960 2.950 6.120 ;
      RECT 1.550 6.120 1.810 6.930 ;
      RECT 1.040 6.330 1.300 7.340 ;
      RECT 2.435 6.330 2.695 6.930 ;
      RECT 2.945 6.330 3.205 6.930 ;
      RECT 3.455 6.330 3.715 7.340 ;
      RECT 2.695 6.485 2.745 6.775 ;
      RECT 3.205 6.485 3.275 6.775 ;
      RECT 2.435 7.780 2.695 8.790 ;
      RECT 3.455 7.780 3.715 8.790 ;
      RECT 2.945 8.190 3.205 8.790 ;
      RECT 3.205 8.345 3.275 8.635 ;
      RECT 2.495 8.975 2.785 9.185 ;
      RECT 2.260 9.000 2.495 9.160 ;
      RECT 1.535 9.340 1.825 9.370 ;
      RECT 3.200 9.340 3.460 9.530 ;
      RECT 1.535 9.370 1.825 9.550 ;
      RECT 1.825 9.370 3.200 9.530 ;
      RECT 2.435 9.710 2.695 10.690 ;
      RECT 2.945 9.710 3.205 10.690 ;
      RECT 0.615 10.055 0.825 10.095 ;
      RECT 3.205 10.055 3.275 10.345 ;
      RECT 0.615 10.095 2.435 10.305 ;
      RECT 0.615 10.305 0.825 10.345 ;
      RECT 2.435 11.990 2.695 12.970 ;
      RECT 2.945 11.990 3.205 12.970 ;
      RECT 2.695 12.335 2.745 12.625 ;
      RECT 3.205 12.335 3.275 12.625 ;
      RECT 1.535 13.130 1.825 13.340 ;
      RECT 1.300 13.150 1.535 13.310 ;
      RECT 0.575 13.495 0.865 13.705 ;
      RECT 0.865 13.520 2.950 13.680 ;
      RECT 2.435 13.890 2.695 14.490 ;
      RECT 2.945 13.890 3.205 14.490 ;
      RECT 3.455 13.890 3.715 14.900 ;
      RECT 2.695 14.045 2.745 14.335 ;
      RECT 3.205 14.045 3.275 14.335 ;
    LAYER Metal2 ;
      RECT 1.580 4.775 1.780 13.380 ;
  END
END asdec_dec2to4_hp

END LIBRARY
