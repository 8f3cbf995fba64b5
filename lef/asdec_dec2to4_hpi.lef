VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_dec2to4_hpi
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_dec2to4_hpi 0 0 ;
  SIZE 3.840 BY 15.120 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8710 ;
    ANTENNADIFFAREA 0.2516 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.740 0.820 13.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 ;
    ANTENNADIFFAREA 1.2648 ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.785 2.740 13.745 ;
    END
  END B
  PIN I0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 0.785 3.270 2.785 ;
        RECT 3.270 1.790 3.840 1.990 ;
    END
  END I0
  PIN I1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 4.775 3.270 6.775 ;
        RECT 3.270 5.570 3.840 5.770 ;
    END
  END I1
  PIN I2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 8.345 3.270 10.345 ;
        RECT 3.270 9.350 3.840 9.550 ;
    END
  END I2
  PIN I3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.070 12.335 3.270 13.130 ;
        RECT 3.485 13.085 3.685 14.335 ;
        RECT 3.070 13.130 3.485 13.330 ;
        RECT 3.685 13.130 3.840 13.330 ;
        RECT 3.070 13.330 3.270 13.375 ;
    END
  END I3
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
      RECT 1.040 0.220 1.300 1.230 ;
      RECT 1.550 0.630 1.810 1.440 ;
      RECT 2.435 0.630 2.695 1.230 ;
      RECT 2.945 0.630 3.205 1.230 ;
      RECT 2.695 0.785 2.745 1.075 ;
      RECT 3.205 0.785 3.275 1.075 ;
      RECT 1.540 1.440 2.050 1.600 ;
      RECT 0.575 1.780 0.865 1.810 ;
      RECT 1.295 1.780 1.555 1.810 ;
      RECT 2.690 1.780 2.950 1.970 ;
      RECT 0.575 1.810 0.865 1.990 ;
      RECT 0.865 1.810 2.690 1.970 ;
      RECT 1.040 2.150 1.300 3.560 ;
      RECT 1.550 2.150 1.810 3.130 ;
      RECT 2.435 2.150 2.695 3.130 ;
      RECT 2.945 2.150 3.205 3.130 ;
      RECT 3.455 2.150 3.715 3.560 ;
      RECT 2.695 2.495 2.745 2.785 ;
      RECT 3.205 2.495 3.275 2.785 ;
      RECT 2.435 4.000 2.695 5.410 ;
      RECT 3.455 4.000 3.715 5.410 ;
      RECT 2.945 4.430 3.205 5.410 ;
      RECT 3.205 4.775 3.275 5.065 ;
      RECT 1.535 5.570 1.825 5.750 ;
      RECT 1.825 5.590 3.200 5.750 ;
      RECT 3.200 5.590 3.460 5.780 ;
      RECT 1.535 5.750 1.825 5.780 ;
      RECT 2.495 5.935 2.785 6.145 ;
      RECT 2.260 5.960 2.495 6.120 ;
      RECT 2.435 6.330 2.695 6.930 ;
      RECT 2.945 6.330 3.205 6.930 ;
      RECT 0.615 6.485 0.825 6.525 ;
      RECT 3.205 6.485 3.275 6.775 ;
      RECT 0.615 6.525 2.435 6.735 ;
      RECT 0.615 6.735 0.825 6.775 ;
      RECT 2.435 8.190 2.695 8.790 ;
      RECT 2.945 8.190 3.205 8.790 ;
      RECT 2.695 8.345 2.745 8.635 ;
      RECT 3.205 8.345 3.275 8.635 ;
      RECT 0.575 8.975 0.865 9.185 ;
      RECT 0.865 9.000 1.430 9.160 ;
      RECT 1.535 9.340 1.825 9.370 ;
      RECT 2.690 9.340 2.950 9.530 ;
      RECT 1.535 9.370 1.825 9.550 ;
      RECT 1.825 9.370 2.690 9.530 ;
      RECT 2.435 9.710 2.695 10.690 ;
      RECT 2.945 9.710 3.205 10.690 ;
      RECT 3.455 9.710 3.715 11.120 ;
      RECT 2.695 10.055 2.745 10.345 ;
      RECT 3.205 10.055 3.275 10.345 ;
      RECT 2.435 11.560 2.695 12.970 ;
      RECT 3.455 11.560 3.715 12.970 ;
      RECT 2.945 11.990 3.205 12.970 ;
      RECT 3.205 12.335 3.275 12.625 ;
      RECT 0.575 13.130 0.865 13.310 ;
      RECT 0.865 13.150 3.200 13.310 ;
      RECT 3.200 13.150 3.460 13.340 ;
      RECT 0.575 13.310 0.865 13.340 ;
      RECT 2.495 13.495 2.785 13.705 ;
      RECT 2.260 13.520 2.495 13.680 ;
      RECT 2.435 13.890 2.695 14.900 ;
      RECT 2.945 13.890 3.205 14.490 ;
      RECT 3.455 13.890 3.715 14.490 ;
    LAYER Metal2 ;
      RECT 1.580 0.785 1.780 9.590 ;
  END
END asdec_dec2to4_hpi

END LIBRARY
