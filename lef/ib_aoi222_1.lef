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
        RECT 0.945 1.790 1.360 2.050 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 1.790 0.595 2.050 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 1.310 1.530 1.570 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.710 1.790 2.125 2.050 ;
    END
  END B2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.580 1.790 3.580 2.050 3.750 2.050 3.750 2.530 3.910 2.530 3.910 1.790 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.730 1.790 2.730 2.530 2.890 2.530 2.890 2.050 3.060 2.050 3.060 1.790 ;
    END
  END C2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.200 0.510 1.200 0.770 1.710 0.770 1.710 1.570 3.240 1.570 3.240 2.530 3.400 2.530 3.400 1.110 3.910 1.110 3.910 0.510 3.750 0.510 3.750 0.850 3.240 0.850 3.240 1.310 1.870 1.310 1.870 0.510 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.690 2.750 0.690 3.560 0.000 3.560 0.000 4.000 4.320 4.000 4.320 3.560 0.850 3.560 0.850 2.750 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 0.180 0.220 0.180 0.770 0.340 0.770 0.340 0.220 2.730 0.220 2.730 0.510 2.220 0.510 2.220 0.770 2.890 0.770 2.890 0.220 4.320 0.220 4.320 -0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 2.270 2.380 2.530 ;
      RECT 1.710 2.750 3.910 3.010 ;
  END
END ib_aoi222_1

END LIBRARY
