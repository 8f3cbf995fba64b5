VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_dec2to4_lp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_dec2to4_lp 0 0 ;
  SIZE 5.280 BY 15.120 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.350 0.820 13.770 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.740 1.300 12.625 ;
    END
  END B
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.995 1.790 5.280 1.990 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.995 5.570 5.280 5.770 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.995 9.350 5.280 9.550 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.995 13.130 5.280 13.330 ;
    END
  END D3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.000 11.120 5.280 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.000 7.340 5.280 7.780 ;
        RECT 0.000 14.900 5.280 15.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.765 0.220 3.025 1.230 ;
      RECT 3.455 0.220 3.715 1.230 ;
      RECT 4.475 0.220 4.735 1.230 ;
      RECT 2.255 0.630 2.515 1.230 ;
      RECT 3.965 0.630 4.225 1.230 ;
      RECT 1.535 0.825 2.255 1.035 ;
      RECT 0.575 1.390 0.865 1.600 ;
      RECT 0.865 1.440 3.970 1.600 ;
      RECT 1.055 1.780 1.345 1.990 ;
      RECT 1.345 1.780 4.480 1.940 ;
      RECT 2.255 2.150 2.515 3.130 ;
      RECT 2.765 2.150 3.025 3.560 ;
      RECT 3.965 2.150 4.225 3.130 ;
      RECT 4.475 2.150 4.735 3.130 ;
      RECT 1.535 2.535 2.255 2.745 ;
      RECT 3.965 4.430 4.225 5.410 ;
      RECT 4.475 4.430 4.735 5.410 ;
      RECT 1.055 4.815 2.305 5.025 ;
      RECT 0.575 5.570 0.865 5.780 ;
      RECT 0.865 5.620 4.480 5.780 ;
      RECT 1.535 5.960 1.825 6.170 ;
      RECT 1.825 5.960 3.970 6.120 ;
      RECT 3.455 6.330 3.715 6.930 ;
      RECT 3.965 6.330 4.225 6.930 ;
      RECT 4.475 6.330 4.735 7.340 ;
      RECT 3.455 7.780 3.715 8.790 ;
      RECT 4.475 7.780 4.735 8.790 ;
      RECT 3.965 8.190 4.225 8.790 ;
      RECT 1.535 8.950 1.825 9.160 ;
      RECT 1.825 9.000 3.970 9.160 ;
      RECT 1.055 9.340 1.345 9.550 ;
      RECT 1.345 9.340 4.480 9.500 ;
      RECT 3.965 9.710 4.225 10.690 ;
      RECT 4.475 9.710 4.735 10.690 ;
      RECT 0.575 10.095 2.305 10.305 ;
      RECT 3.965 11.990 4.225 12.970 ;
      RECT 4.475 11.990 4.735 12.970 ;
      RECT 1.055 12.375 2.305 12.585 ;
      RECT 1.535 13.130 1.825 13.340 ;
      RECT 1.825 13.180 4.480 13.340 ;
      RECT 0.575 13.520 0.865 13.730 ;
      RECT 0.865 13.520 3.970 13.680 ;
      RECT 3.455 13.890 3.715 14.490 ;
      RECT 3.965 13.890 4.225 14.490 ;
      RECT 4.475 13.890 4.735 14.900 ;
    LAYER Metal2 ;
      RECT 1.580 0.785 1.780 13.380 ;
      RECT 3.995 0.785 4.195 1.790 ;
      RECT 4.505 1.745 4.705 1.790 ;
      RECT 3.995 1.990 4.195 2.035 ;
      RECT 4.505 1.990 4.705 2.785 ;
      RECT 2.285 2.495 2.485 2.540 ;
      RECT 3.995 2.495 4.195 2.785 ;
      RECT 2.240 2.540 3.995 2.740 ;
      RECT 4.195 2.540 4.240 2.740 ;
      RECT 2.285 2.740 2.485 2.785 ;
      RECT 2.060 4.775 2.260 4.820 ;
      RECT 3.485 4.775 3.685 4.820 ;
      RECT 3.995 4.775 4.195 5.065 ;
      RECT 4.505 4.775 4.705 5.570 ;
      RECT 2.015 4.820 3.995 5.020 ;
      RECT 4.195 4.820 4.240 5.020 ;
      RECT 2.060 5.020 2.260 5.065 ;
      RECT 3.485 5.020 3.685 6.775 ;
      RECT 3.995 5.525 4.195 5.570 ;
      RECT 3.995 5.770 4.195 6.775 ;
      RECT 4.505 5.770 4.705 5.815 ;
      RECT 3.995 8.345 4.195 9.350 ;
      RECT 4.505 9.305 4.705 9.350 ;
      RECT 3.995 9.550 4.195 9.595 ;
      RECT 4.505 9.550 4.705 10.345 ;
      RECT 2.060 10.055 2.260 10.100 ;
      RECT 3.995 10.055 4.195 10.345 ;
      RECT 2.015 10.100 3.995 10.300 ;
      RECT 4.195 10.100 4.240 10.300 ;
      RECT 2.060 10.300 2.260 10.345 ;
      RECT 2.060 12.335 2.260 12.380 ;
      RECT 3.485 12.335 3.685 12.380 ;
      RECT 3.995 12.335 4.195 12.625 ;
      RECT 4.505 12.335 4.705 13.130 ;
      RECT 2.015 12.380 3.995 12.580 ;
      RECT 4.195 12.380 4.240 12.580 ;
      RECT 2.060 12.580 2.260 12.625 ;
      RECT 3.485 12.580 3.685 14.335 ;
      RECT 3.995 13.085 4.195 13.130 ;
      RECT 3.995 13.330 4.195 14.335 ;
      RECT 4.505 13.330 4.705 13.375 ;
  END
END asdec_dec2to4_lp

END LIBRARY
