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

END LIBRARY
