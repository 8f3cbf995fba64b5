VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_dec2to4_cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_dec2to4_cmos 0 0 ;
  SIZE 4.320 BY 15.120 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7254 ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.375 1.300 6.185 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7254 ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 1.740 2.740 9.590 ;
    END
  END B
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.455 0.785 3.655 1.790 ;
        RECT 3.965 1.745 4.165 2.785 ;
        RECT 3.455 1.790 3.965 1.990 ;
        RECT 4.165 1.790 4.320 1.990 ;
        RECT 3.455 1.990 3.655 2.035 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.965 4.775 4.165 5.570 ;
        RECT 3.455 5.525 3.655 5.570 ;
        RECT 3.455 5.570 4.320 5.770 ;
        RECT 3.455 5.770 3.655 6.775 ;
        RECT 3.965 5.770 4.165 5.815 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.455 8.345 3.655 9.350 ;
        RECT 3.965 9.305 4.165 10.345 ;
        RECT 3.455 9.350 3.965 9.550 ;
        RECT 4.165 9.350 4.320 9.550 ;
        RECT 3.455 9.550 3.655 9.595 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 ;
    PORT
      LAYER Metal2 ;
        RECT 3.965 12.335 4.165 13.130 ;
        RECT 3.455 13.085 3.655 13.130 ;
        RECT 3.455 13.130 4.320 13.330 ;
        RECT 3.455 13.330 3.655 14.335 ;
        RECT 3.965 13.330 4.165 13.375 ;
    END
  END D3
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
      RECT 3.935 0.220 4.195 1.230 ;
      RECT 3.425 0.630 3.685 1.230 ;
      RECT 1.055 1.415 1.345 1.625 ;
      RECT 1.345 1.440 3.430 1.600 ;
      RECT 2.495 1.780 2.785 1.810 ;
      RECT 3.680 1.780 3.940 1.970 ;
      RECT 2.495 1.810 2.785 1.990 ;
      RECT 2.785 1.810 3.680 1.970 ;
      RECT 2.915 2.150 3.175 3.560 ;
      RECT 3.425 2.150 3.685 3.130 ;
      RECT 3.935 2.150 4.195 3.130 ;
      RECT 1.100 4.000 1.360 5.410 ;
      RECT 2.915 4.000 3.175 5.410 ;
      RECT 0.590 4.430 0.850 5.410 ;
      RECT 3.425 4.430 3.685 5.410 ;
      RECT 3.935 4.430 4.195 5.410 ;
      RECT 1.535 5.570 1.825 5.750 ;
      RECT 1.825 5.590 3.680 5.750 ;
      RECT 3.680 5.590 3.940 5.780 ;
      RECT 1.535 5.750 1.825 5.780 ;
      RECT 1.055 5.935 1.345 6.145 ;
      RECT 1.345 5.960 3.430 6.120 ;
      RECT 0.590 6.330 0.850 6.930 ;
      RECT 1.100 6.330 1.360 7.340 ;
      RECT 2.915 6.330 3.175 7.340 ;
      RECT 3.425 6.330 3.685 6.930 ;
      RECT 3.935 6.330 4.195 7.340 ;
      RECT 1.040 7.780 1.300 8.790 ;
      RECT 2.915 7.780 3.175 8.790 ;
      RECT 3.935 7.780 4.195 8.790 ;
      RECT 1.550 8.190 1.810 8.790 ;
      RECT 3.425 8.190 3.685 8.790 ;
      RECT 0.575 8.975 0.865 9.185 ;
      RECT 0.865 9.000 3.430 9.160 ;
      RECT 1.295 9.340 1.555 9.370 ;
      RECT 2.495 9.340 2.785 9.370 ;
      RECT 3.680 9.340 3.940 9.530 ;
      RECT 1.295 9.370 3.680 9.530 ;
      RECT 2.495 9.530 2.785 9.550 ;
      RECT 1.040 9.710 1.300 11.120 ;
      RECT 1.550 9.710 1.810 10.690 ;
      RECT 2.915 9.710 3.175 11.120 ;
      RECT 3.425 9.710 3.685 10.690 ;
      RECT 3.935 9.710 4.195 10.690 ;
      RECT 2.915 11.560 3.175 12.970 ;
      RECT 3.425 11.990 3.685 12.970 ;
      RECT 3.935 11.990 4.195 12.970 ;
      RECT 1.535 13.130 1.825 13.310 ;
      RECT 1.825 13.150 3.680 13.310 ;
      RECT 3.680 13.150 3.940 13.340 ;
      RECT 1.535 13.310 1.825 13.340 ;
      RECT 0.575 13.495 0.865 13.705 ;
      RECT 0.865 13.520 3.430 13.680 ;
      RECT 2.915 13.890 3.175 14.900 ;
      RECT 3.425 13.890 3.685 14.490 ;
      RECT 3.935 13.890 4.195 14.900 ;
    LAYER Metal2 ;
      RECT 0.620 4.775 0.820 13.745 ;
      RECT 1.580 5.530 1.780 13.380 ;
  END
END asdec_dec2to4_cmos

END LIBRARY
