VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ib_oai222_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ib_oai222_1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.790 1.360 2.050 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 1.310 1.360 1.570 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.880 1.310 2.380 1.570 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.540 1.790 2.380 2.050 ;
    END
  END B2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.560 1.790 2.560 2.050 2.730 2.050 2.730 2.320 2.680 2.320 2.680 2.480 3.450 2.480 3.450 2.320 3.400 2.320 3.400 2.050 3.655 2.050 3.655 1.790 3.240 1.790 3.240 2.320 2.890 2.320 2.890 1.790 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.900 1.310 3.400 1.570 ;
    END
  END C2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.130 0.900 0.130 1.060 0.180 1.060 0.180 2.320 0.130 2.320 0.130 2.480 2.430 2.480 2.430 2.320 0.340 2.320 0.340 1.060 0.900 1.060 0.900 0.900 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.150 2.800 1.150 2.960 1.200 2.960 1.200 3.140 1.150 3.140 1.150 3.300 1.200 3.300 1.200 3.560 0.000 3.560 0.000 4.000 4.320 4.000 4.320 3.560 3.400 3.560 3.400 3.300 3.450 3.300 3.450 3.140 3.400 3.140 3.400 2.960 3.450 2.960 3.450 2.800 3.190 2.800 3.190 2.960 3.240 2.960 3.240 3.140 3.190 3.140 3.190 3.300 3.240 3.300 3.240 3.560 1.360 3.560 1.360 3.300 1.410 3.300 1.410 3.140 1.360 3.140 1.360 2.960 1.410 2.960 1.410 2.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 2.730 0.220 2.730 0.560 2.680 0.560 2.680 0.720 2.940 0.720 2.940 0.560 2.890 0.560 2.890 0.220 3.750 0.220 3.750 0.560 3.700 0.560 3.700 0.720 3.960 0.720 3.960 0.560 3.910 0.560 3.910 0.220 4.320 0.220 4.320 -0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.130 0.560 2.430 0.720 ;
      RECT 1.660 0.900 3.450 1.060 ;
  END
END ib_oai222_1

END LIBRARY
