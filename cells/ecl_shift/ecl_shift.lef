VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE etile_row
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 20.160 ;
END etile_row

MACRO ecl_shift
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_shift 0 0 ;
  SIZE 19.200 BY 20.160 ;
  SYMMETRY X ;
  SITE etile_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.190 2.760 6.670 2.850 ;
        RECT 6.190 2.850 6.670 3.240 ;
        RECT 6.670 2.850 8.730 3.150 ;
        RECT 8.730 1.700 9.030 3.150 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.170 1.700 10.470 2.850 ;
        RECT 10.170 2.850 12.530 3.150 ;
        RECT 12.530 2.760 13.010 3.240 ;
    END
  END AN
  PIN VB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.810 19.200 18.310 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 18.960 19.200 21.360 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 -1.200 19.200 1.200 ;
    END
  END VEE
  PIN VT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.970 19.200 17.470 ;
    END
  END VT
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.640 8.695 9.120 9.175 ;
        RECT 8.730 7.735 9.030 8.695 ;
        RECT 8.730 9.175 9.030 10.135 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.080 8.695 10.560 9.175 ;
        RECT 10.170 7.735 10.470 8.695 ;
        RECT 10.170 9.175 10.470 10.135 ;
    END
  END YN
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.420 0.780 1.020 ;
      RECT 0.780 0.300 1.780 2.220 ;
      RECT 0.820 4.080 1.060 4.380 ;
      RECT 1.060 3.990 1.540 4.470 ;
      RECT 1.540 4.080 1.780 4.380 ;
      RECT 4.975 3.770 6.925 4.010 ;
      RECT 4.975 14.210 6.925 14.450 ;
      RECT 5.025 4.010 5.350 6.040 ;
      RECT 5.025 6.040 6.875 6.280 ;
      RECT 5.025 11.940 6.875 12.180 ;
      RECT 5.600 4.245 6.300 5.800 ;
      RECT 5.600 12.420 6.300 13.975 ;
      RECT 5.710 17.820 6.190 18.300 ;
      RECT 5.750 14.450 6.150 17.820 ;
      RECT 6.190 2.760 6.670 3.240 ;
      RECT 6.190 11.350 6.670 11.940 ;
      RECT 6.230 3.240 6.630 3.770 ;
      RECT 12.275 3.770 14.225 4.010 ;
      RECT 12.275 14.210 14.225 14.450 ;
      RECT 12.325 6.040 14.175 6.280 ;
      RECT 12.325 11.940 14.175 12.180 ;
      RECT 12.530 2.760 13.010 3.240 ;
      RECT 12.530 11.350 13.010 11.940 ;
      RECT 12.570 3.240 12.970 3.770 ;
      RECT 12.900 4.245 13.600 5.800 ;
      RECT 12.900 12.420 13.600 13.975 ;
      RECT 13.010 17.820 13.490 18.300 ;
      RECT 13.050 14.450 13.450 17.820 ;
      RECT 13.850 4.010 14.175 6.040 ;
      RECT 17.420 0.300 18.420 2.220 ;
      RECT 17.420 4.080 17.660 4.380 ;
      RECT 17.660 3.990 18.140 4.470 ;
      RECT 18.140 4.080 18.380 4.380 ;
      RECT 18.420 0.420 18.430 1.020 ;
    LAYER Metal2 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 1.060 3.990 1.540 4.470 ;
      RECT 1.150 4.470 1.450 13.050 ;
      RECT 1.150 13.050 5.025 13.350 ;
      RECT 5.025 4.245 6.875 5.800 ;
      RECT 5.025 12.420 6.875 13.975 ;
      RECT 5.710 17.820 6.190 18.300 ;
      RECT 6.190 8.695 6.670 9.175 ;
      RECT 6.190 11.350 6.670 11.830 ;
      RECT 6.280 5.800 6.580 8.695 ;
      RECT 6.280 9.175 6.580 11.350 ;
      RECT 12.325 4.245 14.175 5.800 ;
      RECT 12.325 12.420 14.175 13.050 ;
      RECT 12.325 13.050 14.175 13.975 ;
      RECT 12.530 8.695 13.010 9.175 ;
      RECT 12.530 11.350 13.010 11.830 ;
      RECT 12.620 5.800 12.920 8.695 ;
      RECT 12.620 9.175 12.920 11.350 ;
      RECT 13.010 17.820 13.490 18.300 ;
      RECT 14.175 13.050 18.050 13.350 ;
      RECT 17.660 3.990 18.140 4.470 ;
      RECT 17.750 4.470 18.050 13.050 ;
      RECT 17.940 0.310 18.420 0.790 ;
    LAYER Metal3 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 6.190 8.695 6.670 8.735 ;
      RECT 6.190 8.735 8.640 9.135 ;
      RECT 6.190 9.135 6.670 9.175 ;
      RECT 8.640 8.695 9.120 9.175 ;
      RECT 10.080 8.695 10.560 8.735 ;
      RECT 10.080 8.735 12.530 9.135 ;
      RECT 10.080 9.135 10.560 9.175 ;
      RECT 12.530 8.695 13.010 9.175 ;
      RECT 17.940 0.310 18.420 0.790 ;
    LAYER Metal4 ;
      RECT 0.780 0.310 1.260 0.790 ;
      RECT 17.940 0.310 18.420 0.790 ;
    LAYER Metal5 ;
      RECT 0.710 0.240 1.330 0.860 ;
      RECT 17.870 0.240 18.490 0.860 ;
  END
END ecl_shift

END LIBRARY
