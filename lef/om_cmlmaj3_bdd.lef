# om_cmlmaj3_bdd.lef : written by omvote.lef from build/gds/om_cmlmaj3_bdd.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_cmlmaj3_bdd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN om_cmlmaj3_bdd 0 0 ;
  SIZE 48.480 BY 13.860 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 9.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.620 2.020 14.160 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 9.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.620 1.600 14.160 1.760 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 14.560 2.020 30.040 2.180 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 14.560 1.600 30.040 1.760 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 30.440 2.020 47.120 2.180 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 30.440 1.600 47.120 1.760 ;
    END
  END C_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 16.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.880 2.020 5.580 2.180 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.5870 ;
    PORT
      LAYER Metal1 ;
        RECT 39.690 9.160 40.470 9.320 ;
        RECT 39.530 6.045 39.690 11.865 ;
        RECT 39.465 5.755 39.755 6.045 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.5870 ;
    PORT
      LAYER Metal1 ;
        RECT 37.090 9.160 37.870 9.320 ;
        RECT 37.870 5.565 38.030 11.865 ;
        RECT 37.805 5.275 38.095 5.565 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.700 48.480 14.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 48.480 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.690 3.645 5.850 6.830 ;
      RECT 5.625 3.355 5.915 3.645 ;
      RECT 5.690 3.170 5.850 3.355 ;
      RECT 6.990 3.645 7.150 7.840 ;
      RECT 6.925 3.355 7.215 3.645 ;
      RECT 6.990 3.160 7.150 3.355 ;
      RECT 7.820 4.125 7.980 7.840 ;
      RECT 7.755 3.835 8.045 4.125 ;
      RECT 7.820 3.160 7.980 3.835 ;
      RECT 8.650 3.645 8.810 7.840 ;
      RECT 8.585 3.355 8.875 3.645 ;
      RECT 8.650 3.160 8.810 3.355 ;
      RECT 9.480 4.605 9.640 7.840 ;
      RECT 9.415 4.315 9.705 4.605 ;
      RECT 9.480 3.160 9.640 4.315 ;
      RECT 10.310 3.645 10.470 7.840 ;
      RECT 10.245 3.355 10.535 3.645 ;
      RECT 10.310 3.160 10.470 3.355 ;
      RECT 11.140 4.605 11.300 7.840 ;
      RECT 11.075 4.315 11.365 4.605 ;
      RECT 11.140 3.160 11.300 4.315 ;
      RECT 11.970 3.645 12.130 7.840 ;
      RECT 11.905 3.355 12.195 3.645 ;
      RECT 11.970 3.160 12.130 3.355 ;
      RECT 12.800 4.125 12.960 7.840 ;
      RECT 12.735 3.835 13.025 4.125 ;
      RECT 12.800 3.160 12.960 3.835 ;
      RECT 13.630 3.645 13.790 7.840 ;
      RECT 13.565 3.355 13.855 3.645 ;
      RECT 13.630 3.160 13.790 3.355 ;
      RECT 14.930 4.125 15.090 7.840 ;
      RECT 14.865 3.835 15.155 4.125 ;
      RECT 14.930 3.160 15.090 3.835 ;
      RECT 15.760 5.565 15.920 7.840 ;
      RECT 15.695 5.275 15.985 5.565 ;
      RECT 15.760 3.160 15.920 5.275 ;
      RECT 16.590 4.125 16.750 7.840 ;
      RECT 16.525 3.835 16.815 4.125 ;
      RECT 16.590 3.160 16.750 3.835 ;
      RECT 17.420 5.085 17.580 7.840 ;
      RECT 17.355 4.795 17.645 5.085 ;
      RECT 17.420 3.160 17.580 4.795 ;
      RECT 18.250 4.125 18.410 7.840 ;
      RECT 18.185 3.835 18.475 4.125 ;
      RECT 18.250 3.160 18.410 3.835 ;
      RECT 19.080 5.085 19.240 7.840 ;
      RECT 19.015 4.795 19.305 5.085 ;
      RECT 19.080 3.160 19.240 4.795 ;
      RECT 19.910 4.125 20.070 7.840 ;
      RECT 19.845 3.835 20.135 4.125 ;
      RECT 19.910 3.160 20.070 3.835 ;
      RECT 20.740 5.565 20.900 7.840 ;
      RECT 20.675 5.275 20.965 5.565 ;
      RECT 20.740 3.160 20.900 5.275 ;
      RECT 21.570 4.125 21.730 7.840 ;
      RECT 21.505 3.835 21.795 4.125 ;
      RECT 21.570 3.160 21.730 3.835 ;
      RECT 22.870 4.605 23.030 7.840 ;
      RECT 22.805 4.315 23.095 4.605 ;
      RECT 22.870 3.160 23.030 4.315 ;
      RECT 23.700 6.525 23.860 7.840 ;
      RECT 23.635 6.235 23.925 6.525 ;
      RECT 23.700 3.160 23.860 6.235 ;
      RECT 24.530 4.605 24.690 7.840 ;
      RECT 24.465 4.315 24.755 4.605 ;
      RECT 24.530 3.160 24.690 4.315 ;
      RECT 25.360 6.045 25.520 7.840 ;
      RECT 25.295 5.755 25.585 6.045 ;
      RECT 25.360 3.160 25.520 5.755 ;
      RECT 26.190 4.605 26.350 7.840 ;
      RECT 26.125 4.315 26.415 4.605 ;
      RECT 26.190 3.160 26.350 4.315 ;
      RECT 27.020 6.045 27.180 7.840 ;
      RECT 26.955 5.755 27.245 6.045 ;
      RECT 27.020 3.160 27.180 5.755 ;
      RECT 27.850 4.605 28.010 7.840 ;
      RECT 27.785 4.315 28.075 4.605 ;
      RECT 27.850 3.160 28.010 4.315 ;
      RECT 28.680 6.525 28.840 7.840 ;
      RECT 28.615 6.235 28.905 6.525 ;
      RECT 28.680 3.160 28.840 6.235 ;
      RECT 29.510 4.605 29.670 7.840 ;
      RECT 29.445 4.315 29.735 4.605 ;
      RECT 29.510 3.160 29.670 4.315 ;
      RECT 30.810 5.085 30.970 7.840 ;
      RECT 30.745 4.795 31.035 5.085 ;
      RECT 30.810 3.160 30.970 4.795 ;
      RECT 31.640 5.565 31.800 7.840 ;
      RECT 31.575 5.275 31.865 5.565 ;
      RECT 31.640 3.160 31.800 5.275 ;
      RECT 32.470 5.085 32.630 7.840 ;
      RECT 32.405 4.795 32.695 5.085 ;
      RECT 32.470 3.160 32.630 4.795 ;
      RECT 33.300 6.045 33.460 7.840 ;
      RECT 33.235 5.755 33.525 6.045 ;
      RECT 33.300 3.160 33.460 5.755 ;
      RECT 34.130 5.085 34.290 7.840 ;
      RECT 34.065 4.795 34.355 5.085 ;
      RECT 34.130 3.160 34.290 4.795 ;
      RECT 34.960 6.045 35.120 7.840 ;
      RECT 34.895 5.755 35.185 6.045 ;
      RECT 34.960 3.160 35.120 5.755 ;
      RECT 35.790 5.085 35.950 7.840 ;
      RECT 35.725 4.795 36.015 5.085 ;
      RECT 35.790 3.160 35.950 4.795 ;
      RECT 36.620 5.565 36.780 7.840 ;
      RECT 36.555 5.275 36.845 5.565 ;
      RECT 36.620 3.160 36.780 5.275 ;
      RECT 37.450 5.085 37.610 7.840 ;
      RECT 37.385 4.795 37.675 5.085 ;
      RECT 37.450 3.160 37.610 4.795 ;
      RECT 39.950 6.525 40.110 7.840 ;
      RECT 39.885 6.235 40.175 6.525 ;
      RECT 39.950 3.160 40.110 6.235 ;
      RECT 40.780 6.045 40.940 7.840 ;
      RECT 40.715 5.755 41.005 6.045 ;
      RECT 40.780 3.160 40.940 5.755 ;
      RECT 41.610 6.525 41.770 7.840 ;
      RECT 41.545 6.235 41.835 6.525 ;
      RECT 41.610 3.160 41.770 6.235 ;
      RECT 42.440 5.565 42.600 7.840 ;
      RECT 42.375 5.275 42.665 5.565 ;
      RECT 42.440 3.160 42.600 5.275 ;
      RECT 43.270 6.525 43.430 7.840 ;
      RECT 43.205 6.235 43.495 6.525 ;
      RECT 43.270 3.160 43.430 6.235 ;
      RECT 44.100 5.565 44.260 7.840 ;
      RECT 44.035 5.275 44.325 5.565 ;
      RECT 44.100 3.160 44.260 5.275 ;
      RECT 44.930 6.525 45.090 7.840 ;
      RECT 44.865 6.235 45.155 6.525 ;
      RECT 44.930 3.160 45.090 6.235 ;
      RECT 45.760 6.045 45.920 7.840 ;
      RECT 45.695 5.755 45.985 6.045 ;
      RECT 45.760 3.160 45.920 5.755 ;
      RECT 46.590 6.525 46.750 7.840 ;
      RECT 46.525 6.235 46.815 6.525 ;
      RECT 46.590 3.160 46.750 6.235 ;
      RECT 38.700 10.645 38.860 11.140 ;
      RECT 38.635 10.355 38.925 10.645 ;
      RECT 1.240 12.165 37.320 13.700 ;
      RECT 1.380 11.495 37.180 12.165 ;
      RECT 38.700 11.605 38.860 13.700 ;
      RECT 40.240 12.165 47.240 13.700 ;
      RECT 40.420 11.495 47.060 12.165 ;
      RECT 1.245 10.355 1.535 10.645 ;
      RECT 1.310 0.770 1.470 10.355 ;
      RECT 0.700 0.640 47.780 0.770 ;
      RECT 0.500 0.160 47.980 0.640 ;
    LAYER Metal2 ;
      RECT 5.625 3.355 5.915 3.380 ;
      RECT 6.925 3.355 7.215 3.380 ;
      RECT 8.585 3.355 8.875 3.380 ;
      RECT 10.245 3.355 10.535 3.380 ;
      RECT 11.905 3.355 12.195 3.380 ;
      RECT 5.625 3.620 5.915 3.645 ;
      RECT 6.925 3.620 7.215 3.645 ;
      RECT 8.585 3.620 8.875 3.645 ;
      RECT 10.245 3.620 10.535 3.645 ;
      RECT 11.905 3.620 12.195 3.645 ;
      RECT 5.625 3.380 13.565 3.620 ;
      RECT 13.565 3.355 13.855 3.645 ;
      RECT 7.755 3.835 8.045 3.860 ;
      RECT 12.735 3.835 13.025 3.860 ;
      RECT 14.865 3.835 15.155 3.860 ;
      RECT 16.525 3.835 16.815 3.860 ;
      RECT 18.185 3.835 18.475 3.860 ;
      RECT 19.845 3.835 20.135 3.860 ;
      RECT 7.755 4.100 8.045 4.125 ;
      RECT 12.735 4.100 13.025 4.125 ;
      RECT 14.865 4.100 15.155 4.125 ;
      RECT 16.525 4.100 16.815 4.125 ;
      RECT 18.185 4.100 18.475 4.125 ;
      RECT 19.845 4.100 20.135 4.125 ;
      RECT 7.755 3.860 21.505 4.100 ;
      RECT 21.505 3.835 21.795 4.125 ;
      RECT 9.415 4.315 9.705 4.340 ;
      RECT 11.075 4.315 11.365 4.340 ;
      RECT 22.805 4.315 23.095 4.340 ;
      RECT 24.465 4.315 24.755 4.340 ;
      RECT 26.125 4.315 26.415 4.340 ;
      RECT 27.785 4.315 28.075 4.340 ;
      RECT 9.415 4.580 9.705 4.605 ;
      RECT 11.075 4.580 11.365 4.605 ;
      RECT 22.805 4.580 23.095 4.605 ;
      RECT 24.465 4.580 24.755 4.605 ;
      RECT 26.125 4.580 26.415 4.605 ;
      RECT 27.785 4.580 28.075 4.605 ;
      RECT 9.415 4.340 29.445 4.580 ;
      RECT 29.445 4.315 29.735 4.605 ;
      RECT 17.355 4.795 17.645 4.820 ;
      RECT 19.015 4.795 19.305 4.820 ;
      RECT 30.745 4.795 31.035 4.820 ;
      RECT 32.405 4.795 32.695 4.820 ;
      RECT 34.065 4.795 34.355 4.820 ;
      RECT 35.725 4.795 36.015 4.820 ;
      RECT 17.355 5.060 17.645 5.085 ;
      RECT 19.015 5.060 19.305 5.085 ;
      RECT 30.745 5.060 31.035 5.085 ;
      RECT 32.405 5.060 32.695 5.085 ;
      RECT 34.065 5.060 34.355 5.085 ;
      RECT 35.725 5.060 36.015 5.085 ;
      RECT 17.355 4.820 37.385 5.060 ;
      RECT 37.385 4.795 37.675 5.085 ;
      RECT 15.695 5.275 15.985 5.300 ;
      RECT 20.675 5.275 20.965 5.300 ;
      RECT 31.575 5.275 31.865 5.300 ;
      RECT 36.555 5.275 36.845 5.300 ;
      RECT 37.805 5.275 38.095 5.300 ;
      RECT 42.375 5.275 42.665 5.300 ;
      RECT 15.695 5.540 15.985 5.565 ;
      RECT 20.675 5.540 20.965 5.565 ;
      RECT 31.575 5.540 31.865 5.565 ;
      RECT 36.555 5.540 36.845 5.565 ;
      RECT 37.805 5.540 38.095 5.565 ;
      RECT 42.375 5.540 42.665 5.565 ;
      RECT 15.695 5.300 44.035 5.540 ;
      RECT 44.325 5.300 45.985 5.540 ;
      RECT 44.035 5.275 44.325 5.565 ;
      RECT 25.295 5.755 25.585 5.780 ;
      RECT 26.955 5.755 27.245 5.780 ;
      RECT 33.235 5.755 33.525 5.780 ;
      RECT 34.895 5.755 35.185 5.780 ;
      RECT 39.465 5.755 39.755 5.780 ;
      RECT 40.715 5.755 41.005 5.780 ;
      RECT 25.295 6.020 25.585 6.045 ;
      RECT 26.955 6.020 27.245 6.045 ;
      RECT 33.235 6.020 33.525 6.045 ;
      RECT 34.895 6.020 35.185 6.045 ;
      RECT 39.465 6.020 39.755 6.045 ;
      RECT 40.715 6.020 41.005 6.045 ;
      RECT 15.695 5.780 45.695 6.020 ;
      RECT 45.695 5.755 45.985 6.045 ;
      RECT 23.635 6.235 23.925 6.260 ;
      RECT 28.615 6.235 28.905 6.260 ;
      RECT 39.885 6.235 40.175 6.260 ;
      RECT 41.545 6.235 41.835 6.260 ;
      RECT 43.205 6.235 43.495 6.260 ;
      RECT 44.865 6.235 45.155 6.260 ;
      RECT 23.635 6.500 23.925 6.525 ;
      RECT 28.615 6.500 28.905 6.525 ;
      RECT 39.885 6.500 40.175 6.525 ;
      RECT 41.545 6.500 41.835 6.525 ;
      RECT 43.205 6.500 43.495 6.525 ;
      RECT 44.865 6.500 45.155 6.525 ;
      RECT 23.635 6.260 46.525 6.500 ;
      RECT 46.525 6.235 46.815 6.525 ;
      RECT 1.245 10.355 1.535 10.380 ;
      RECT 1.245 10.620 1.535 10.645 ;
      RECT 1.245 10.380 38.635 10.620 ;
      RECT 38.925 10.380 39.900 10.620 ;
      RECT 38.635 10.355 38.925 10.645 ;
  END
END om_cmlmaj3_bdd

END LIBRARY
