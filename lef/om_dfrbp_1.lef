# om_dfrbp_1.lef : written by omvote.lef from build/gds/om_dfrbp_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN om_dfrbp_1 0 0 ;
  SIZE 16.320 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.1880 ;
    PORT
      LAYER Metal1 ;
        RECT 7.190 1.560 8.060 1.720 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.1880 ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.560 1.740 1.720 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.3760 ;
    PORT
      LAYER Metal1 ;
        RECT 2.780 1.060 3.070 1.380 ;
        RECT 3.070 1.180 3.540 1.340 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8976 ;
    PORT
      LAYER Metal1 ;
        RECT 14.190 2.310 14.450 2.470 ;
        RECT 14.240 0.870 14.400 2.310 ;
        RECT 14.190 0.710 14.450 0.870 ;
        RECT 14.400 1.560 15.250 1.720 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8976 ;
    PORT
      LAYER Metal1 ;
        RECT 15.435 1.560 15.900 1.720 ;
        RECT 15.850 2.310 16.110 2.470 ;
        RECT 15.900 0.870 16.060 2.310 ;
        RECT 15.850 0.710 16.110 0.870 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 4.050 1.300 4.460 ;
        RECT 2.380 4.050 2.640 4.460 ;
        RECT 4.040 4.050 4.300 4.460 ;
        RECT 7.360 4.050 7.620 4.460 ;
        RECT 8.700 4.050 8.960 4.460 ;
        RECT 12.020 4.050 12.280 4.460 ;
        RECT 13.680 4.050 13.940 4.460 ;
        RECT 0.000 4.460 16.320 4.780 ;
        RECT 15.020 4.050 15.280 4.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 0.160 1.300 0.570 ;
        RECT 4.040 0.160 4.300 0.570 ;
        RECT 7.360 0.160 7.620 0.570 ;
        RECT 8.700 0.160 8.960 0.570 ;
        RECT 12.020 0.160 12.280 0.570 ;
        RECT 15.020 0.160 15.280 0.570 ;
        RECT 0.000 -0.160 16.320 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.855 1.060 5.145 1.380 ;
      RECT 5.145 1.180 5.545 1.340 ;
      RECT 6.115 1.180 6.515 1.340 ;
      RECT 6.515 1.060 6.805 1.380 ;
      RECT 9.515 1.060 9.805 1.380 ;
      RECT 9.805 1.180 10.205 1.340 ;
      RECT 10.775 1.180 11.175 1.340 ;
      RECT 11.175 1.060 11.465 1.380 ;
      RECT 13.250 1.060 13.540 1.380 ;
      RECT 9.100 1.810 9.390 2.130 ;
      RECT 5.310 2.130 5.520 2.430 ;
      RECT 5.285 1.940 5.545 2.130 ;
      RECT 9.970 2.130 10.180 2.430 ;
      RECT 9.945 1.940 10.205 2.130 ;
      RECT 2.430 0.870 2.590 1.720 ;
      RECT 2.380 0.710 2.640 0.870 ;
      RECT 3.445 1.940 4.715 2.130 ;
      RECT 3.210 2.310 3.470 2.470 ;
      RECT 3.235 1.940 3.445 2.310 ;
      RECT 3.260 1.560 3.420 1.940 ;
      RECT 2.590 1.560 3.260 1.720 ;
      RECT 3.625 1.560 5.750 1.720 ;
      RECT 5.700 2.310 5.960 2.470 ;
      RECT 5.750 0.870 5.910 2.310 ;
      RECT 5.700 0.710 5.960 0.870 ;
      RECT 6.945 1.940 8.240 2.130 ;
      RECT 8.190 2.310 8.450 2.470 ;
      RECT 8.240 0.870 8.400 2.310 ;
      RECT 8.190 0.710 8.450 0.870 ;
      RECT 10.360 2.310 10.620 2.470 ;
      RECT 10.385 1.940 10.595 2.310 ;
      RECT 10.410 0.870 10.570 1.940 ;
      RECT 10.360 0.710 10.620 0.870 ;
      RECT 10.570 1.560 12.695 1.720 ;
      RECT 1.920 2.470 2.080 2.650 ;
      RECT 1.870 2.310 2.130 2.470 ;
      RECT 1.920 0.870 2.080 2.310 ;
      RECT 1.870 0.710 2.130 0.870 ;
      RECT 6.165 2.130 6.325 2.650 ;
      RECT 6.115 1.940 6.375 2.130 ;
      RECT 1.920 2.650 10.825 2.860 ;
      RECT 10.825 2.130 10.985 2.860 ;
      RECT 10.775 1.940 11.035 2.130 ;
      RECT 0.260 2.470 0.420 3.250 ;
      RECT 0.210 2.310 0.470 2.470 ;
      RECT 0.420 3.040 11.465 3.250 ;
      RECT 0.260 0.870 0.420 2.310 ;
      RECT 0.210 0.710 0.470 0.870 ;
      RECT 0.420 1.940 1.715 2.130 ;
      RECT 11.605 1.940 12.900 2.130 ;
      RECT 13.060 1.560 13.890 1.720 ;
      RECT 13.730 0.870 13.890 1.560 ;
      RECT 13.680 0.710 13.940 0.870 ;
      RECT 12.900 2.470 13.060 3.040 ;
      RECT 12.850 2.310 13.110 2.470 ;
      RECT 12.900 1.560 13.060 2.310 ;
      RECT 12.900 3.040 14.655 3.250 ;
      RECT 14.655 2.130 14.815 3.250 ;
      RECT 14.605 1.940 14.865 2.130 ;
      RECT 3.195 3.430 9.390 3.640 ;
      RECT 10.345 3.430 15.485 3.640 ;
      RECT 15.485 2.130 15.645 3.640 ;
      RECT 15.435 1.940 15.695 2.130 ;
    LAYER Metal2 ;
      RECT 4.900 1.075 5.100 2.900 ;
      RECT 9.560 1.075 9.760 2.900 ;
      RECT 5.315 2.140 5.515 3.290 ;
      RECT 6.560 1.075 6.760 3.290 ;
      RECT 9.975 2.140 10.175 3.290 ;
      RECT 11.220 1.075 11.420 3.290 ;
      RECT 3.240 2.140 3.440 3.680 ;
      RECT 9.145 1.825 9.345 3.680 ;
      RECT 10.390 2.140 10.590 3.680 ;
      RECT 2.825 1.075 3.025 3.890 ;
      RECT 2.825 4.090 3.025 4.135 ;
      RECT 2.825 3.890 13.295 4.090 ;
      RECT 13.295 1.075 13.495 4.135 ;
  END
END om_dfrbp_1

END LIBRARY
