VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE etile_row
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 20.160 ;
END etile_row

MACRO fpd_ef
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fpd_ef 0 0 ;
  SIZE 32.160 BY 20.160 ;
  SYMMETRY X ;
  SITE etile_row ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.325 7.145 14.025 7.630 ;
        RECT 10.325 7.630 16.410 8.230 ;
        RECT 10.325 8.230 14.025 8.700 ;
        RECT 16.320 8.930 16.800 9.410 ;
        RECT 16.410 7.630 16.710 8.930 ;
        RECT 16.410 9.410 16.710 10.930 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 18.960 32.160 21.360 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 -1.200 32.160 1.200 ;
    END
  END VEE
  PIN VT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.970 32.160 17.470 ;
        RECT 15.230 12.770 15.710 13.250 ;
        RECT 15.270 13.250 15.670 16.970 ;
        RECT 21.085 7.690 21.565 8.170 ;
        RECT 21.125 8.170 21.525 16.970 ;
    END
  END VT
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.000 5.930 12.480 6.370 ;
        RECT 12.090 1.700 12.390 5.930 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.420 1.270 1.020 ;
      RECT 0.780 0.310 1.260 0.420 ;
      RECT 0.800 10.230 1.060 15.970 ;
      RECT 1.060 10.230 14.025 10.630 ;
      RECT 2.975 6.670 4.925 6.910 ;
      RECT 3.025 8.940 4.550 10.230 ;
      RECT 3.600 7.145 4.300 8.700 ;
      RECT 4.550 6.910 4.875 10.230 ;
      RECT 10.275 6.670 14.075 6.910 ;
      RECT 10.325 8.950 14.025 10.230 ;
      RECT 10.900 7.145 11.600 8.700 ;
      RECT 12.040 5.920 12.440 6.670 ;
      RECT 12.750 7.145 13.450 8.700 ;
      RECT 15.230 12.770 15.710 13.250 ;
      RECT 15.320 12.530 15.620 12.770 ;
      RECT 15.320 13.250 15.620 13.490 ;
      RECT 15.830 0.420 16.330 1.020 ;
      RECT 15.840 0.310 16.320 0.420 ;
      RECT 16.320 8.950 23.175 9.390 ;
      RECT 19.425 6.670 23.225 6.910 ;
      RECT 20.050 7.145 20.750 8.700 ;
      RECT 21.085 4.860 21.565 5.340 ;
      RECT 21.125 5.340 21.525 6.670 ;
      RECT 21.900 7.145 22.600 8.700 ;
      RECT 30.590 19.370 31.070 19.850 ;
      RECT 30.700 14.510 30.960 19.370 ;
      RECT 30.890 0.420 31.390 1.020 ;
      RECT 30.900 0.310 31.380 0.420 ;
      RECT 30.990 12.770 31.470 13.250 ;
      RECT 31.080 12.530 31.380 12.770 ;
      RECT 31.080 13.250 31.380 13.490 ;
    LAYER Metal2 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 3.025 7.145 4.875 8.700 ;
      RECT 15.230 12.770 15.710 13.250 ;
      RECT 15.840 0.310 16.320 0.790 ;
      RECT 19.475 7.145 23.175 8.700 ;
      RECT 21.085 4.860 21.565 5.340 ;
      RECT 30.590 19.370 31.070 19.850 ;
      RECT 30.900 0.310 31.380 0.790 ;
      RECT 30.990 12.770 31.470 13.250 ;
    LAYER Metal3 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 3.710 7.690 4.190 8.170 ;
      RECT 3.750 4.900 31.030 5.300 ;
      RECT 3.750 5.300 4.150 7.690 ;
      RECT 15.840 0.310 16.320 0.790 ;
      RECT 21.085 4.860 21.565 4.900 ;
      RECT 21.085 5.300 21.565 5.340 ;
      RECT 30.590 19.370 31.070 19.850 ;
      RECT 30.900 0.310 31.380 0.790 ;
      RECT 30.990 12.770 31.470 13.250 ;
      RECT 31.030 4.900 31.430 12.770 ;
    LAYER Metal4 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 15.840 0.310 16.320 0.790 ;
      RECT 30.590 19.370 31.070 19.850 ;
      RECT 30.900 0.310 31.380 0.790 ;
    LAYER Metal5 ;
      RECT 0.710 0.240 1.330 0.860 ;
      RECT 15.770 0.240 16.390 0.860 ;
      RECT 30.520 19.300 31.140 19.920 ;
      RECT 30.830 0.240 31.450 0.860 ;
  END
END fpd_ef

END LIBRARY
