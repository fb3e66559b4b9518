# om_cmlmaj3_eds.lef : written by omvote.lef from build/gds/om_cmlmaj3_eds.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_cmlmaj3_eds
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN om_cmlmaj3_eds 0 0 ;
  SIZE 62.880 BY 13.020 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 9.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.880 2.020 13.420 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 9.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.880 1.600 13.420 1.760 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 13.820 2.020 29.300 2.180 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 13.820 1.600 29.300 1.760 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 36.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 29.700 2.020 62.260 2.180 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 36.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 29.700 1.600 62.260 1.760 ;
    END
  END C_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 16.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.140 2.020 4.840 2.180 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 15.3870 ;
    PORT
      LAYER Metal1 ;
        RECT 46.890 8.740 47.670 8.900 ;
        RECT 46.730 5.085 46.890 9.805 ;
        RECT 46.665 4.795 46.955 5.085 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 15.3870 ;
    PORT
      LAYER Metal1 ;
        RECT 44.290 8.740 45.070 8.900 ;
        RECT 45.070 4.605 45.230 9.805 ;
        RECT 45.005 4.315 45.295 4.605 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 11.650 61.780 11.720 ;
        RECT 0.000 10.850 62.880 11.650 ;
        RECT 1.100 10.780 61.780 10.850 ;
        RECT 45.900 9.545 46.060 10.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 8.355 0.795 8.645 ;
        RECT 0.570 1.350 0.730 8.355 ;
        RECT 0.000 0.550 62.880 1.350 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.950 3.645 5.110 6.830 ;
      RECT 4.885 3.355 5.175 3.645 ;
      RECT 4.950 3.170 5.110 3.355 ;
      RECT 6.250 3.645 6.410 7.840 ;
      RECT 6.185 3.355 6.475 3.645 ;
      RECT 6.250 3.160 6.410 3.355 ;
      RECT 7.080 4.125 7.240 7.840 ;
      RECT 7.015 3.835 7.305 4.125 ;
      RECT 7.080 3.160 7.240 3.835 ;
      RECT 7.910 3.645 8.070 7.840 ;
      RECT 7.845 3.355 8.135 3.645 ;
      RECT 7.910 3.160 8.070 3.355 ;
      RECT 8.740 5.565 8.900 7.840 ;
      RECT 8.675 5.275 8.965 5.565 ;
      RECT 8.740 3.160 8.900 5.275 ;
      RECT 9.570 3.645 9.730 7.840 ;
      RECT 9.505 3.355 9.795 3.645 ;
      RECT 9.570 3.160 9.730 3.355 ;
      RECT 10.400 5.565 10.560 7.840 ;
      RECT 10.335 5.275 10.625 5.565 ;
      RECT 10.400 3.160 10.560 5.275 ;
      RECT 11.230 3.645 11.390 7.840 ;
      RECT 11.165 3.355 11.455 3.645 ;
      RECT 11.230 3.160 11.390 3.355 ;
      RECT 12.060 4.125 12.220 7.840 ;
      RECT 11.995 3.835 12.285 4.125 ;
      RECT 12.060 3.160 12.220 3.835 ;
      RECT 12.890 3.645 13.050 7.840 ;
      RECT 12.825 3.355 13.115 3.645 ;
      RECT 12.890 3.160 13.050 3.355 ;
      RECT 14.190 4.125 14.350 7.840 ;
      RECT 14.125 3.835 14.415 4.125 ;
      RECT 14.190 3.160 14.350 3.835 ;
      RECT 15.020 6.045 15.180 7.840 ;
      RECT 14.955 5.755 15.245 6.045 ;
      RECT 15.020 3.160 15.180 5.755 ;
      RECT 15.850 4.125 16.010 7.840 ;
      RECT 15.785 3.835 16.075 4.125 ;
      RECT 15.850 3.160 16.010 3.835 ;
      RECT 16.680 6.525 16.840 7.840 ;
      RECT 16.615 6.235 16.905 6.525 ;
      RECT 16.680 3.160 16.840 6.235 ;
      RECT 17.510 4.125 17.670 7.840 ;
      RECT 17.445 3.835 17.735 4.125 ;
      RECT 17.510 3.160 17.670 3.835 ;
      RECT 18.340 6.525 18.500 7.840 ;
      RECT 18.275 6.235 18.565 6.525 ;
      RECT 18.340 3.160 18.500 6.235 ;
      RECT 19.170 4.125 19.330 7.840 ;
      RECT 19.105 3.835 19.395 4.125 ;
      RECT 19.170 3.160 19.330 3.835 ;
      RECT 20.000 6.045 20.160 7.840 ;
      RECT 19.935 5.755 20.225 6.045 ;
      RECT 20.000 3.160 20.160 5.755 ;
      RECT 20.830 4.125 20.990 7.840 ;
      RECT 20.765 3.835 21.055 4.125 ;
      RECT 20.830 3.160 20.990 3.835 ;
      RECT 22.130 5.565 22.290 7.840 ;
      RECT 22.065 5.275 22.355 5.565 ;
      RECT 22.130 3.160 22.290 5.275 ;
      RECT 22.960 7.005 23.120 7.840 ;
      RECT 22.895 6.715 23.185 7.005 ;
      RECT 22.960 3.160 23.120 6.715 ;
      RECT 23.790 5.565 23.950 7.840 ;
      RECT 23.725 5.275 24.015 5.565 ;
      RECT 23.790 3.160 23.950 5.275 ;
      RECT 24.620 7.485 24.780 7.840 ;
      RECT 24.555 7.195 24.845 7.485 ;
      RECT 24.620 3.160 24.780 7.195 ;
      RECT 25.450 5.565 25.610 7.840 ;
      RECT 25.385 5.275 25.675 5.565 ;
      RECT 25.450 3.160 25.610 5.275 ;
      RECT 26.280 7.485 26.440 7.840 ;
      RECT 26.215 7.195 26.505 7.485 ;
      RECT 26.280 3.160 26.440 7.195 ;
      RECT 27.110 5.565 27.270 7.840 ;
      RECT 27.045 5.275 27.335 5.565 ;
      RECT 27.110 3.160 27.270 5.275 ;
      RECT 27.940 7.005 28.100 7.840 ;
      RECT 27.875 6.715 28.165 7.005 ;
      RECT 27.940 3.160 28.100 6.715 ;
      RECT 28.770 5.565 28.930 7.840 ;
      RECT 28.705 5.275 28.995 5.565 ;
      RECT 28.770 3.160 28.930 5.275 ;
      RECT 30.070 6.045 30.230 7.840 ;
      RECT 30.005 5.755 30.295 6.045 ;
      RECT 30.070 3.160 30.230 5.755 ;
      RECT 30.900 4.605 31.060 7.840 ;
      RECT 30.835 4.315 31.125 4.605 ;
      RECT 30.900 3.160 31.060 4.315 ;
      RECT 31.730 6.045 31.890 7.840 ;
      RECT 31.665 5.755 31.955 6.045 ;
      RECT 31.730 3.160 31.890 5.755 ;
      RECT 32.560 4.605 32.720 7.840 ;
      RECT 32.495 4.315 32.785 4.605 ;
      RECT 32.560 3.160 32.720 4.315 ;
      RECT 33.390 6.045 33.550 7.840 ;
      RECT 33.325 5.755 33.615 6.045 ;
      RECT 33.390 3.160 33.550 5.755 ;
      RECT 34.220 4.605 34.380 7.840 ;
      RECT 34.155 4.315 34.445 4.605 ;
      RECT 34.220 3.160 34.380 4.315 ;
      RECT 35.050 6.045 35.210 7.840 ;
      RECT 34.985 5.755 35.275 6.045 ;
      RECT 35.050 3.160 35.210 5.755 ;
      RECT 35.880 4.605 36.040 7.840 ;
      RECT 35.815 4.315 36.105 4.605 ;
      RECT 35.880 3.160 36.040 4.315 ;
      RECT 36.710 6.045 36.870 7.840 ;
      RECT 36.645 5.755 36.935 6.045 ;
      RECT 36.710 3.160 36.870 5.755 ;
      RECT 38.010 6.525 38.170 7.840 ;
      RECT 37.945 6.235 38.235 6.525 ;
      RECT 38.010 3.160 38.170 6.235 ;
      RECT 38.840 4.605 39.000 7.840 ;
      RECT 38.775 4.315 39.065 4.605 ;
      RECT 38.840 3.160 39.000 4.315 ;
      RECT 39.670 6.525 39.830 7.840 ;
      RECT 39.605 6.235 39.895 6.525 ;
      RECT 39.670 3.160 39.830 6.235 ;
      RECT 40.500 5.085 40.660 7.840 ;
      RECT 40.435 4.795 40.725 5.085 ;
      RECT 40.500 3.160 40.660 4.795 ;
      RECT 41.330 6.525 41.490 7.840 ;
      RECT 41.265 6.235 41.555 6.525 ;
      RECT 41.330 3.160 41.490 6.235 ;
      RECT 42.160 5.085 42.320 7.840 ;
      RECT 42.095 4.795 42.385 5.085 ;
      RECT 42.160 3.160 42.320 4.795 ;
      RECT 42.990 6.525 43.150 7.840 ;
      RECT 42.925 6.235 43.215 6.525 ;
      RECT 42.990 3.160 43.150 6.235 ;
      RECT 43.820 4.605 43.980 7.840 ;
      RECT 43.755 4.315 44.045 4.605 ;
      RECT 43.820 3.160 43.980 4.315 ;
      RECT 44.650 6.525 44.810 7.840 ;
      RECT 44.585 6.235 44.875 6.525 ;
      RECT 44.650 3.160 44.810 6.235 ;
      RECT 47.150 7.005 47.310 7.840 ;
      RECT 47.085 6.715 47.375 7.005 ;
      RECT 47.150 3.160 47.310 6.715 ;
      RECT 47.980 5.085 48.140 7.840 ;
      RECT 47.915 4.795 48.205 5.085 ;
      RECT 47.980 3.160 48.140 4.795 ;
      RECT 48.810 7.005 48.970 7.840 ;
      RECT 48.745 6.715 49.035 7.005 ;
      RECT 48.810 3.160 48.970 6.715 ;
      RECT 49.640 4.605 49.800 7.840 ;
      RECT 49.575 4.315 49.865 4.605 ;
      RECT 49.640 3.160 49.800 4.315 ;
      RECT 50.470 7.005 50.630 7.840 ;
      RECT 50.405 6.715 50.695 7.005 ;
      RECT 50.470 3.160 50.630 6.715 ;
      RECT 51.300 4.605 51.460 7.840 ;
      RECT 51.235 4.315 51.525 4.605 ;
      RECT 51.300 3.160 51.460 4.315 ;
      RECT 52.130 7.005 52.290 7.840 ;
      RECT 52.065 6.715 52.355 7.005 ;
      RECT 52.130 3.160 52.290 6.715 ;
      RECT 52.960 5.085 53.120 7.840 ;
      RECT 52.895 4.795 53.185 5.085 ;
      RECT 52.960 3.160 53.120 4.795 ;
      RECT 53.790 7.005 53.950 7.840 ;
      RECT 53.725 6.715 54.015 7.005 ;
      RECT 53.790 3.160 53.950 6.715 ;
      RECT 55.090 7.485 55.250 7.840 ;
      RECT 55.025 7.195 55.315 7.485 ;
      RECT 55.090 3.160 55.250 7.195 ;
      RECT 55.920 5.085 56.080 7.840 ;
      RECT 55.855 4.795 56.145 5.085 ;
      RECT 55.920 3.160 56.080 4.795 ;
      RECT 56.750 7.485 56.910 7.840 ;
      RECT 56.685 7.195 56.975 7.485 ;
      RECT 56.750 3.160 56.910 7.195 ;
      RECT 57.580 5.085 57.740 7.840 ;
      RECT 57.515 4.795 57.805 5.085 ;
      RECT 57.580 3.160 57.740 4.795 ;
      RECT 58.410 7.485 58.570 7.840 ;
      RECT 58.345 7.195 58.635 7.485 ;
      RECT 58.410 3.160 58.570 7.195 ;
      RECT 59.240 5.085 59.400 7.840 ;
      RECT 59.175 4.795 59.465 5.085 ;
      RECT 59.240 3.160 59.400 4.795 ;
      RECT 60.070 7.485 60.230 7.840 ;
      RECT 60.005 7.195 60.295 7.485 ;
      RECT 60.070 3.160 60.230 7.195 ;
      RECT 60.900 5.085 61.060 7.840 ;
      RECT 60.835 4.795 61.125 5.085 ;
      RECT 60.900 3.160 61.060 4.795 ;
      RECT 61.730 7.485 61.890 7.840 ;
      RECT 61.665 7.195 61.955 7.485 ;
      RECT 61.730 3.160 61.890 7.195 ;
      RECT 45.900 8.645 46.060 9.080 ;
      RECT 45.835 8.355 46.125 8.645 ;
    LAYER Metal2 ;
      RECT 4.885 3.355 5.175 3.380 ;
      RECT 6.185 3.355 6.475 3.380 ;
      RECT 7.845 3.355 8.135 3.380 ;
      RECT 9.505 3.355 9.795 3.380 ;
      RECT 11.165 3.355 11.455 3.380 ;
      RECT 4.885 3.620 5.175 3.645 ;
      RECT 6.185 3.620 6.475 3.645 ;
      RECT 7.845 3.620 8.135 3.645 ;
      RECT 9.505 3.620 9.795 3.645 ;
      RECT 11.165 3.620 11.455 3.645 ;
      RECT 4.885 3.380 12.825 3.620 ;
      RECT 12.825 3.355 13.115 3.645 ;
      RECT 7.015 3.835 7.305 3.860 ;
      RECT 11.995 3.835 12.285 3.860 ;
      RECT 14.125 3.835 14.415 3.860 ;
      RECT 15.785 3.835 16.075 3.860 ;
      RECT 17.445 3.835 17.735 3.860 ;
      RECT 19.105 3.835 19.395 3.860 ;
      RECT 7.015 4.100 7.305 4.125 ;
      RECT 11.995 4.100 12.285 4.125 ;
      RECT 14.125 4.100 14.415 4.125 ;
      RECT 15.785 4.100 16.075 4.125 ;
      RECT 17.445 4.100 17.735 4.125 ;
      RECT 19.105 4.100 19.395 4.125 ;
      RECT 7.015 3.860 20.765 4.100 ;
      RECT 20.765 3.835 21.055 4.125 ;
      RECT 30.835 4.315 31.125 4.340 ;
      RECT 32.495 4.315 32.785 4.340 ;
      RECT 34.155 4.315 34.445 4.340 ;
      RECT 35.815 4.315 36.105 4.340 ;
      RECT 38.775 4.315 39.065 4.340 ;
      RECT 43.755 4.315 44.045 4.340 ;
      RECT 45.005 4.315 45.295 4.340 ;
      RECT 49.575 4.315 49.865 4.340 ;
      RECT 30.835 4.580 31.125 4.605 ;
      RECT 32.495 4.580 32.785 4.605 ;
      RECT 34.155 4.580 34.445 4.605 ;
      RECT 35.815 4.580 36.105 4.605 ;
      RECT 38.775 4.580 39.065 4.605 ;
      RECT 43.755 4.580 44.045 4.605 ;
      RECT 45.005 4.580 45.295 4.605 ;
      RECT 49.575 4.580 49.865 4.605 ;
      RECT 30.835 4.340 51.235 4.580 ;
      RECT 51.235 4.315 51.525 4.605 ;
      RECT 40.435 4.795 40.725 4.820 ;
      RECT 42.095 4.795 42.385 4.820 ;
      RECT 46.665 4.795 46.955 4.820 ;
      RECT 47.915 4.795 48.205 4.820 ;
      RECT 52.895 4.795 53.185 4.820 ;
      RECT 55.855 4.795 56.145 4.820 ;
      RECT 57.515 4.795 57.805 4.820 ;
      RECT 59.175 4.795 59.465 4.820 ;
      RECT 40.435 5.060 40.725 5.085 ;
      RECT 42.095 5.060 42.385 5.085 ;
      RECT 46.665 5.060 46.955 5.085 ;
      RECT 47.915 5.060 48.205 5.085 ;
      RECT 52.895 5.060 53.185 5.085 ;
      RECT 55.855 5.060 56.145 5.085 ;
      RECT 57.515 5.060 57.805 5.085 ;
      RECT 59.175 5.060 59.465 5.085 ;
      RECT 40.435 4.820 60.835 5.060 ;
      RECT 60.835 4.795 61.125 5.085 ;
      RECT 8.675 5.275 8.965 5.300 ;
      RECT 10.335 5.275 10.625 5.300 ;
      RECT 22.065 5.275 22.355 5.300 ;
      RECT 23.725 5.275 24.015 5.300 ;
      RECT 25.385 5.275 25.675 5.300 ;
      RECT 27.045 5.275 27.335 5.300 ;
      RECT 8.675 5.540 8.965 5.565 ;
      RECT 10.335 5.540 10.625 5.565 ;
      RECT 22.065 5.540 22.355 5.565 ;
      RECT 23.725 5.540 24.015 5.565 ;
      RECT 25.385 5.540 25.675 5.565 ;
      RECT 27.045 5.540 27.335 5.565 ;
      RECT 8.675 5.300 28.705 5.540 ;
      RECT 28.705 5.275 28.995 5.565 ;
      RECT 14.955 5.755 15.245 5.780 ;
      RECT 19.935 5.755 20.225 5.780 ;
      RECT 30.005 5.755 30.295 5.780 ;
      RECT 31.665 5.755 31.955 5.780 ;
      RECT 33.325 5.755 33.615 5.780 ;
      RECT 34.985 5.755 35.275 5.780 ;
      RECT 14.955 6.020 15.245 6.045 ;
      RECT 19.935 6.020 20.225 6.045 ;
      RECT 30.005 6.020 30.295 6.045 ;
      RECT 31.665 6.020 31.955 6.045 ;
      RECT 33.325 6.020 33.615 6.045 ;
      RECT 34.985 6.020 35.275 6.045 ;
      RECT 14.955 5.780 36.645 6.020 ;
      RECT 36.645 5.755 36.935 6.045 ;
      RECT 16.615 6.235 16.905 6.260 ;
      RECT 18.275 6.235 18.565 6.260 ;
      RECT 37.945 6.235 38.235 6.260 ;
      RECT 39.605 6.235 39.895 6.260 ;
      RECT 41.265 6.235 41.555 6.260 ;
      RECT 42.925 6.235 43.215 6.260 ;
      RECT 16.615 6.500 16.905 6.525 ;
      RECT 18.275 6.500 18.565 6.525 ;
      RECT 37.945 6.500 38.235 6.525 ;
      RECT 39.605 6.500 39.895 6.525 ;
      RECT 41.265 6.500 41.555 6.525 ;
      RECT 42.925 6.500 43.215 6.525 ;
      RECT 16.615 6.260 44.585 6.500 ;
      RECT 44.585 6.235 44.875 6.525 ;
      RECT 22.895 6.715 23.185 6.740 ;
      RECT 27.875 6.715 28.165 6.740 ;
      RECT 47.085 6.715 47.375 6.740 ;
      RECT 48.745 6.715 49.035 6.740 ;
      RECT 50.405 6.715 50.695 6.740 ;
      RECT 52.065 6.715 52.355 6.740 ;
      RECT 22.895 6.980 23.185 7.005 ;
      RECT 27.875 6.980 28.165 7.005 ;
      RECT 47.085 6.980 47.375 7.005 ;
      RECT 48.745 6.980 49.035 7.005 ;
      RECT 50.405 6.980 50.695 7.005 ;
      RECT 52.065 6.980 52.355 7.005 ;
      RECT 22.895 6.740 53.725 6.980 ;
      RECT 53.725 6.715 54.015 7.005 ;
      RECT 24.555 7.195 24.845 7.220 ;
      RECT 26.215 7.195 26.505 7.220 ;
      RECT 55.025 7.195 55.315 7.220 ;
      RECT 56.685 7.195 56.975 7.220 ;
      RECT 58.345 7.195 58.635 7.220 ;
      RECT 60.005 7.195 60.295 7.220 ;
      RECT 24.555 7.460 24.845 7.485 ;
      RECT 26.215 7.460 26.505 7.485 ;
      RECT 55.025 7.460 55.315 7.485 ;
      RECT 56.685 7.460 56.975 7.485 ;
      RECT 58.345 7.460 58.635 7.485 ;
      RECT 60.005 7.460 60.295 7.485 ;
      RECT 24.555 7.220 61.665 7.460 ;
      RECT 61.665 7.195 61.955 7.485 ;
      RECT 0.505 8.355 0.795 8.380 ;
      RECT 0.505 8.620 0.795 8.645 ;
      RECT 0.505 8.380 45.835 8.620 ;
      RECT 46.125 8.380 47.100 8.620 ;
      RECT 45.835 8.355 46.125 8.645 ;
  END
END om_cmlmaj3_eds

END LIBRARY
