# cr_dfrbp_1 as the library's LEF described it before its pins had two router landings each
# (Metal2 on any column, the pins' own Metal2 written as OBS): Q had no legal on-track Via1
# landing and CLK one. Kept for tests/test_pin_access.py: the landing check must reject it.
MACRO cr_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cr_dfrbp_1 0 0 ;
  SIZE 11.520 BY 7.980 ;
  SYMMETRY X Y ;
  SITE clusterring_site ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 5.760 1.825 6.000 ;
        RECT 1.600 5.340 1.760 5.760 ;
        RECT 1.745 4.080 2.305 4.320 ;
        RECT 1.760 5.340 2.125 5.580 ;
        RECT 1.855 4.320 2.015 5.340 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.980 0.485 2.220 ;
        RECT 0.160 2.220 0.485 2.360 ;
        RECT 0.160 2.360 0.320 4.500 ;
        RECT 0.160 4.500 0.485 4.740 ;
        RECT 0.320 2.820 0.865 3.060 ;
        RECT 0.325 4.740 0.485 5.175 ;
    END
  END Q_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.175 4.080 10.685 4.320 ;
        RECT 10.525 3.660 10.685 4.080 ;
        RECT 10.685 3.660 10.945 3.900 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.010 3.240 1.390 3.480 ;
        RECT 1.010 7.020 1.825 7.260 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.140 3.200 1.380 ;
        RECT 2.255 2.820 2.785 3.060 ;
        RECT 3.040 0.720 3.200 1.140 ;
        RECT 3.200 0.720 7.225 0.960 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.740 11.520 8.220 ;
        RECT 0.160 5.760 0.740 6.000 ;
        RECT 0.160 6.000 0.320 7.740 ;
        RECT 0.320 6.600 2.635 6.840 ;
        RECT 0.580 5.340 0.995 5.580 ;
        RECT 0.580 5.580 0.740 5.760 ;
        RECT 0.835 4.575 0.995 5.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 11.520 0.240 ;
        RECT 0.835 0.240 0.995 1.560 ;
        RECT 0.835 1.560 2.365 1.800 ;
        RECT 0.835 1.800 0.995 2.360 ;
        RECT 2.365 1.560 2.525 2.220 ;
        RECT 2.365 2.220 2.525 2.360 ;
        RECT 2.525 1.980 3.040 2.220 ;
        RECT 3.040 1.980 3.200 2.820 ;
        RECT 3.040 2.820 5.230 3.060 ;
        RECT 3.895 2.100 4.055 2.820 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.530 4.080 0.910 4.320 ;
      RECT 0.530 6.180 3.655 6.420 ;
      RECT 1.345 2.100 1.505 2.820 ;
      RECT 1.345 2.820 1.600 3.060 ;
      RECT 1.345 3.660 1.760 3.900 ;
      RECT 1.345 3.900 1.505 5.175 ;
      RECT 1.600 2.820 1.760 3.240 ;
      RECT 1.600 3.240 1.760 3.660 ;
      RECT 1.745 2.400 2.125 2.640 ;
      RECT 1.760 3.240 6.445 3.480 ;
      RECT 1.855 2.100 2.015 2.400 ;
      RECT 2.060 3.660 4.270 3.900 ;
      RECT 2.255 4.920 2.635 5.160 ;
      RECT 2.255 5.760 3.385 6.000 ;
      RECT 2.365 4.575 2.525 4.920 ;
      RECT 2.365 5.160 2.525 5.175 ;
      RECT 2.875 3.900 3.035 5.175 ;
      RECT 3.275 4.080 5.695 4.320 ;
      RECT 3.385 1.510 3.545 2.450 ;
      RECT 3.385 4.575 3.545 5.340 ;
      RECT 3.385 5.340 4.000 5.580 ;
      RECT 3.385 5.580 3.545 6.000 ;
      RECT 3.545 1.560 4.270 1.800 ;
      RECT 3.895 4.575 4.055 5.340 ;
      RECT 4.000 5.340 4.160 5.760 ;
      RECT 4.000 5.760 4.150 6.000 ;
      RECT 4.150 5.760 4.310 6.180 ;
      RECT 4.150 6.180 7.115 6.420 ;
      RECT 4.370 1.980 4.915 2.220 ;
      RECT 4.370 5.340 4.660 5.580 ;
      RECT 4.405 2.220 4.565 2.360 ;
      RECT 4.405 4.575 4.565 5.340 ;
      RECT 4.660 5.340 4.820 5.760 ;
      RECT 4.660 5.760 5.935 6.000 ;
      RECT 4.850 1.560 10.525 1.800 ;
      RECT 4.850 3.660 7.930 3.900 ;
      RECT 4.850 4.500 5.230 4.740 ;
      RECT 4.915 1.980 5.075 2.360 ;
      RECT 4.915 4.740 5.075 5.175 ;
      RECT 5.315 2.400 5.695 2.640 ;
      RECT 5.425 2.100 5.585 2.400 ;
      RECT 5.425 4.320 5.585 5.175 ;
      RECT 5.810 1.140 8.245 1.380 ;
      RECT 5.810 2.820 6.190 3.060 ;
      RECT 5.935 1.980 6.715 2.220 ;
      RECT 5.935 2.220 6.095 2.360 ;
      RECT 5.935 4.575 6.095 6.000 ;
      RECT 6.335 4.500 6.715 4.740 ;
      RECT 6.445 2.220 6.605 2.360 ;
      RECT 6.445 2.820 6.605 3.480 ;
      RECT 6.445 4.740 6.605 5.175 ;
      RECT 6.605 2.820 10.930 3.060 ;
      RECT 6.650 4.080 7.150 4.320 ;
      RECT 6.770 6.600 9.265 6.840 ;
      RECT 6.845 3.240 7.420 3.480 ;
      RECT 6.955 1.800 7.115 2.360 ;
      RECT 6.955 4.575 7.115 5.760 ;
      RECT 6.955 5.760 7.115 6.180 ;
      RECT 7.115 5.760 10.525 6.000 ;
      RECT 7.355 1.980 8.485 2.220 ;
      RECT 7.355 4.500 7.735 4.740 ;
      RECT 7.465 4.080 9.505 4.320 ;
      RECT 7.465 4.320 7.625 4.500 ;
      RECT 7.465 4.740 7.625 5.175 ;
      RECT 7.865 3.240 11.200 3.480 ;
      RECT 7.975 2.220 8.135 2.360 ;
      RECT 7.975 4.575 8.135 5.760 ;
      RECT 8.375 3.660 9.775 3.900 ;
      RECT 8.375 4.920 8.755 5.160 ;
      RECT 8.485 1.980 8.645 2.360 ;
      RECT 8.485 4.575 8.645 4.920 ;
      RECT 8.485 5.160 8.645 5.175 ;
      RECT 8.885 2.400 9.265 2.640 ;
      RECT 8.885 4.500 9.265 4.740 ;
      RECT 8.995 2.100 9.155 2.400 ;
      RECT 8.995 4.740 9.155 5.175 ;
      RECT 9.395 1.980 10.015 2.220 ;
      RECT 9.395 6.180 10.285 6.420 ;
      RECT 9.505 2.220 9.665 2.360 ;
      RECT 9.505 4.080 9.665 5.175 ;
      RECT 9.905 4.920 10.285 5.160 ;
      RECT 10.015 1.980 10.175 2.360 ;
      RECT 10.015 4.575 10.175 4.920 ;
      RECT 10.015 5.160 10.175 5.175 ;
      RECT 10.525 1.560 10.685 2.360 ;
      RECT 10.525 4.575 10.685 6.000 ;
      RECT 11.035 2.100 11.195 2.400 ;
      RECT 11.035 2.400 11.360 2.640 ;
      RECT 11.035 4.080 11.360 4.320 ;
      RECT 11.035 4.320 11.195 5.175 ;
      RECT 11.200 2.640 11.360 4.080 ;
    LAYER Metal2 ;
      RECT 0.620 4.055 0.820 6.445 ;
      RECT 1.100 3.215 1.300 7.285 ;
      RECT 1.835 2.375 2.035 5.605 ;
      RECT 2.035 4.055 2.060 4.345 ;
      RECT 2.260 1.115 2.545 1.405 ;
      RECT 2.345 1.405 2.545 3.085 ;
      RECT 2.345 4.895 2.545 6.865 ;
      RECT 3.365 4.055 3.565 6.445 ;
      RECT 3.980 1.535 4.180 3.925 ;
      RECT 4.460 1.955 4.660 5.605 ;
      RECT 4.940 1.535 5.140 3.085 ;
      RECT 4.940 3.635 5.140 4.765 ;
      RECT 5.405 2.375 5.605 4.345 ;
      RECT 5.900 1.115 6.100 3.085 ;
      RECT 6.425 1.955 6.625 4.765 ;
      RECT 6.860 4.055 7.060 6.865 ;
      RECT 6.935 0.695 7.135 3.505 ;
      RECT 7.445 1.955 7.645 4.765 ;
      RECT 7.955 1.115 8.155 3.505 ;
      RECT 8.465 3.635 8.665 5.185 ;
      RECT 8.975 2.375 9.175 6.865 ;
      RECT 9.485 1.955 9.685 6.445 ;
      RECT 9.995 4.895 10.195 6.445 ;
  END
END cr_dfrbp_1
