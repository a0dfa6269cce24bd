VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE etile_row
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 20.160 ;
END etile_row

MACRO rpd_ef
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rpd_ef 0 0 ;
  SIZE 10.080 BY 20.160 ;
  SYMMETRY X ;
  SITE etile_row ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.025 7.145 6.725 8.700 ;
        RECT 3.840 13.270 4.320 13.750 ;
        RECT 3.930 8.700 4.230 13.270 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 18.960 10.080 21.360 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 -1.200 10.080 1.200 ;
    END
  END VEE
  PIN VT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.970 10.080 17.470 ;
        RECT 8.540 13.270 9.020 13.750 ;
        RECT 8.580 13.750 8.980 16.970 ;
    END
  END VT
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.800 5.930 5.280 6.370 ;
        RECT 4.890 1.700 5.190 5.930 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.420 1.270 1.020 ;
      RECT 0.780 0.310 1.260 0.420 ;
      RECT 2.975 6.670 6.775 6.910 ;
      RECT 3.025 8.950 6.725 9.390 ;
      RECT 3.025 9.390 3.505 19.850 ;
      RECT 3.600 7.145 4.300 8.700 ;
      RECT 3.840 13.270 4.320 13.750 ;
      RECT 3.930 12.530 4.230 13.270 ;
      RECT 3.930 13.750 4.230 14.490 ;
      RECT 4.840 5.920 5.240 6.670 ;
      RECT 5.450 7.145 6.150 8.700 ;
      RECT 8.540 13.270 9.020 13.750 ;
      RECT 8.630 12.530 8.930 13.270 ;
      RECT 8.630 13.750 8.930 14.490 ;
      RECT 8.810 0.420 9.310 1.020 ;
      RECT 8.820 0.310 9.300 0.420 ;
    LAYER Metal2 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 3.025 19.370 3.505 19.850 ;
      RECT 8.540 13.270 9.020 13.750 ;
      RECT 8.820 0.310 9.300 0.790 ;
    LAYER Metal3 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 3.025 19.370 3.505 19.850 ;
      RECT 8.820 0.310 9.300 0.790 ;
    LAYER Metal4 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 3.025 19.370 3.505 19.850 ;
      RECT 8.820 0.310 9.300 0.790 ;
    LAYER Metal5 ;
      RECT 0.710 0.240 1.330 0.860 ;
      RECT 2.955 19.300 3.575 19.920 ;
      RECT 8.750 0.240 9.370 0.860 ;
  END
END rpd_ef

END LIBRARY
