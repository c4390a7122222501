VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ib_aoi222_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ib_aoi222_1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.070 1.790 3.910 2.050 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.240 1.310 3.655 1.570 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.170 0.900 2.170 1.060 2.220 1.060 2.220 1.310 2.050 1.310 2.050 1.570 2.380 1.570 2.380 1.060 2.430 1.060 2.430 0.900 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 1.310 1.700 1.570 ;
    END
  END B2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.180 1.790 0.180 2.320 0.130 2.320 0.130 2.480 0.390 2.480 0.390 2.320 0.340 2.320 0.340 2.050 0.510 2.050 0.510 1.790 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 1.310 1.020 1.570 ;
    END
  END C2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.560 0.390 0.720 ;
        RECT 1.660 0.560 2.940 0.720 ;
        RECT 0.180 0.720 0.340 0.900 ;
        RECT 1.710 0.720 1.870 0.900 ;
        RECT 2.730 0.720 2.890 0.900 ;
        RECT 0.130 0.900 1.920 1.060 ;
        RECT 2.680 0.900 2.940 1.060 ;
        RECT 2.730 1.060 2.890 1.790 ;
        RECT 0.690 1.790 2.890 2.050 ;
        RECT 0.690 2.050 0.850 2.320 ;
        RECT 1.200 2.050 1.360 2.320 ;
        RECT 0.640 2.320 1.410 2.480 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.680 2.800 2.680 2.960 2.730 2.960 2.730 3.140 2.680 3.140 2.680 3.300 2.730 3.300 2.730 3.560 0.000 3.560 0.000 4.000 4.320 4.000 4.320 3.560 2.890 3.560 2.890 3.300 2.940 3.300 2.940 3.140 2.890 3.140 2.890 2.960 3.450 2.960 3.450 2.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 1.200 0.220 1.200 0.560 1.150 0.560 1.150 0.720 1.410 0.720 1.410 0.560 1.360 0.560 1.360 0.220 3.750 0.220 3.750 0.560 3.700 0.560 3.700 0.720 3.960 0.720 3.960 0.560 3.910 0.560 3.910 0.220 4.320 0.220 4.320 -0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.660 2.320 3.960 2.480 ;
      RECT 0.130 2.800 0.390 2.960 ;
      RECT 1.150 2.800 2.430 2.960 ;
      RECT 0.180 2.960 0.340 3.140 ;
      RECT 1.200 2.960 1.360 3.140 ;
      RECT 1.710 2.960 1.870 3.140 ;
      RECT 0.130 3.140 1.920 3.300 ;
  END
END ib_aoi222_1

END LIBRARY
