VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sa13_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END sa13_site
MACRO sa13_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_inv_x1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.140 0.470 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 0.330 0.970 2.890 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.930 ;
      RECT 0.200 1.980 0.460 3.210 ;
  END
END sa13_inv_x1

MACRO sa13_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_inv_x2 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.140 0.470 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 0.330 0.970 2.890 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.930 ;
      RECT 0.200 1.980 0.460 3.210 ;
      RECT 1.220 0.150 1.480 0.930 ;
      RECT 1.220 1.980 1.480 3.210 ;
  END
END sa13_inv_x2

MACRO sa13_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_inv_x4 0 0 ;
  SIZE 2.880 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.140 0.470 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 0.330 0.970 1.560 ;
        RECT 0.710 1.560 1.730 1.800 ;
        RECT 0.710 1.800 0.970 2.890 ;
        RECT 1.730 0.330 1.990 2.890 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 2.880 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.880 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.930 ;
      RECT 0.200 1.980 0.460 3.210 ;
      RECT 1.220 0.150 1.480 0.930 ;
      RECT 1.220 1.980 1.480 3.210 ;
      RECT 2.240 0.150 2.500 0.930 ;
      RECT 2.240 1.980 2.500 3.210 ;
  END
END sa13_inv_x4

MACRO sa13_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_buf_x2 0 0 ;
  SIZE 2.880 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.140 0.470 1.380 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.730 0.330 1.990 2.890 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 2.880 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.880 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.590 ;
      RECT 0.200 2.330 0.460 3.210 ;
      RECT 0.710 0.330 0.970 2.930 ;
      RECT 0.970 1.140 1.540 1.380 ;
      RECT 1.220 0.150 1.480 0.930 ;
      RECT 1.220 1.980 1.480 3.210 ;
      RECT 2.240 0.150 2.500 0.930 ;
      RECT 2.240 1.980 2.500 3.210 ;
  END
END sa13_buf_x2

MACRO sa13_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_buf_x4 0 0 ;
  SIZE 4.320 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.140 0.470 1.380 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.240 0.330 2.500 1.560 ;
        RECT 2.240 1.560 3.260 1.800 ;
        RECT 2.240 1.800 2.500 2.890 ;
        RECT 3.260 0.330 3.520 2.890 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 4.320 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 4.320 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.590 ;
      RECT 0.200 2.330 0.460 3.210 ;
      RECT 0.710 0.330 0.970 2.930 ;
      RECT 0.970 1.140 2.050 1.380 ;
      RECT 1.220 0.150 1.480 0.590 ;
      RECT 1.220 2.330 1.480 3.210 ;
      RECT 1.730 0.150 1.990 0.930 ;
      RECT 1.730 1.980 1.990 3.210 ;
      RECT 2.750 0.150 3.010 0.930 ;
      RECT 2.750 1.980 3.010 3.210 ;
      RECT 3.770 0.150 4.030 0.930 ;
      RECT 3.770 1.980 4.030 3.210 ;
  END
END sa13_buf_x4

MACRO sa13_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_tiehi 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 1.560 0.970 1.800 ;
        RECT 0.710 1.800 0.970 2.930 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.590 ;
      RECT 0.710 0.330 0.970 1.140 ;
      RECT 0.710 1.140 1.285 1.380 ;
      RECT 1.220 2.330 1.480 3.210 ;
  END
END sa13_tiehi

MACRO sa13_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_tielo 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 0.330 0.970 1.140 ;
        RECT 0.710 1.140 1.285 1.380 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.590 ;
      RECT 0.395 1.560 0.970 1.800 ;
      RECT 0.710 1.800 0.970 2.930 ;
      RECT 1.220 2.330 1.480 3.210 ;
  END
END sa13_tielo

MACRO sa13_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN sa13_tap 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 0.960 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.960 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.150 0.610 0.930 ;
      RECT 0.350 2.020 0.610 3.210 ;
  END
END sa13_tap

MACRO sa13_fill_x1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sa13_fill_x1 0 0 ;
  SIZE 0.480 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 0.480 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.480 0.150 ;
    END
  END VSS
END sa13_fill_x1

MACRO sa13_fill_x2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sa13_fill_x2 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 0.960 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.960 0.150 ;
    END
  END VSS
END sa13_fill_x2

MACRO sa13_fill_x4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sa13_fill_x4 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
END sa13_fill_x4

MACRO sa13_decap_x4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sa13_decap_x4 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.930 ;
      RECT 0.200 1.560 0.860 1.800 ;
      RECT 0.200 1.800 0.460 3.210 ;
      RECT 1.060 1.140 1.720 1.380 ;
      RECT 1.460 0.150 1.720 1.140 ;
      RECT 1.460 1.950 1.720 3.210 ;
  END
END sa13_decap_x4

MACRO sa13_decap_x8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sa13_decap_x8 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.840 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.150 0.460 0.930 ;
      RECT 0.200 1.560 0.860 1.800 ;
      RECT 0.200 1.800 0.460 3.210 ;
      RECT 2.980 1.140 3.640 1.380 ;
      RECT 3.380 0.150 3.640 1.140 ;
      RECT 3.380 1.950 3.640 3.210 ;
  END
END sa13_decap_x8

MACRO sa13_fa_mirror_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_fa_mirror_x1 0 0 ;
  SIZE 12.000 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.755 1.560 5.065 1.800 ;
      LAYER Metal2 ;
        RECT 3.700 1.580 4.460 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.560 3.245 1.800 ;
        RECT 3.245 1.560 3.535 2.010 ;
        RECT 3.245 2.010 5.285 2.170 ;
        RECT 4.265 1.140 5.575 1.380 ;
        RECT 5.285 1.380 5.575 2.170 ;
        RECT 5.575 1.560 8.635 1.800 ;
      LAYER Metal2 ;
        RECT 4.180 1.160 4.940 1.360 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 1.140 3.755 1.380 ;
        RECT 3.755 0.800 5.795 0.960 ;
        RECT 3.755 0.960 4.045 1.380 ;
        RECT 5.795 0.800 6.085 1.140 ;
        RECT 5.795 1.140 6.305 1.380 ;
        RECT 6.305 0.800 8.345 0.960 ;
        RECT 6.305 0.960 6.595 1.380 ;
        RECT 8.345 0.800 8.635 1.140 ;
        RECT 8.345 1.140 9.145 1.380 ;
      LAYER Metal2 ;
        RECT 5.620 1.160 6.380 1.360 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.875 0.800 10.385 0.960 ;
        RECT 9.875 0.960 10.165 1.560 ;
        RECT 9.875 1.560 10.385 1.800 ;
        RECT 10.370 0.330 10.690 0.620 ;
        RECT 10.385 0.620 10.675 0.960 ;
        RECT 10.385 1.560 10.675 3.020 ;
      LAYER Metal2 ;
        RECT 9.940 1.580 10.700 1.780 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 0.800 0.695 0.960 ;
        RECT 0.185 0.960 0.475 1.560 ;
        RECT 0.185 1.560 0.695 1.800 ;
        RECT 0.680 0.330 1.000 0.620 ;
        RECT 0.695 0.620 0.985 0.960 ;
        RECT 0.695 1.560 0.985 3.020 ;
      LAYER Metal2 ;
        RECT 0.340 1.580 1.100 1.780 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 12.000 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 12.000 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.695 1.140 1.495 1.380 ;
      RECT 1.205 0.150 1.495 0.960 ;
      RECT 1.205 1.980 1.495 3.210 ;
      RECT 2.225 0.150 2.515 0.960 ;
      RECT 2.225 1.140 3.025 1.380 ;
      RECT 2.225 1.980 2.515 3.210 ;
      RECT 2.735 0.330 3.025 0.960 ;
      RECT 2.735 1.980 3.025 3.020 ;
      RECT 3.245 0.330 3.535 0.960 ;
      RECT 3.245 2.350 3.535 3.020 ;
      RECT 3.740 0.330 4.060 0.620 ;
      RECT 3.755 2.350 4.045 3.020 ;
      RECT 4.265 0.150 4.555 0.620 ;
      RECT 4.265 2.350 4.555 3.210 ;
      RECT 4.760 0.330 5.080 0.620 ;
      RECT 4.775 2.350 5.065 3.020 ;
      RECT 5.780 0.330 6.100 0.620 ;
      RECT 5.795 2.010 9.365 2.170 ;
      RECT 5.795 2.170 6.085 3.020 ;
      RECT 6.290 0.330 6.610 0.620 ;
      RECT 6.305 2.350 6.595 3.020 ;
      RECT 6.800 0.330 7.120 0.620 ;
      RECT 6.815 1.140 8.125 1.380 ;
      RECT 6.815 2.350 7.105 3.020 ;
      RECT 7.325 0.150 7.615 0.620 ;
      RECT 7.325 2.350 7.615 3.210 ;
      RECT 7.820 0.330 8.140 0.620 ;
      RECT 7.835 2.350 8.125 3.020 ;
      RECT 8.345 0.150 8.635 0.620 ;
      RECT 8.345 2.350 8.635 3.210 ;
      RECT 8.855 0.330 9.145 0.960 ;
      RECT 8.855 1.560 9.655 1.800 ;
      RECT 8.855 2.350 9.145 3.020 ;
      RECT 9.365 0.330 9.655 0.960 ;
      RECT 9.365 2.010 9.655 3.020 ;
      RECT 10.385 1.140 11.185 1.380 ;
      RECT 10.895 0.150 11.185 0.960 ;
      RECT 10.895 1.980 11.185 3.210 ;
    LAYER Metal2 ;
      RECT 1.205 1.160 2.270 1.360 ;
      RECT 1.250 0.335 1.450 1.160 ;
      RECT 1.450 0.335 3.535 0.535 ;
      RECT 2.270 1.160 2.470 1.580 ;
      RECT 2.270 1.580 2.780 1.780 ;
      RECT 2.735 1.160 3.290 1.360 ;
      RECT 2.780 1.580 2.980 1.995 ;
      RECT 2.780 1.995 8.900 2.195 ;
      RECT 3.245 2.405 3.535 2.605 ;
      RECT 3.290 0.745 6.860 0.945 ;
      RECT 3.290 0.945 3.490 1.360 ;
      RECT 3.290 2.195 3.490 2.405 ;
      RECT 3.755 0.335 5.065 0.535 ;
      RECT 3.755 2.405 5.065 2.605 ;
      RECT 4.775 1.580 6.860 1.780 ;
      RECT 5.795 0.335 7.370 0.535 ;
      RECT 6.815 1.160 7.105 1.360 ;
      RECT 6.860 0.745 7.060 1.160 ;
      RECT 6.860 1.360 7.060 1.780 ;
      RECT 7.370 0.335 7.570 0.745 ;
      RECT 7.370 0.745 10.430 0.945 ;
      RECT 7.835 0.335 9.145 0.535 ;
      RECT 7.835 2.405 9.145 2.605 ;
      RECT 8.855 1.580 9.145 1.780 ;
      RECT 8.900 1.780 9.100 2.195 ;
      RECT 9.365 0.335 9.655 0.535 ;
      RECT 9.365 2.405 9.655 2.605 ;
      RECT 9.410 0.535 9.610 0.745 ;
      RECT 9.410 0.945 9.610 2.405 ;
      RECT 10.385 1.160 10.675 1.360 ;
      RECT 10.430 0.745 10.630 1.160 ;
  END
END sa13_fa_mirror_x1

MACRO sa13_fa_mirror_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_fa_mirror_x2 0 0 ;
  SIZE 12.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.265 1.560 5.575 1.800 ;
      LAYER Metal2 ;
        RECT 4.180 1.580 4.940 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 1.560 3.755 1.800 ;
        RECT 3.755 1.560 4.045 2.010 ;
        RECT 3.755 2.010 5.795 2.170 ;
        RECT 4.775 1.140 6.085 1.380 ;
        RECT 5.795 1.380 6.085 2.170 ;
        RECT 6.085 1.560 9.145 1.800 ;
      LAYER Metal2 ;
        RECT 4.660 1.160 5.420 1.360 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.755 1.140 4.265 1.380 ;
        RECT 4.265 0.800 6.305 0.960 ;
        RECT 4.265 0.960 4.555 1.380 ;
        RECT 6.305 0.800 6.595 1.140 ;
        RECT 6.305 1.140 6.815 1.380 ;
        RECT 6.815 0.800 8.855 0.960 ;
        RECT 6.815 0.960 7.105 1.380 ;
        RECT 8.855 0.800 9.145 1.140 ;
        RECT 8.855 1.140 9.655 1.380 ;
      LAYER Metal2 ;
        RECT 6.100 1.160 6.860 1.360 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.895 1.560 12.205 1.800 ;
        RECT 10.895 1.800 11.185 3.020 ;
        RECT 11.915 1.800 12.205 3.020 ;
      LAYER Metal2 ;
        RECT 10.900 1.580 11.660 1.780 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.560 1.495 1.800 ;
        RECT 0.695 1.800 0.985 3.020 ;
      LAYER Metal2 ;
        RECT 0.820 1.580 1.580 1.780 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 12.960 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 12.960 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.695 0.330 0.985 0.960 ;
      RECT 0.695 1.140 2.005 1.380 ;
      RECT 1.205 0.150 1.495 0.960 ;
      RECT 1.205 1.980 1.495 3.210 ;
      RECT 1.715 0.330 2.005 0.960 ;
      RECT 1.715 1.980 2.005 3.020 ;
      RECT 2.735 0.150 3.025 0.960 ;
      RECT 2.735 1.140 3.535 1.380 ;
      RECT 2.735 1.980 3.025 3.210 ;
      RECT 3.245 0.330 3.535 0.960 ;
      RECT 3.245 1.980 3.535 3.020 ;
      RECT 3.755 0.330 4.045 0.960 ;
      RECT 3.755 2.350 4.045 3.020 ;
      RECT 4.250 0.330 4.570 0.620 ;
      RECT 4.265 2.350 4.555 3.020 ;
      RECT 4.775 0.150 5.065 0.620 ;
      RECT 4.775 2.350 5.065 3.210 ;
      RECT 5.270 0.330 5.590 0.620 ;
      RECT 5.285 2.350 5.575 3.020 ;
      RECT 6.290 0.330 6.610 0.620 ;
      RECT 6.305 1.980 6.595 3.020 ;
      RECT 6.800 0.330 7.120 0.620 ;
      RECT 6.815 1.980 7.105 3.020 ;
      RECT 7.310 0.330 7.630 0.620 ;
      RECT 7.325 1.140 8.635 1.380 ;
      RECT 7.325 1.980 7.615 3.020 ;
      RECT 7.835 0.150 8.125 0.620 ;
      RECT 7.835 1.980 8.125 3.210 ;
      RECT 8.330 0.330 8.650 0.620 ;
      RECT 8.345 2.010 9.655 2.170 ;
      RECT 8.345 2.170 8.635 3.020 ;
      RECT 8.855 0.150 9.145 0.620 ;
      RECT 8.855 2.350 9.145 3.210 ;
      RECT 9.365 0.330 9.655 0.960 ;
      RECT 9.365 1.560 10.165 1.800 ;
      RECT 9.365 2.170 9.655 3.020 ;
      RECT 9.875 0.330 10.165 0.960 ;
      RECT 9.875 1.980 10.165 3.020 ;
      RECT 10.895 0.330 11.185 0.960 ;
      RECT 10.895 1.140 12.205 1.380 ;
      RECT 11.405 0.150 11.695 0.960 ;
      RECT 11.405 1.980 11.695 3.210 ;
      RECT 11.915 0.330 12.205 0.960 ;
    LAYER Metal2 ;
      RECT 0.185 1.580 0.475 1.780 ;
      RECT 0.230 0.335 0.430 1.580 ;
      RECT 0.430 0.335 2.005 0.535 ;
      RECT 0.695 2.405 2.005 2.605 ;
      RECT 1.715 1.160 2.780 1.360 ;
      RECT 1.760 0.745 1.960 1.160 ;
      RECT 1.960 0.745 2.470 0.945 ;
      RECT 2.270 0.335 2.470 0.745 ;
      RECT 2.470 0.335 4.045 0.535 ;
      RECT 2.780 1.160 2.980 1.580 ;
      RECT 2.780 1.580 3.290 1.780 ;
      RECT 3.245 1.160 3.800 1.360 ;
      RECT 3.290 1.580 3.490 1.995 ;
      RECT 3.290 1.995 9.410 2.195 ;
      RECT 3.755 2.405 4.045 2.605 ;
      RECT 3.800 0.745 7.370 0.945 ;
      RECT 3.800 0.945 4.000 1.360 ;
      RECT 3.800 2.195 4.000 2.405 ;
      RECT 4.265 0.335 5.575 0.535 ;
      RECT 4.265 2.405 5.575 2.605 ;
      RECT 5.285 1.580 7.370 1.780 ;
      RECT 6.305 0.335 7.880 0.535 ;
      RECT 6.305 2.405 10.165 2.605 ;
      RECT 7.325 1.160 7.615 1.360 ;
      RECT 7.370 0.745 7.570 1.160 ;
      RECT 7.370 1.360 7.570 1.780 ;
      RECT 7.880 0.335 8.080 0.745 ;
      RECT 7.880 0.745 10.940 0.945 ;
      RECT 8.345 0.335 9.655 0.535 ;
      RECT 9.365 1.580 9.655 1.780 ;
      RECT 9.410 1.780 9.610 2.195 ;
      RECT 9.875 0.335 10.165 0.535 ;
      RECT 9.920 0.535 10.120 0.745 ;
      RECT 9.920 0.945 10.120 2.405 ;
      RECT 10.895 0.335 12.205 0.535 ;
      RECT 10.895 1.160 11.185 1.360 ;
      RECT 10.940 0.745 11.140 1.160 ;
      RECT 11.915 1.580 12.205 1.780 ;
      RECT 11.960 0.535 12.160 1.580 ;
  END
END sa13_fa_mirror_x2

MACRO sa13_fa_hybrid
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sa13_fa_hybrid 0 0 ;
  SIZE 17.280 BY 3.360 ;
  SYMMETRY X Y ;
  SITE sa13_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.265 1.560 6.595 1.800 ;
      LAYER Metal2 ;
        RECT 5.140 1.580 5.900 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 1.560 3.755 1.800 ;
        RECT 3.755 0.800 5.795 0.960 ;
        RECT 3.755 0.960 4.045 2.170 ;
        RECT 4.045 2.010 6.815 2.170 ;
        RECT 5.795 0.800 6.085 1.140 ;
        RECT 5.795 1.140 6.595 1.380 ;
        RECT 6.815 2.010 7.105 2.615 ;
      LAYER Metal2 ;
        RECT 5.620 1.160 6.380 1.360 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.485 1.140 15.775 1.800 ;
        RECT 15.775 1.140 16.285 1.380 ;
      LAYER Metal2 ;
        RECT 15.700 1.160 16.460 1.360 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.955 1.560 14.975 1.800 ;
        RECT 14.450 0.330 14.770 0.620 ;
        RECT 14.465 0.620 14.755 0.960 ;
        RECT 14.465 1.800 14.755 3.020 ;
        RECT 14.755 0.800 15.265 0.960 ;
        RECT 14.975 0.960 15.265 1.800 ;
      LAYER Metal2 ;
        RECT 13.780 1.580 14.540 1.780 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 0.800 1.205 0.960 ;
        RECT 0.695 0.960 0.985 1.560 ;
        RECT 0.695 1.560 1.205 1.800 ;
        RECT 1.190 0.330 1.510 0.620 ;
        RECT 1.205 0.620 1.495 0.960 ;
        RECT 1.205 1.560 1.495 3.020 ;
      LAYER Metal2 ;
        RECT 0.820 1.580 1.580 1.780 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 17.280 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 17.280 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.205 1.140 2.005 1.380 ;
      RECT 1.715 0.150 2.005 0.960 ;
      RECT 1.715 1.980 2.005 3.210 ;
      RECT 2.735 0.150 3.025 0.960 ;
      RECT 2.735 1.140 3.535 1.380 ;
      RECT 2.735 1.980 3.025 3.210 ;
      RECT 3.245 0.330 3.535 0.960 ;
      RECT 3.245 1.980 3.535 3.020 ;
      RECT 3.740 0.330 4.060 0.620 ;
      RECT 3.755 2.350 4.045 3.020 ;
      RECT 4.760 0.330 5.080 0.620 ;
      RECT 4.775 1.140 5.575 1.380 ;
      RECT 4.775 2.350 5.065 3.020 ;
      RECT 5.270 0.330 5.590 0.620 ;
      RECT 5.285 2.350 5.575 3.020 ;
      RECT 5.795 0.150 6.085 0.620 ;
      RECT 5.795 2.350 6.085 3.210 ;
      RECT 6.305 0.330 6.595 0.960 ;
      RECT 6.305 2.350 6.595 3.020 ;
      RECT 6.815 0.800 7.325 0.960 ;
      RECT 6.815 0.960 7.105 1.560 ;
      RECT 6.815 1.560 7.325 1.800 ;
      RECT 7.310 0.330 7.630 0.620 ;
      RECT 7.325 0.620 7.615 0.960 ;
      RECT 7.325 1.140 7.835 1.380 ;
      RECT 7.325 1.560 7.615 3.020 ;
      RECT 7.835 0.150 8.125 0.960 ;
      RECT 7.835 1.140 8.125 1.800 ;
      RECT 7.835 1.980 8.125 3.210 ;
      RECT 8.345 0.800 8.855 0.960 ;
      RECT 8.345 0.960 8.635 2.010 ;
      RECT 8.345 2.010 9.145 2.170 ;
      RECT 8.840 0.330 9.160 0.620 ;
      RECT 8.855 0.620 9.145 0.960 ;
      RECT 8.855 1.140 9.655 1.380 ;
      RECT 8.855 2.170 9.145 3.020 ;
      RECT 9.365 0.330 9.655 0.960 ;
      RECT 9.365 1.560 9.875 1.800 ;
      RECT 9.365 1.800 9.655 3.020 ;
      RECT 9.875 0.800 10.385 0.960 ;
      RECT 9.875 0.960 10.165 1.800 ;
      RECT 9.875 2.010 10.385 2.170 ;
      RECT 9.875 2.170 10.165 2.615 ;
      RECT 10.370 0.330 10.690 0.620 ;
      RECT 10.385 0.620 10.675 0.960 ;
      RECT 10.385 1.140 11.185 1.380 ;
      RECT 10.385 1.560 10.675 2.170 ;
      RECT 10.385 2.350 10.675 3.020 ;
      RECT 10.675 1.560 11.915 1.800 ;
      RECT 10.880 0.330 11.200 0.620 ;
      RECT 10.895 0.620 11.185 0.960 ;
      RECT 10.895 1.980 11.185 3.020 ;
      RECT 11.185 0.800 11.695 0.960 ;
      RECT 11.405 0.960 11.695 1.380 ;
      RECT 11.405 2.010 12.715 2.170 ;
      RECT 11.405 2.170 11.695 2.615 ;
      RECT 11.915 0.330 12.205 0.960 ;
      RECT 11.915 1.140 12.205 1.800 ;
      RECT 11.915 2.350 12.205 3.020 ;
      RECT 12.205 1.140 12.715 1.380 ;
      RECT 12.410 0.330 12.730 0.620 ;
      RECT 12.425 0.620 12.715 0.960 ;
      RECT 12.425 1.560 13.225 1.800 ;
      RECT 12.425 2.170 12.715 3.020 ;
      RECT 12.715 0.800 13.955 0.960 ;
      RECT 12.920 0.330 13.240 0.620 ;
      RECT 12.935 0.960 13.225 1.380 ;
      RECT 12.935 2.010 13.445 2.170 ;
      RECT 12.935 2.170 13.225 3.020 ;
      RECT 13.445 1.140 13.735 2.170 ;
      RECT 13.955 0.150 14.245 0.620 ;
      RECT 13.955 0.800 14.245 1.140 ;
      RECT 13.955 1.140 14.755 1.380 ;
      RECT 13.955 1.980 14.245 3.210 ;
      RECT 15.470 0.330 15.790 0.620 ;
      RECT 15.485 0.620 15.775 0.960 ;
      RECT 15.485 1.980 15.775 3.020 ;
      RECT 15.775 0.800 16.505 0.960 ;
      RECT 15.995 0.150 16.285 0.620 ;
      RECT 15.995 1.980 16.285 3.210 ;
      RECT 16.505 0.800 16.795 1.800 ;
    LAYER Metal2 ;
      RECT 1.715 1.160 2.780 1.360 ;
      RECT 1.760 0.335 1.960 1.160 ;
      RECT 1.960 0.335 5.065 0.535 ;
      RECT 2.780 1.160 2.980 1.780 ;
      RECT 2.980 1.580 3.800 1.780 ;
      RECT 3.245 1.160 4.310 1.360 ;
      RECT 3.755 2.405 4.045 2.605 ;
      RECT 3.800 1.580 4.000 1.995 ;
      RECT 3.800 1.995 4.820 2.195 ;
      RECT 3.800 2.195 4.000 2.405 ;
      RECT 4.265 1.580 4.555 1.780 ;
      RECT 4.310 1.160 4.510 1.580 ;
      RECT 4.775 1.160 5.065 1.360 ;
      RECT 4.775 2.405 5.065 2.605 ;
      RECT 4.820 0.745 5.020 1.160 ;
      RECT 4.820 1.995 5.020 2.405 ;
      RECT 5.020 0.745 9.920 0.945 ;
      RECT 5.285 0.335 6.595 0.535 ;
      RECT 5.285 2.405 6.595 2.605 ;
      RECT 6.305 1.580 7.060 1.780 ;
      RECT 6.815 2.405 7.105 2.605 ;
      RECT 6.860 1.160 7.060 1.580 ;
      RECT 6.860 1.995 7.060 2.405 ;
      RECT 7.060 1.160 10.675 1.360 ;
      RECT 7.060 1.995 8.080 2.195 ;
      RECT 7.325 0.335 9.655 0.535 ;
      RECT 7.325 2.405 8.390 2.605 ;
      RECT 7.835 1.580 9.655 1.780 ;
      RECT 7.880 1.780 8.080 1.995 ;
      RECT 8.390 1.995 10.430 2.195 ;
      RECT 8.390 2.195 8.590 2.605 ;
      RECT 8.855 2.405 10.165 2.605 ;
      RECT 9.920 0.335 12.470 0.535 ;
      RECT 9.920 0.535 10.120 0.945 ;
      RECT 10.385 2.405 10.675 2.605 ;
      RECT 10.430 1.995 10.630 2.405 ;
      RECT 10.895 2.405 11.185 2.605 ;
      RECT 10.940 1.160 12.470 1.360 ;
      RECT 10.940 1.360 11.140 2.405 ;
      RECT 11.405 2.405 11.695 2.605 ;
      RECT 11.450 1.995 11.650 2.405 ;
      RECT 11.650 1.995 12.980 2.195 ;
      RECT 11.915 2.405 16.550 2.605 ;
      RECT 12.425 1.580 12.715 1.780 ;
      RECT 12.470 0.335 12.670 0.745 ;
      RECT 12.470 0.745 13.490 0.945 ;
      RECT 12.470 1.160 12.670 1.580 ;
      RECT 12.935 0.335 15.775 0.535 ;
      RECT 12.935 1.160 13.225 1.360 ;
      RECT 12.980 1.360 13.180 2.195 ;
      RECT 13.445 1.160 15.020 1.360 ;
      RECT 13.490 0.745 13.690 1.160 ;
      RECT 15.020 1.160 15.220 1.780 ;
      RECT 15.220 1.580 15.775 1.780 ;
      RECT 16.505 1.580 16.795 1.780 ;
      RECT 16.550 1.780 16.750 2.605 ;
  END
END sa13_fa_hybrid

END LIBRARY
