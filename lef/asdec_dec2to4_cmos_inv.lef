VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_dec2to4_cmos_inv
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_dec2to4_cmos_inv 0 0 ;
  SIZE 4.320 BY 15.120 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7254 ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 8.935 1.300 13.745 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7254 ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 5.530 2.740 13.380 ;
    END
  END B
  PIN I0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.965 0.785 4.165 1.790 ;
        RECT 3.455 1.745 3.655 1.790 ;
        RECT 3.455 1.790 4.320 1.990 ;
        RECT 3.455 1.990 3.655 2.785 ;
        RECT 3.965 1.990 4.165 2.035 ;
    END
  END I0
  PIN I1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.455 4.775 3.655 5.570 ;
        RECT 3.965 5.525 4.165 6.775 ;
        RECT 3.455 5.570 3.965 5.770 ;
        RECT 4.165 5.570 4.320 5.770 ;
        RECT 3.455 5.770 3.655 5.815 ;
    END
  END I1
  PIN I2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.965 8.345 4.165 9.350 ;
        RECT 3.455 9.305 3.655 9.350 ;
        RECT 3.455 9.350 4.320 9.550 ;
        RECT 3.455 9.550 3.655 10.345 ;
        RECT 3.965 9.550 4.165 9.595 ;
    END
  END I2
  PIN I3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 ;
    PORT
      LAYER Metal2 ;
        RECT 3.455 12.335 3.655 13.130 ;
        RECT 3.965 13.085 4.165 14.335 ;
        RECT 3.455 13.130 3.965 13.330 ;
        RECT 4.165 13.130 4.320 13.330 ;
        RECT 3.455 13.330 3.655 13.375 ;
    END
  END I3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.000 11.120 4.320 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.000 7.340 4.320 7.780 ;
        RECT 0.000 14.900 4.320 15.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.915 0.220 3.175 1.230 ;
      RECT 3.425 0.630 3.685 1.230 ;
      RECT 3.935 0.630 4.195 1.230 ;
      RECT 0.575 1.415 0.865 1.625 ;
      RECT 0.865 1.440 3.430 1.600 ;
      RECT 1.535 1.780 1.825 1.810 ;
      RECT 3.680 1.780 3.940 1.970 ;
      RECT 1.535 1.810 1.825 1.990 ;
      RECT 1.825 1.810 3.680 1.970 ;
      RECT 2.915 2.150 3.175 3.560 ;
      RECT 3.425 2.150 3.685 3.130 ;
      RECT 3.935 2.150 4.195 3.560 ;
      RECT 1.040 4.000 1.300 5.410 ;
      RECT 2.915 4.000 3.175 5.410 ;
      RECT 3.935 4.000 4.195 5.410 ;
      RECT 1.550 4.430 1.810 5.410 ;
      RECT 3.425 4.430 3.685 5.410 ;
      RECT 2.495 5.570 2.785 5.590 ;
      RECT 1.295 5.590 3.680 5.750 ;
      RECT 3.680 5.590 3.940 5.780 ;
      RECT 1.295 5.750 1.555 5.780 ;
      RECT 2.495 5.750 2.785 5.780 ;
      RECT 0.575 5.935 0.865 6.145 ;
      RECT 0.865 5.960 3.430 6.120 ;
      RECT 1.040 6.330 1.300 7.340 ;
      RECT 1.550 6.330 1.810 6.930 ;
      RECT 2.915 6.330 3.175 7.340 ;
      RECT 3.425 6.330 3.685 6.930 ;
      RECT 3.935 6.330 4.195 6.930 ;
      RECT 1.100 7.780 1.360 8.790 ;
      RECT 2.915 7.780 3.175 8.790 ;
      RECT 0.590 8.190 0.850 8.790 ;
      RECT 3.425 8.190 3.685 8.790 ;
      RECT 3.935 8.190 4.195 8.790 ;
      RECT 1.055 8.975 1.345 9.185 ;
      RECT 1.345 9.000 3.430 9.160 ;
      RECT 1.535 9.340 1.825 9.370 ;
      RECT 3.680 9.340 3.940 9.530 ;
      RECT 1.535 9.370 1.825 9.550 ;
      RECT 1.825 9.370 3.680 9.530 ;
      RECT 0.590 9.710 0.850 10.690 ;
      RECT 1.100 9.710 1.360 11.120 ;
      RECT 2.915 9.710 3.175 11.120 ;
      RECT 3.425 9.710 3.685 10.690 ;
      RECT 3.935 9.710 4.195 11.120 ;
      RECT 2.915 11.560 3.175 12.970 ;
      RECT 3.935 11.560 4.195 12.970 ;
      RECT 3.425 11.990 3.685 12.970 ;
      RECT 2.495 13.130 2.785 13.310 ;
      RECT 2.785 13.150 3.680 13.310 ;
      RECT 3.680 13.150 3.940 13.340 ;
      RECT 2.495 13.310 2.785 13.340 ;
      RECT 1.055 13.495 1.345 13.705 ;
      RECT 1.345 13.520 3.430 13.680 ;
      RECT 2.915 13.890 3.175 14.900 ;
      RECT 3.425 13.890 3.685 14.490 ;
      RECT 3.935 13.890 4.195 14.490 ;
    LAYER Metal2 ;
      RECT 0.620 1.375 0.820 10.345 ;
      RECT 1.580 1.740 1.780 9.590 ;
  END
END asdec_dec2to4_cmos_inv

END LIBRARY
