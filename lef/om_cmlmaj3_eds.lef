# om_cmlmaj3_eds.lef : written by omvote.lef from build/gds/om_cmlmaj3_eds.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_cmlmaj3_eds
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN om_cmlmaj3_eds 0 0 ;
  SIZE 64.320 BY 13.860 ;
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
    ANTENNAGATEAREA 36.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 30.440 2.020 63.000 2.180 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 36.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 30.440 1.600 63.000 1.760 ;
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
    ANTENNADIFFAREA 15.3870 ;
    PORT
      LAYER Metal1 ;
        RECT 47.630 9.160 48.410 9.320 ;
        RECT 47.470 5.085 47.630 11.865 ;
        RECT 47.405 4.795 47.695 5.085 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 15.3870 ;
    PORT
      LAYER Metal1 ;
        RECT 45.030 9.160 45.810 9.320 ;
        RECT 45.810 4.605 45.970 11.865 ;
        RECT 45.745 4.315 46.035 4.605 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 12.165 45.260 13.700 ;
        RECT 1.090 11.495 45.170 12.165 ;
        RECT 46.640 11.605 46.800 13.700 ;
        RECT 0.000 13.700 64.320 14.020 ;
        RECT 48.180 12.165 63.320 13.700 ;
        RECT 48.290 11.495 63.210 12.165 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 10.355 1.535 10.645 ;
        RECT 1.310 0.770 1.470 10.355 ;
        RECT 0.630 0.640 63.690 0.770 ;
        RECT 0.500 0.160 63.820 0.640 ;
        RECT 0.000 -0.160 64.320 0.160 ;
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
      RECT 9.480 5.565 9.640 7.840 ;
      RECT 9.415 5.275 9.705 5.565 ;
      RECT 9.480 3.160 9.640 5.275 ;
      RECT 10.310 3.645 10.470 7.840 ;
      RECT 10.245 3.355 10.535 3.645 ;
      RECT 10.310 3.160 10.470 3.355 ;
      RECT 11.140 5.565 11.300 7.840 ;
      RECT 11.075 5.275 11.365 5.565 ;
      RECT 11.140 3.160 11.300 5.275 ;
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
      RECT 15.760 6.045 15.920 7.840 ;
      RECT 15.695 5.755 15.985 6.045 ;
      RECT 15.760 3.160 15.920 5.755 ;
      RECT 16.590 4.125 16.750 7.840 ;
      RECT 16.525 3.835 16.815 4.125 ;
      RECT 16.590 3.160 16.750 3.835 ;
      RECT 17.420 6.525 17.580 7.840 ;
      RECT 17.355 6.235 17.645 6.525 ;
      RECT 17.420 3.160 17.580 6.235 ;
      RECT 18.250 4.125 18.410 7.840 ;
      RECT 18.185 3.835 18.475 4.125 ;
      RECT 18.250 3.160 18.410 3.835 ;
      RECT 19.080 6.525 19.240 7.840 ;
      RECT 19.015 6.235 19.305 6.525 ;
      RECT 19.080 3.160 19.240 6.235 ;
      RECT 19.910 4.125 20.070 7.840 ;
      RECT 19.845 3.835 20.135 4.125 ;
      RECT 19.910 3.160 20.070 3.835 ;
      RECT 20.740 6.045 20.900 7.840 ;
      RECT 20.675 5.755 20.965 6.045 ;
      RECT 20.740 3.160 20.900 5.755 ;
      RECT 21.570 4.125 21.730 7.840 ;
      RECT 21.505 3.835 21.795 4.125 ;
      RECT 21.570 3.160 21.730 3.835 ;
      RECT 22.870 5.565 23.030 7.840 ;
      RECT 22.805 5.275 23.095 5.565 ;
      RECT 22.870 3.160 23.030 5.275 ;
      RECT 23.700 7.005 23.860 7.840 ;
      RECT 23.635 6.715 23.925 7.005 ;
      RECT 23.700 3.160 23.860 6.715 ;
      RECT 24.530 5.565 24.690 7.840 ;
      RECT 24.465 5.275 24.755 5.565 ;
      RECT 24.530 3.160 24.690 5.275 ;
      RECT 25.360 7.485 25.520 7.840 ;
      RECT 25.295 7.195 25.585 7.485 ;
      RECT 25.360 3.160 25.520 7.195 ;
      RECT 26.190 5.565 26.350 7.840 ;
      RECT 26.125 5.275 26.415 5.565 ;
      RECT 26.190 3.160 26.350 5.275 ;
      RECT 27.020 7.485 27.180 7.840 ;
      RECT 26.955 7.195 27.245 7.485 ;
      RECT 27.020 3.160 27.180 7.195 ;
      RECT 27.850 5.565 28.010 7.840 ;
      RECT 27.785 5.275 28.075 5.565 ;
      RECT 27.850 3.160 28.010 5.275 ;
      RECT 28.680 7.005 28.840 7.840 ;
      RECT 28.615 6.715 28.905 7.005 ;
      RECT 28.680 3.160 28.840 6.715 ;
      RECT 29.510 5.565 29.670 7.840 ;
      RECT 29.445 5.275 29.735 5.565 ;
      RECT 29.510 3.160 29.670 5.275 ;
      RECT 30.810 6.045 30.970 7.840 ;
      RECT 30.745 5.755 31.035 6.045 ;
      RECT 30.810 3.160 30.970 5.755 ;
      RECT 31.640 4.605 31.800 7.840 ;
      RECT 31.575 4.315 31.865 4.605 ;
      RECT 31.640 3.160 31.800 4.315 ;
      RECT 32.470 6.045 32.630 7.840 ;
      RECT 32.405 5.755 32.695 6.045 ;
      RECT 32.470 3.160 32.630 5.755 ;
      RECT 33.300 4.605 33.460 7.840 ;
      RECT 33.235 4.315 33.525 4.605 ;
      RECT 33.300 3.160 33.460 4.315 ;
      RECT 34.130 6.045 34.290 7.840 ;
      RECT 34.065 5.755 34.355 6.045 ;
      RECT 34.130 3.160 34.290 5.755 ;
      RECT 34.960 4.605 35.120 7.840 ;
      RECT 34.895 4.315 35.185 4.605 ;
      RECT 34.960 3.160 35.120 4.315 ;
      RECT 35.790 6.045 35.950 7.840 ;
      RECT 35.725 5.755 36.015 6.045 ;
      RECT 35.790 3.160 35.950 5.755 ;
      RECT 36.620 4.605 36.780 7.840 ;
      RECT 36.555 4.315 36.845 4.605 ;
      RECT 36.620 3.160 36.780 4.315 ;
      RECT 37.450 6.045 37.610 7.840 ;
      RECT 37.385 5.755 37.675 6.045 ;
      RECT 37.450 3.160 37.610 5.755 ;
      RECT 38.750 6.525 38.910 7.840 ;
      RECT 38.685 6.235 38.975 6.525 ;
      RECT 38.750 3.160 38.910 6.235 ;
      RECT 39.580 4.605 39.740 7.840 ;
      RECT 39.515 4.315 39.805 4.605 ;
      RECT 39.580 3.160 39.740 4.315 ;
      RECT 40.410 6.525 40.570 7.840 ;
      RECT 40.345 6.235 40.635 6.525 ;
      RECT 40.410 3.160 40.570 6.235 ;
      RECT 41.240 5.085 41.400 7.840 ;
      RECT 41.175 4.795 41.465 5.085 ;
      RECT 41.240 3.160 41.400 4.795 ;
      RECT 42.070 6.525 42.230 7.840 ;
      RECT 42.005 6.235 42.295 6.525 ;
      RECT 42.070 3.160 42.230 6.235 ;
      RECT 42.900 5.085 43.060 7.840 ;
      RECT 42.835 4.795 43.125 5.085 ;
      RECT 42.900 3.160 43.060 4.795 ;
      RECT 43.730 6.525 43.890 7.840 ;
      RECT 43.665 6.235 43.955 6.525 ;
      RECT 43.730 3.160 43.890 6.235 ;
      RECT 44.560 4.605 44.720 7.840 ;
      RECT 44.495 4.315 44.785 4.605 ;
      RECT 44.560 3.160 44.720 4.315 ;
      RECT 45.390 6.525 45.550 7.840 ;
      RECT 45.325 6.235 45.615 6.525 ;
      RECT 45.390 3.160 45.550 6.235 ;
      RECT 47.890 7.005 48.050 7.840 ;
      RECT 47.825 6.715 48.115 7.005 ;
      RECT 47.890 3.160 48.050 6.715 ;
      RECT 48.720 5.085 48.880 7.840 ;
      RECT 48.655 4.795 48.945 5.085 ;
      RECT 48.720 3.160 48.880 4.795 ;
      RECT 49.550 7.005 49.710 7.840 ;
      RECT 49.485 6.715 49.775 7.005 ;
      RECT 49.550 3.160 49.710 6.715 ;
      RECT 50.380 4.605 50.540 7.840 ;
      RECT 50.315 4.315 50.605 4.605 ;
      RECT 50.380 3.160 50.540 4.315 ;
      RECT 51.210 7.005 51.370 7.840 ;
      RECT 51.145 6.715 51.435 7.005 ;
      RECT 51.210 3.160 51.370 6.715 ;
      RECT 52.040 4.605 52.200 7.840 ;
      RECT 51.975 4.315 52.265 4.605 ;
      RECT 52.040 3.160 52.200 4.315 ;
      RECT 52.870 7.005 53.030 7.840 ;
      RECT 52.805 6.715 53.095 7.005 ;
      RECT 52.870 3.160 53.030 6.715 ;
      RECT 53.700 5.085 53.860 7.840 ;
      RECT 53.635 4.795 53.925 5.085 ;
      RECT 53.700 3.160 53.860 4.795 ;
      RECT 54.530 7.005 54.690 7.840 ;
      RECT 54.465 6.715 54.755 7.005 ;
      RECT 54.530 3.160 54.690 6.715 ;
      RECT 55.830 7.485 55.990 7.840 ;
      RECT 55.765 7.195 56.055 7.485 ;
      RECT 55.830 3.160 55.990 7.195 ;
      RECT 56.660 5.085 56.820 7.840 ;
      RECT 56.595 4.795 56.885 5.085 ;
      RECT 56.660 3.160 56.820 4.795 ;
      RECT 57.490 7.485 57.650 7.840 ;
      RECT 57.425 7.195 57.715 7.485 ;
      RECT 57.490 3.160 57.650 7.195 ;
      RECT 58.320 5.085 58.480 7.840 ;
      RECT 58.255 4.795 58.545 5.085 ;
      RECT 58.320 3.160 58.480 4.795 ;
      RECT 59.150 7.485 59.310 7.840 ;
      RECT 59.085 7.195 59.375 7.485 ;
      RECT 59.150 3.160 59.310 7.195 ;
      RECT 59.980 5.085 60.140 7.840 ;
      RECT 59.915 4.795 60.205 5.085 ;
      RECT 59.980 3.160 60.140 4.795 ;
      RECT 60.810 7.485 60.970 7.840 ;
      RECT 60.745 7.195 61.035 7.485 ;
      RECT 60.810 3.160 60.970 7.195 ;
      RECT 61.640 5.085 61.800 7.840 ;
      RECT 61.575 4.795 61.865 5.085 ;
      RECT 61.640 3.160 61.800 4.795 ;
      RECT 62.470 7.485 62.630 7.840 ;
      RECT 62.405 7.195 62.695 7.485 ;
      RECT 62.470 3.160 62.630 7.195 ;
      RECT 46.640 10.645 46.800 11.140 ;
      RECT 46.575 10.355 46.865 10.645 ;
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
      RECT 31.575 4.315 31.865 4.340 ;
      RECT 33.235 4.315 33.525 4.340 ;
      RECT 34.895 4.315 35.185 4.340 ;
      RECT 36.555 4.315 36.845 4.340 ;
      RECT 39.515 4.315 39.805 4.340 ;
      RECT 44.495 4.315 44.785 4.340 ;
      RECT 45.745 4.315 46.035 4.340 ;
      RECT 50.315 4.315 50.605 4.340 ;
      RECT 31.575 4.580 31.865 4.605 ;
      RECT 33.235 4.580 33.525 4.605 ;
      RECT 34.895 4.580 35.185 4.605 ;
      RECT 36.555 4.580 36.845 4.605 ;
      RECT 39.515 4.580 39.805 4.605 ;
      RECT 44.495 4.580 44.785 4.605 ;
      RECT 45.745 4.580 46.035 4.605 ;
      RECT 50.315 4.580 50.605 4.605 ;
      RECT 31.575 4.340 51.975 4.580 ;
      RECT 51.975 4.315 52.265 4.605 ;
      RECT 41.175 4.795 41.465 4.820 ;
      RECT 42.835 4.795 43.125 4.820 ;
      RECT 47.405 4.795 47.695 4.820 ;
      RECT 48.655 4.795 48.945 4.820 ;
      RECT 53.635 4.795 53.925 4.820 ;
      RECT 56.595 4.795 56.885 4.820 ;
      RECT 58.255 4.795 58.545 4.820 ;
      RECT 59.915 4.795 60.205 4.820 ;
      RECT 41.175 5.060 41.465 5.085 ;
      RECT 42.835 5.060 43.125 5.085 ;
      RECT 47.405 5.060 47.695 5.085 ;
      RECT 48.655 5.060 48.945 5.085 ;
      RECT 53.635 5.060 53.925 5.085 ;
      RECT 56.595 5.060 56.885 5.085 ;
      RECT 58.255 5.060 58.545 5.085 ;
      RECT 59.915 5.060 60.205 5.085 ;
      RECT 41.175 4.820 61.575 5.060 ;
      RECT 61.575 4.795 61.865 5.085 ;
      RECT 9.415 5.275 9.705 5.300 ;
      RECT 11.075 5.275 11.365 5.300 ;
      RECT 22.805 5.275 23.095 5.300 ;
      RECT 24.465 5.275 24.755 5.300 ;
      RECT 26.125 5.275 26.415 5.300 ;
      RECT 27.785 5.275 28.075 5.300 ;
      RECT 9.415 5.540 9.705 5.565 ;
      RECT 11.075 5.540 11.365 5.565 ;
      RECT 22.805 5.540 23.095 5.565 ;
      RECT 24.465 5.540 24.755 5.565 ;
      RECT 26.125 5.540 26.415 5.565 ;
      RECT 27.785 5.540 28.075 5.565 ;
      RECT 9.415 5.300 29.445 5.540 ;
      RECT 29.445 5.275 29.735 5.565 ;
      RECT 15.695 5.755 15.985 5.780 ;
      RECT 20.675 5.755 20.965 5.780 ;
      RECT 30.745 5.755 31.035 5.780 ;
      RECT 32.405 5.755 32.695 5.780 ;
      RECT 34.065 5.755 34.355 5.780 ;
      RECT 35.725 5.755 36.015 5.780 ;
      RECT 15.695 6.020 15.985 6.045 ;
      RECT 20.675 6.020 20.965 6.045 ;
      RECT 30.745 6.020 31.035 6.045 ;
      RECT 32.405 6.020 32.695 6.045 ;
      RECT 34.065 6.020 34.355 6.045 ;
      RECT 35.725 6.020 36.015 6.045 ;
      RECT 15.695 5.780 37.385 6.020 ;
      RECT 37.385 5.755 37.675 6.045 ;
      RECT 17.355 6.235 17.645 6.260 ;
      RECT 19.015 6.235 19.305 6.260 ;
      RECT 38.685 6.235 38.975 6.260 ;
      RECT 40.345 6.235 40.635 6.260 ;
      RECT 42.005 6.235 42.295 6.260 ;
      RECT 43.665 6.235 43.955 6.260 ;
      RECT 17.355 6.500 17.645 6.525 ;
      RECT 19.015 6.500 19.305 6.525 ;
      RECT 38.685 6.500 38.975 6.525 ;
      RECT 40.345 6.500 40.635 6.525 ;
      RECT 42.005 6.500 42.295 6.525 ;
      RECT 43.665 6.500 43.955 6.525 ;
      RECT 17.355 6.260 45.325 6.500 ;
      RECT 45.325 6.235 45.615 6.525 ;
      RECT 23.635 6.715 23.925 6.740 ;
      RECT 28.615 6.715 28.905 6.740 ;
      RECT 47.825 6.715 48.115 6.740 ;
      RECT 49.485 6.715 49.775 6.740 ;
      RECT 51.145 6.715 51.435 6.740 ;
      RECT 52.805 6.715 53.095 6.740 ;
      RECT 23.635 6.980 23.925 7.005 ;
      RECT 28.615 6.980 28.905 7.005 ;
      RECT 47.825 6.980 48.115 7.005 ;
      RECT 49.485 6.980 49.775 7.005 ;
      RECT 51.145 6.980 51.435 7.005 ;
      RECT 52.805 6.980 53.095 7.005 ;
      RECT 23.635 6.740 54.465 6.980 ;
      RECT 54.465 6.715 54.755 7.005 ;
      RECT 25.295 7.195 25.585 7.220 ;
      RECT 26.955 7.195 27.245 7.220 ;
      RECT 55.765 7.195 56.055 7.220 ;
      RECT 57.425 7.195 57.715 7.220 ;
      RECT 59.085 7.195 59.375 7.220 ;
      RECT 60.745 7.195 61.035 7.220 ;
      RECT 25.295 7.460 25.585 7.485 ;
      RECT 26.955 7.460 27.245 7.485 ;
      RECT 55.765 7.460 56.055 7.485 ;
      RECT 57.425 7.460 57.715 7.485 ;
      RECT 59.085 7.460 59.375 7.485 ;
      RECT 60.745 7.460 61.035 7.485 ;
      RECT 25.295 7.220 62.405 7.460 ;
      RECT 62.405 7.195 62.695 7.485 ;
      RECT 1.245 10.355 1.535 10.380 ;
      RECT 1.245 10.620 1.535 10.645 ;
      RECT 1.245 10.380 46.575 10.620 ;
      RECT 46.865 10.380 47.840 10.620 ;
      RECT 46.575 10.355 46.865 10.645 ;
  END
END om_cmlmaj3_eds

END LIBRARY
