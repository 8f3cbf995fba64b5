VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdec_dec2to4_cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN asdec_dec2to4_cmos 0 0 ;
  SIZE 5.760 BY 15.120 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.350 0.820 6.210 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.740 1.300 9.590 ;
    END
  END B
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.475 1.790 5.760 1.990 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.475 5.570 5.760 5.770 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.475 9.350 5.760 9.550 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.475 13.130 5.760 13.330 ;
    END
  END D3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 0.000 11.120 5.760 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 0.000 7.340 5.760 7.780 ;
        RECT 0.000 14.900 5.760 15.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.245 0.220 3.505 1.230 ;
      RECT 3.935 0.220 4.195 1.230 ;
      RECT 4.955 0.220 5.215 1.230 ;
      RECT 2.735 0.630 2.995 1.230 ;
      RECT 4.445 0.630 4.705 1.230 ;
      RECT 1.535 0.825 2.735 1.035 ;
      RECT 0.575 1.390 0.865 1.600 ;
      RECT 0.865 1.440 4.450 1.600 ;
      RECT 1.055 1.780 1.345 1.990 ;
      RECT 1.345 1.780 4.960 1.940 ;
      RECT 2.735 2.150 2.995 3.130 ;
      RECT 3.245 2.150 3.505 3.560 ;
      RECT 3.935 2.150 4.195 3.560 ;
      RECT 4.445 2.150 4.705 3.130 ;
      RECT 4.955 2.150 5.215 3.130 ;
      RECT 1.535 2.535 2.735 2.745 ;
      RECT 3.935 4.000 4.195 5.410 ;
      RECT 4.445 4.430 4.705 5.410 ;
      RECT 4.955 4.430 5.215 5.410 ;
      RECT 2.015 5.570 2.305 5.780 ;
      RECT 2.305 5.620 4.960 5.780 ;
      RECT 0.575 5.960 0.865 6.170 ;
      RECT 0.865 5.960 4.450 6.120 ;
      RECT 3.935 6.330 4.195 7.340 ;
      RECT 4.445 6.330 4.705 6.930 ;
      RECT 4.955 6.330 5.215 7.340 ;
      RECT 3.245 7.780 3.505 8.790 ;
      RECT 3.935 7.780 4.195 8.790 ;
      RECT 4.955 7.780 5.215 8.790 ;
      RECT 2.735 8.190 2.995 8.790 ;
      RECT 4.445 8.190 4.705 8.790 ;
      RECT 2.015 8.385 2.735 8.595 ;
      RECT 1.535 8.950 1.825 9.160 ;
      RECT 1.825 9.000 4.450 9.160 ;
      RECT 1.055 9.340 1.345 9.550 ;
      RECT 1.345 9.340 4.960 9.500 ;
      RECT 2.735 9.710 2.995 10.690 ;
      RECT 3.245 9.710 3.505 11.120 ;
      RECT 3.935 9.710 4.195 11.120 ;
      RECT 4.445 9.710 4.705 10.690 ;
      RECT 4.955 9.710 5.215 10.690 ;
      RECT 2.015 10.095 2.735 10.305 ;
      RECT 3.935 11.560 4.195 12.970 ;
      RECT 4.445 11.990 4.705 12.970 ;
      RECT 4.955 11.990 5.215 12.970 ;
      RECT 2.015 13.130 2.305 13.340 ;
      RECT 2.305 13.180 4.960 13.340 ;
      RECT 1.535 13.520 1.825 13.730 ;
      RECT 1.825 13.520 4.450 13.680 ;
      RECT 3.935 13.890 4.195 14.900 ;
      RECT 4.445 13.890 4.705 14.490 ;
      RECT 4.955 13.890 5.215 14.900 ;
    LAYER Metal2 ;
      RECT 1.580 0.785 1.780 13.770 ;
      RECT 4.475 0.785 4.675 1.790 ;
      RECT 4.985 1.745 5.185 1.790 ;
      RECT 4.475 1.990 4.675 2.035 ;
      RECT 4.985 1.990 5.185 2.785 ;
      RECT 4.985 4.775 5.185 5.570 ;
      RECT 4.475 5.525 4.675 5.570 ;
      RECT 2.060 5.530 2.260 13.380 ;
      RECT 4.475 5.770 4.675 6.775 ;
      RECT 4.985 5.770 5.185 5.815 ;
      RECT 4.475 8.345 4.675 9.350 ;
      RECT 4.985 9.305 5.185 9.350 ;
      RECT 4.475 9.550 4.675 9.595 ;
      RECT 4.985 9.550 5.185 10.345 ;
      RECT 4.985 12.335 5.185 13.130 ;
      RECT 4.475 13.085 4.675 13.130 ;
      RECT 4.475 13.330 4.675 14.335 ;
      RECT 4.985 13.330 5.185 13.375 ;
  END
END asdec_dec2to4_cmos

END LIBRARY
